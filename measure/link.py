"""Bit errors, delay and pulse-width distortion of a data run."""

import numpy as np

from . import MeasureError
from .edges import crossings, value_at


def match(din_edges, dout_edges, limit):
    """Pair each Din edge with the first unused Dout edge of its direction that follows within limit seconds."""
    (din_times, din_sense), (dout_times, dout_sense) = din_edges, dout_edges
    pairs, start = [], 0
    for time, sense in zip(din_times, din_sense):
        # Look up the next Dout edge by bisection, which keeps a PRBS-15 record quick
        later = max(start, int(np.searchsorted(dout_times, time, side="right")))
        if later < len(dout_times) and dout_sense[later] == sense and dout_times[later] - time < limit:
            pairs.append((time, dout_times[later]))
            start = later + 1
    return np.array(pairs).reshape(-1, 2)


def paired(time, din, dout, din_level, dout_level, start, bit, bits):
    """Din and Dout edges (times, senses) of a run of bits that begins at start, and the pairs that match them."""
    stop = start + bits * bit
    if time[-1] < stop + bit:
        raise MeasureError("the record ends before the last bit has been answered")
    din_times, din_sense = crossings(time, din, din_level)
    dout_times, dout_sense = crossings(time, dout, dout_level)
    keep = (din_times > start - bit / 2) & (din_times < stop + bit / 2)
    din_edges = din_times[keep], din_sense[keep]
    keep = (dout_times > start - bit / 2) & (dout_times < stop + bit)
    dout_edges = dout_times[keep], dout_sense[keep]
    return din_edges, dout_edges, match(din_edges, dout_edges, 2 * bit)


def figures(time, din, dout, din_level, dout_level, start, bit, bits):
    """errors, delay and pwd (seconds) of a run of bits that begins at start."""
    din_level = np.broadcast_to(np.asarray(din_level, float), np.shape(time))
    dout_level = np.broadcast_to(np.asarray(dout_level, float), np.shape(time))

    # Find and pair the edges in the data window, and take their delays
    din_edges, dout_edges, pairs = paired(time, din, dout, din_level, dout_level, start, bit, bits)
    if not len(din_edges[0]):
        raise MeasureError("Din has no edge in the data window")
    if not len(pairs):
        raise MeasureError("no Dout edge answers a Din edge")
    delays = pairs[:, 1] - pairs[:, 0]
    lag = float(np.median(delays))

    # Sample each bit at its centre, shifted by the median delay
    centres = start + (np.arange(bits) + 0.5) * bit
    sent = value_at(time, din, centres) > value_at(time, din_level, centres)
    got = value_at(time, dout, centres + lag) > value_at(time, dout_level, centres + lag)
    errors = int(np.sum(sent != got)) + abs(len(dout_edges[0]) - len(din_edges[0]))

    # Compare each pulse with the one that made it
    widths = [abs(delays[k + 1] - delays[k]) for k in range(len(pairs) - 1)]
    return {"errors": errors, "delay": float(delays.max()), "pwd": max(widths, default=0.0),
            "edges_in": len(din_edges[0]), "edges_out": len(dout_edges[0]), "median_delay": lag}
