"""Settling time of a quantity to its final value."""

import numpy as np

from . import MeasureError


def time_to_settle(time, value, since, tolerance=0.05, final=None):
    """Seconds from since until value stays within tolerance of its final value; zero if it already does."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not time[0] <= since < time[-1]:
        raise MeasureError("the settling window starts outside the record")
    final = value[-1] if final is None else final
    if final == 0:
        raise MeasureError("the final value is zero, so no band can be set around it")
    band = tolerance * abs(final)
    outside = np.nonzero((time >= since) & (np.abs(value - final) > band))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise MeasureError("the quantity is still outside its band at the end of the record")

    # Interpolate the entry into the band
    edge = final + np.sign(value[last] - final) * band
    share = (value[last] - edge) / (value[last] - value[last + 1])
    return max(0.0, float(time[last] + share * (time[last + 1] - time[last]) - since))
