"""Threshold crossings of sampled waveforms."""

import numpy as np

from . import MeasureError


def crossings(time, value, level):
    """Times and directions (+1 rising, -1 falling) where value crosses level, linearly interpolated."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    level = np.broadcast_to(np.asarray(level, float), value.shape)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    before, after = value[index] - level[index], value[index + 1] - level[index + 1]
    share = before / (before - after)
    times = time[index] + share * (time[index + 1] - time[index])
    return times, np.where(above[index + 1], 1, -1)


def first_crossing(time, value, level, sense, since=-np.inf):
    """The first crossing of level in the given direction after since."""
    times, senses = crossings(time, value, level)
    found = times[(times > since) & (senses == sense)]
    if not len(found):
        raise MeasureError("the expected edge never comes")
    return float(found[0])


def value_at(time, value, when):
    """Linear interpolation of value at the times asked, which must lie inside the record."""
    when = np.asarray(when, float)
    if np.any(when < time[0]) or np.any(when > time[-1]):
        raise MeasureError("a sample time lies outside the record")
    return np.interp(when, time, value)
