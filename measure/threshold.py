"""Latch thresholds read from a slow input ramp."""

import numpy as np

from . import MeasureError
from .edges import crossings

LEAVE = 0.05
LEAST_SWING = 0.05


def read(time, vin, vout, since, until):
    """The input at which vout first leaves the level it held at since by 5% of its step, before until."""
    time, vin, vout = (np.asarray(one, float) for one in (time, vin, vout))
    if not time[0] <= since < until <= time[-1]:
        raise MeasureError("the ramp window lies outside the record")
    held, reached = np.interp(since, time, vout), np.interp(until, time, vout)
    if abs(reached - held) < LEAST_SWING:
        raise MeasureError(f"the latch did not flip between {since * 1e9:.1f} and {until * 1e9:.1f} ns")

    # Find where the output first leaves its held level
    window = (time >= since) & (time <= until)
    times, senses = crossings(time[window], vout[window], held + LEAVE * (reached - held))
    wanted = times[senses == np.sign(reached - held)]
    if not len(wanted):
        raise MeasureError("the output never left its held level")
    return float(np.interp(wanted[0], time, vin))
