"""First correct edge after enable, and Dout's time high before it."""

import numpy as np

from . import MeasureError
from .edges import crossings


def figures(time, din, dout, din_level, dout_level, enable, bit):
    """first_edge and early_high (seconds) from the enable time."""
    din_times, din_sense = crossings(time, din, din_level)
    dout_times, dout_sense = crossings(time, dout, dout_level)

    # Judge only edges whose answer fits in the record
    keep = (din_times > enable) & (din_times < time[-1] - bit)
    din_times, din_sense = din_times[keep], din_sense[keep]
    keep = dout_times > enable
    dout_times, dout_sense = dout_times[keep], dout_sense[keep]
    answered = dout_times < (din_times[-1] + bit if len(din_times) else enable)
    dout_times, dout_sense = dout_times[answered], dout_sense[answered]

    # Take the first rising Din edge from which every edge is answered once
    for first in np.nonzero(din_sense > 0)[0]:
        following = np.nonzero(dout_times > din_times[first])[0]
        if len(following) != len(din_times) - first:
            continue
        times, senses = dout_times[following], dout_sense[following]
        delays = times - din_times[first:]
        if np.all(senses == din_sense[first:]) and np.all((delays > 0) & (delays < bit)):
            edge = times[0]
            break
    else:
        raise MeasureError("no rising Din edge is reproduced with every later edge")

    # Add up the time Dout is high before that edge
    level = np.broadcast_to(dout_level, dout.shape)
    rising = np.interp(enable, time, dout) > np.interp(enable, time, level)
    since, early = (enable if rising else None), 0.0
    all_times, all_sense = crossings(time, dout, dout_level)
    for when, sense in zip(all_times, all_sense):
        if not enable < when < edge:
            continue
        if sense > 0:
            since = when
        elif since is not None:
            early, since = early + when - since, None
    return {"first_edge": float(edge - enable), "early_high": float(early)}
