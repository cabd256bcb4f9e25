"""Movement of vcm under a fast ground swing."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, waves
from .__main__ import data_run

NS = 1e-9
VCM = "v(vcm,vss_rx)"


def movement(time, vcm, start, settle=50 * NS, quiet=5e-3):
    """Largest departure of vcm from its level over the settle window before start, in volts."""
    time, vcm = np.asarray(time, float), np.asarray(vcm, float)
    if time[0] > start - settle or time[-1] <= start:
        raise MeasureError("the run does not cover the settle window and the swing")

    # Take the level before the swing
    before = (time >= start - settle) & (time < start)
    if np.count_nonzero(before) < 2:
        raise MeasureError("too few points before the swing starts")
    level = float(np.mean(vcm[before]))
    if np.ptp(vcm[before]) > quiet:
        raise MeasureError(f"vcm moves by {np.ptp(vcm[before]) * 1e3:.1f} mV before the swing, so it has not settled")

    # Find the largest departure once the swing runs
    during = time >= start
    departure = vcm[during] - level
    worst = int(np.argmax(np.abs(departure)))
    return {"level": level, "movement": float(abs(departure[worst])), "sign": float(np.sign(departure[worst])),
            "when": float(time[during][worst])}


def run(folder, start=300 * NS):
    """Print the data figures of the fast swing run and vcm_mv."""
    data_run(folder, "swing_fast", 20 * NS, 127)
    found = waves.read(Path(folder) / "swing_fast.dat", [VCM])
    figures = movement(found["time"], found[VCM], start)
    print(f"swing_fast: vcm at {figures['level']:.4f} V before the swing, moves by "
          f"{figures['sign'] * figures['movement'] * 1e3:+.1f} mV at {figures['when'] / NS:.1f} ns", file=sys.stderr)
    print(f"vcm_mv = {figures['movement'] * 1e3:.2f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.vcm")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        run(args.folder)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
