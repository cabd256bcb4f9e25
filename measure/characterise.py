"""Block figures of the link read edge by edge from a transistor run."""

import math

import numpy as np

from . import MeasureError
from .edges import crossings

NS = 1e-9

BEFORE = 0.5 * NS
PULSE_WINDOW = 4 * NS
WINDOW = 35 * NS
EDGE_SHARE = 0.8
DECAY_FROM, DECAY_TO = 0.5, 0.125


def first(time, value, level, sense, since, until):
    """Time of the first crossing of level in the given direction (0 for either) between since and until, or None."""
    times, senses = crossings(time, value, level)
    keep = (times > since) & (times < until) & ((senses == sense) if sense else True)
    return float(times[keep][0]) if keep.any() else None


def last(time, value, level, sense, since, until):
    """Time of the last such crossing between since and until, or None."""
    times, senses = crossings(time, value, level)
    keep = (times > since) & (times < until) & (senses == sense)
    return float(times[keep][-1]) if keep.any() else None


def extreme(time, value, since, until):
    """(time, change) of the largest excursion from the value at since - BEFORE within the window."""
    base = np.interp(since - BEFORE, time, value)
    inside = (time >= since) & (time <= until)
    if not inside.any():
        raise MeasureError(f"no sample between {since / NS:.2f} and {until / NS:.2f} ns")
    change = value[inside] - base
    index = int(np.argmax(np.abs(change)))
    return float(time[inside][index]), float(change[index]), base


def decay(time, value, base, peak_time, peak, until):
    """Time constant of the fall from half the peak to an eighth of it, taken as exponential."""
    after = (time >= peak_time) & (time <= until)
    times, left = time[after], np.abs(value[after] - base)
    below = [np.nonzero(left <= share * abs(peak))[0] for share in (DECAY_FROM, DECAY_TO)]
    if not len(below[0]) or not len(below[1]):
        raise MeasureError(f"the pulse at {peak_time / NS:.2f} ns does not decay to an eighth within the window")
    return float(times[below[1][0]] - times[below[0][0]]) / math.log(DECAY_FROM / DECAY_TO)


def edge(record, when, sense, thresholds):
    """Figures of one Din edge: transmitter, pulse, inputs, latch and output; the latch part is None without a flip."""
    time, until = record["time"], when + WINDOW
    supply = float(np.interp(when, time, record["vdd"]))
    figures = {"time": when, "sense": sense}

    # Time the transmitter edge
    transmitter = record["tx"]
    crossed = first(time, transmitter, 0.0, 0, when - BEFORE, until)
    if crossed is None:
        raise MeasureError(f"the transmitter does not switch after the Din edge at {when / NS:.2f} ns")
    direction = 1 if np.interp(crossed + BEFORE, time, transmitter) > 0 else -1
    start = last(time, transmitter, -direction * EDGE_SHARE * supply, direction, when - WINDOW, crossed)
    end = first(time, transmitter, direction * EDGE_SHARE * supply, direction, crossed, until)
    if start is None or end is None:
        raise MeasureError(f"the transmitter edge at {when / NS:.2f} ns does not reach 10% and 90% of its swing")
    figures["transmitter_delay"], figures["transmitter_edge"] = crossed - when, end - start

    # Measure the pulse at the preamp inputs
    vin = record["vin"]
    peak_time, peak, base = extreme(time, vin, when, when + PULSE_WINDOW)
    figures["amplitude"] = sense * peak
    figures["decay"] = decay(time, vin, base, peak_time, peak, until)
    swings = [abs(extreme(time, record[name], when, when + PULSE_WINDOW)[1]) for name in ("in_p", "in_n")]
    figures["mismatch"] = (swings[0] - swings[1]) / (sum(swings) / 2)

    # Read the output level held before the edge
    held = float(np.interp(when - BEFORE, time, record["dout"]))
    figures["held"] = (1 if np.interp(when - BEFORE, time, record["latch"]) > 0 else -1, held)

    # Time the latch flip from the threshold crossing, then the output
    polarity = 1 if peak > 0 else -1
    threshold = thresholds[0] if polarity > 0 else thresholds[1]
    reached = first(time, vin, threshold, polarity, when, until)
    flipped = first(time, record["latch"], 0.0, polarity, reached, until) if reached is not None else None
    figures["flip"] = None
    if flipped is not None:
        answered = first(time, record["dout"], record["dout_level"], polarity, flipped, until)
        if answered is None:
            raise MeasureError(f"Dout does not follow the latch flip at {flipped / NS:.2f} ns")
        figures["flip"] = {"sense": polarity, "latch": flipped - reached, "output": answered - flipped,
                           "at": answered}
    return figures


def output_edge(record, at, sense, low, high, span=WINDOW):
    """10% to 90% time of the Dout edge that crosses its middle at the given time."""
    time, dout = record["time"], record["dout"]
    levels = [low + share * (high - low) for share in (0.1, 0.9)][::sense]
    start = last(time, dout, levels[0], sense, at - span, at + 1e-15)
    end = first(time, dout, levels[1], sense, at - 1e-15, at + span)
    if start is None or end is None:
        raise MeasureError(f"the Dout edge at {at / NS:.2f} ns does not reach 10% and 90% of its swing")
    return end - start


def summarise(record, edges, thresholds):
    """Model parameters from the figures of every edge: means over the edges, split by flip direction."""
    results = [edge(record, when, sense, thresholds) for when, sense in edges]
    if not results:
        raise MeasureError("no Din edge to characterise")
    flips = {sense: [result["flip"] for result in results if result["flip"] and result["flip"]["sense"] == sense]
             for sense in (1, -1)}
    for sense, name in ((1, "up"), (-1, "down")):
        if not flips[sense]:
            raise MeasureError(f"no edge flips the latch {name}")
    levels = {sense: [result["held"][1] for result in results if result["held"][0] == sense] for sense in (1, -1)}
    if not levels[1] or not levels[-1]:
        raise MeasureError("the run holds the latch in only one state before its edges")
    high, low = float(np.mean(levels[1])), float(np.mean(levels[-1]))
    edges_out = [output_edge(record, flip["at"], sense, low, high) for sense in (1, -1) for flip in flips[sense]]

    def mean(key, chosen=results):
        return float(np.mean([one[key] for one in chosen]))

    return {
        "transmitter_delay": mean("transmitter_delay"),
        "transmitter_edge": mean("transmitter_edge"),
        "pulse_amplitude": mean("amplitude"),
        "input_time_constant": mean("decay"),
        "coupling_mismatch": mean("mismatch"),
        "threshold_rise": thresholds[0],
        "threshold_fall": thresholds[1],
        "latch_time_constant_rise": mean("latch", flips[1]) / math.log(2),
        "latch_time_constant_fall": mean("latch", flips[-1]) / math.log(2),
        "output_delay_rise": mean("output", flips[1]),
        "output_delay_fall": mean("output", flips[-1]),
        "output_edge": float(np.mean(edges_out)),
        "output_high": high,
        "output_low": low,
    }, results
