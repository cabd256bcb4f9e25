"""Rising and falling trips of the power-on reset."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, waves
from .edges import crossings, first_crossing

SUPPLY, PD, RST = "v(vdd_rx)", "v(pd)", "v(rst)"


def trips(time, supply, pd, rst):
    """vdd_rx where rst falls on the rising ramp and where it rises on the falling ramp, in volts."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    released = first_crossing(time, pd, supply / 2, -1)
    times, senses = crossings(time, rst, supply / 2)
    keep = times > released
    times, senses = times[keep], senses[keep]
    if np.interp(released, time, rst) < np.interp(released, time, supply) / 2:
        raise MeasureError("rst is not asserted when pd falls")

    # Expect one release on the way up and one reset on the way down
    if list(senses) != [-1, 1]:
        raise MeasureError(f"rst changes {len(senses)} times after pd falls, where one fall and one rise are expected")
    slope = np.gradient(supply, time)
    if np.interp(times[0], time, slope) <= 0:
        raise MeasureError("rst is released while vdd_rx is not rising")
    if np.interp(times[1], time, slope) >= 0:
        raise MeasureError("rst is asserted while vdd_rx is not falling")
    rising, falling = (float(np.interp(when, time, supply)) for when in times)
    return {"rising": rising, "falling": falling, "hysteresis": rising - falling}


def run(folder):
    """Print rising_v, falling_v and hysteresis_mv."""
    found = waves.read(Path(folder) / "reset_trip.dat", [SUPPLY, PD, RST])
    figures = trips(found["time"], found[SUPPLY], found[PD], found[RST])
    print(f"reset_trip: rst released at {figures['rising']:.4f} V, asserted at {figures['falling']:.4f} V",
          file=sys.stderr)
    print(f"rising_v = {figures['rising']:.4f}")
    print(f"falling_v = {figures['falling']:.4f}")
    print(f"hysteresis_mv = {figures['hysteresis'] * 1e3:.2f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.reset")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        run(args.folder)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
