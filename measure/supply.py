"""Average supply current and device stress."""

import numpy as np

from . import MeasureError


def average(time, current, since, until):
    """Mean of current between since and until, by the trapezoid rule."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= since < until <= time[-1]:
        raise MeasureError("the averaging window lies outside the record")
    inside = (time > since) & (time < until)
    points = np.concatenate([[since], time[inside], [until]])
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (until - since))


def largest_stress(*differences):
    """The largest magnitude of any terminal-to-terminal voltage given."""
    if not differences:
        raise MeasureError("no device voltage to judge")
    return float(max(np.max(np.abs(np.asarray(one, float))) for one in differences))
