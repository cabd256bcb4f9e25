"""Latch thresholds read from a slow input ramp."""

import numpy as np

from . import MeasureError
from .edges import crossings

LEAVE = 0.05
LEAST_SWING = 0.05
LOOKBACK = 20e-9


def segment(time, value, start, stop):
    """The samples between start and stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    times = np.concatenate(([start], time[inside], [stop]))
    return times, np.interp(times, time, value)


def read(time, vin, vout, since, until, lookback=LOOKBACK):
    """The input at which vout first leaves the level it held just before its flip by 5% of its step."""
    time, vin, vout = (np.asarray(one, float) for one in (time, vin, vout))
    if not time[0] <= since < until <= time[-1]:
        raise MeasureError("the ramp window lies outside the record")
    start, reached = np.interp(since, time, vout), np.interp(until, time, vout)
    step = reached - start
    if abs(step) < LEAST_SWING:
        raise MeasureError(f"the latch did not flip between {since * 1e9:.1f} and {until * 1e9:.1f} ns")

    # Find the flip at the midpoint of the step
    times, senses = crossings(*segment(time, vout, since, until), start + step / 2)
    flips = times[senses == np.sign(step)]
    if not len(flips):
        raise MeasureError("the output never crossed the middle of its step")

    # Take the held level shortly before the flip
    # The latch output follows the input on its stable branch, so a level taken at the start of the ramp
    # would be left long before the flip.
    before = max(since, flips[0] - lookback)
    held = np.interp(before, time, vout)
    times, senses = crossings(*segment(time, vout, before, flips[0]), held + LEAVE * step)
    wanted = times[senses == np.sign(step)]
    if not len(wanted):
        raise MeasureError("the output never left its held level")
    return float(np.interp(wanted[0], time, vin))
