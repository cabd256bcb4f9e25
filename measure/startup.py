"""Start-up of the bias current and the post-amplifier's self-bias node."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, settle, waves
from .edges import crossings, first_crossing

NS = 1e-9

RAMP_SUPPLY, RAMP_CURRENT = "v(vdd_ramp)", "i(v.xramp.vsense)"
RELEASE_PD, RELEASE_CURRENT = "v(pd)", "i(v.xrelease.vsense)"
POST_PD, SELF_BIAS = "v(pd_post)", "v(xpost.selfbias)"
VCM, RST, READY = "v(xrelease.vcm)", "v(xrelease.rst)", "v(xrelease.ready)"


def supply_settled(time, supply, tolerance=1e-4):
    """The first time the supply comes within tolerance (relative) of its final value, after having been away."""
    time, supply = np.asarray(time, float), np.asarray(supply, float)
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply ends at or below zero")
    if np.all(np.abs(supply - final) <= tolerance * final):
        raise MeasureError("the supply never ramps")
    return float(time[0] + settle.time_to_settle(time, supply, time[0], tolerance))


def release(time, pd, level):
    """The time pd falls through level; exactly one fall is expected."""
    times, senses = crossings(time, pd, level)
    falls = times[senses < 0]
    if len(falls) != 1:
        raise MeasureError(f"pd falls {len(falls)} times where once is expected")
    return float(falls[0])


def bias_figures(time, ramp_supply, ramp_current, release_pd, release_current):
    """Settling of the bias current after the ramp and after pd release, in seconds, and the larger of the two."""
    ramp_end = supply_settled(time, ramp_supply)
    freed = release(time, release_pd, release_pd[0] / 2)
    after_ramp = settle.time_to_settle(time, ramp_current, ramp_end)
    after_release = settle.time_to_settle(time, release_current, freed)
    return {"ramp": after_ramp, "release": after_release, "bias": max(after_ramp, after_release)}


def run(folder):
    """Print bias_ns and postamp_ns, with the enable sequence of the bias cell."""
    names = [RAMP_SUPPLY, RAMP_CURRENT, RELEASE_PD, RELEASE_CURRENT, POST_PD, SELF_BIAS, VCM, RST, READY]
    found = waves.read(Path(folder) / "startup.dat", names)
    time = found["time"]
    bias = bias_figures(time, found[RAMP_SUPPLY], found[RAMP_CURRENT], found[RELEASE_PD], found[RELEASE_CURRENT])
    print(f"startup: bias current settles {bias['release'] / NS:.1f} ns after release, "
          f"{bias['ramp'] / NS:.1f} ns after the ramp", file=sys.stderr)
    post_freed = release(time, found[POST_PD], found[POST_PD][0] / 2)
    postamp = settle.time_to_settle(time, found[SELF_BIAS], post_freed)

    # Report the enable sequence beside the figures
    supply = found[RELEASE_PD][0]
    freed = release(time, found[RELEASE_PD], supply / 2)
    rst_low = first_crossing(time, found[RST], supply / 2, -1, freed)
    ready_high = first_crossing(time, found[READY], supply / 2, 1, freed)
    vcm_settle = settle.time_to_settle(time, found[VCM], freed)
    print(f"startup: vcm {found[VCM][-1]:.4f} V settles in {vcm_settle / NS:.1f} ns, tail "
          f"{found[RELEASE_CURRENT][-1] * 1e6:.2f} uA, rst falls at {(rst_low - freed) / NS:.1f} ns, "
          f"ready rises at {(ready_high - freed) / NS:.1f} ns", file=sys.stderr)
    print(f"bias_ns = {bias['bias'] / NS:.3f}")
    print(f"postamp_ns = {postamp / NS:.3f}")
    print(f"vcm_v = {found[VCM][-1]:.4f}")
    print(f"vcm_ns = {vcm_settle / NS:.3f}")
    print(f"ready_ns = {(ready_high - freed) / NS:.3f}")
    print(f"ready_gap_ns = {(ready_high - rst_low) / NS:.3f}")
    print(f"tail_ua = {found[RELEASE_CURRENT][-1] * 1e6:.3f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure.startup")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        run(args.folder)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
