"""Latch thresholds from slow ramps at the test pins."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, threshold, waves

NS = 1e-9
MV = 1e-3

TARGET = 40 * MV
SWEEP = 170 * MV
RATE = 0.1 * MV / NS
START = 600 * NS
STOP = START + 2 * SWEEP / RATE
SETTLED = 5 * MV

INPUT = "v(xlink.in_p,xlink.in_n)"
OUTPUT = "v(xlink.out_p,xlink.out_n)"
RESET = "v(xlink.rst)"
SUPPLY = "v(vdd_rx)"
VECTORS = [INPUT, OUTPUT, RESET, SUPPLY]


def error(rise, fall, target=TARGET):
    """Worse of the rising threshold's distance from +target and the falling one's from -target."""
    return max(abs(rise - target), abs(fall + target))


def pwl(sense, start=START, stop=STOP, sweep=SWEEP):
    """Breakpoints of one test-pin source, which carries half the differential input."""
    return [0.0, -sense * sweep / 2, start, -sense * sweep / 2, stop, sense * sweep / 2]


def check_state(found, when, sense):
    """Fail unless rst has fallen by when and the latch holds the state from which an edge of this sense starts."""
    time = found["time"]
    if not time[0] <= when <= time[-1]:
        raise MeasureError(f"the record does not reach {when / NS:.0f} ns")
    if np.interp(when, time, found[RESET]) > np.interp(when, time, found[SUPPLY]) / 2:
        raise MeasureError(f"rst is still asserted at {when / NS:.0f} ns")
    if np.sign(np.interp(when, time, found[OUTPUT])) != -sense:
        state = "low" if sense > 0 else "high"
        raise MeasureError(f"the latch is not in the {state} state at {when / NS:.0f} ns")


def read_found(found, sense, start=START, stop=STOP, begin=None, end=None):
    """Threshold of one ramp from start to stop, which sweeps the preamp input from begin to end."""
    begin = -sense * SWEEP if begin is None else begin
    end = sense * SWEEP if end is None else end
    check_state(found, start, sense)

    # Check that the sweep reached the preamp inputs
    time, vin = found["time"], found[INPUT]
    for when, level in ((start, begin), (stop, end)):
        if not time[0] <= when <= time[-1]:
            raise MeasureError("the record ends before the ramp does")
        if abs(np.interp(when, time, vin) - level) > SETTLED:
            raise MeasureError(f"the input is not at {level / MV:+.0f} mV at {when / NS:.0f} ns")

    value = threshold.read(time, vin, found[OUTPUT], start, stop)
    if np.sign(np.interp(stop, time, found[OUTPUT])) != sense:
        raise MeasureError("the latch ended the ramp in the wrong state")
    return value


def read(path, sense):
    """Threshold from one ramp record; sense is +1 for the rising ramp and -1 for the falling one."""
    found = waves.read(path, VECTORS)
    try:
        return read_found(found, sense)
    except MeasureError as problem:
        raise MeasureError(f"{path}: {problem}") from None


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.ramp")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        rise = read(Path(args.folder) / "rise.dat", +1)
        print(f"rising threshold {rise / MV:.2f} mV", file=sys.stderr)
        fall = read(Path(args.folder) / "fall.dat", -1)
        print(f"falling threshold {fall / MV:.2f} mV", file=sys.stderr)
    except MeasureError as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
    print(f"rise_mv = {rise / MV:.3f}")
    print(f"fall_mv = {fall / MV:.3f}")
    print(f"error_mv = {error(rise, fall) / MV:.3f}")


if __name__ == "__main__":
    main()
