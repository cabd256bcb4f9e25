"""Power-on, brown-out and recovery of the link with pd tied low."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, waves
from .edges import crossings, first_crossing
from .link import match

NS = 1e-9
BIT = 20 * NS
HOLDS_LEVEL = 0.9
NAMES = ["v(din)", "v(dout)", "v(vdd)", "v(vdd_rx)", "v(xlink.xbias.hold)"]


def answered(time, din, dout, din_level, dout_level, since, until, bit=BIT):
    """First correct Dout rising edge after since, the errors after it and Dout's time high before it with Din low."""
    din_times, din_sense = crossings(time, din, din_level)
    dout_times, dout_sense = crossings(time, dout, dout_level)
    keep = (din_times > since) & (din_times < until - bit)
    din_times, din_sense = din_times[keep], din_sense[keep]
    if not len(din_times):
        raise MeasureError(f"Din has no edge between {since / NS:.0f} and {until / NS:.0f} ns")

    # Keep the Dout edges that can answer the Din edges kept
    keep = (dout_times > since) & (dout_times < min(until, din_times[-1] + bit))
    dout_times, dout_sense = dout_times[keep], dout_sense[keep]

    # Find the first rising Din edge that a rising Dout edge answers within a bit
    first = None
    for index in np.nonzero(din_sense > 0)[0]:
        later = np.nonzero(dout_times > din_times[index])[0]
        if len(later) and dout_sense[later[0]] > 0 and dout_times[later[0]] - din_times[index] < bit:
            first = index
            break
    if first is None:
        raise MeasureError(f"no Din rising edge is answered between {since / NS:.0f} and {until / NS:.0f} ns")
    edge = float(dout_times[np.nonzero(dout_times > din_times[first])[0][0]])

    # Count the edges after it that are missed or added
    din_after = din_times[first:], din_sense[first:]
    keep = dout_times >= edge
    dout_after = dout_times[keep], dout_sense[keep]
    pairs = match(din_after, dout_after, bit)
    errors = (len(din_after[0]) - len(pairs)) + (len(dout_after[0]) - len(pairs))

    # Add up Dout high while Din is low before the first correct edge
    window = (time >= since) & (time <= edge)
    high = (np.asarray(dout) > dout_level) & (np.asarray(din) < din_level) & window
    early = float(np.sum(np.diff(time) * high[:-1]))
    return {"edge": edge, "errors": int(errors), "early_high": early}


def dips(time, supply):
    """Start of the deep dip and the time of its bottom."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    top = supply.max()
    reached = first_crossing(time, supply, 0.99 * top, 1)
    deep = first_crossing(time, supply, 0.99 * top, -1, reached)
    after = time >= deep
    bottom = float(time[after][np.argmin(supply[after])])
    if np.interp(bottom, time, supply) > 1.1:
        raise MeasureError("vdd_rx never dips to 1 V")
    return deep, bottom


def figures(found):
    """errors, early_high and recovery (seconds) of a power-on record."""
    time, supply = found["time"], found["v(vdd_rx)"]
    din_level, dout_level = found["v(vdd)"] / 2, supply / 2
    holds = first_crossing(time, supply, HOLDS_LEVEL, 1)
    deep, bottom = dips(time, supply)

    # Judge the power-on up to the reset of the deep dip, and the run from its release
    hold = found["v(xlink.xbias.hold)"]
    times, senses = crossings(time, hold, supply / 2)
    asserted = times[(senses > 0) & (times > deep) & (times < bottom)]
    if not len(asserted):
        raise MeasureError("the reset is not asserted during the deep dip")
    released = first_crossing(time, hold, supply / 2, -1, bottom)
    start = answered(time, found["v(din)"], found["v(dout)"], din_level, dout_level, holds, float(asserted[0]))
    again = answered(time, found["v(din)"], found["v(dout)"], din_level, dout_level, released, time[-1])
    return {"start": start, "again": again, "released": released,
            "errors": start["errors"] + again["errors"],
            "early_high": max(start["early_high"], again["early_high"]),
            "recovery": again["edge"] - released}


def run(folder):
    """Print errors, early_high_ns and recovery_ns."""
    found = waves.read(Path(folder) / "poweron.dat", NAMES)
    result = figures(found)
    for name in ("start", "again"):
        part = result[name]
        print(f"poweron: {name}: first correct edge at {part['edge'] / NS:.1f} ns, {part['errors']} errors, "
              f"{part['early_high'] / NS:.2f} ns early high", file=sys.stderr)
    print(f"poweron: reset released at {result['released'] / NS:.1f} ns after the deep dip", file=sys.stderr)
    print(f"errors = {result['errors']}")
    print(f"early_high_ns = {result['early_high'] / NS:.3f}")
    print(f"recovery_ns = {result['recovery'] / NS:.3f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.poweron")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        run(args.folder)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
