"""Print a bench's figures from the waveforms that its run wrote."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import MeasureError, enable, link, supply, waves
from .edges import first_crossing

NS = 1e-9
UA = 1e-6

# Preamp input devices: gate, then the drain and source it sees
INPUT_PAIR = [("in_p", "out_n"), ("in_n", "out_p")]


def stress_names(copy="xlink"):
    """Node names whose differences give the input pair's gate voltages."""
    return [f"v({copy}.{node})" for node in ("in_p", "in_n", "out_p", "out_n", "xfe.xlatch_tail")]


def stress(found, copy="xlink"):
    """Largest |vgs| or |vgd| of either preamp input device over the run."""
    tail = found[f"v({copy}.xfe.xlatch_tail)"]
    differences = []
    for gate, drain in INPUT_PAIR:
        differences += [found[f"v({copy}.{gate})"] - tail, found[f"v({copy}.{gate})"] - found[f"v({copy}.{drain})"]]
    return supply.largest_stress(*differences)


def data_run(folder, name, bit, bits, start=200 * NS, with_stress=True):
    """Errors, delay and distortion of a data run, with the input pair's stress."""
    names = ["v(din)", "v(dout,vss_rx)", "v(vdd)", "v(vdd_rx,vss_rx)"] + (stress_names() if with_stress else [])
    found = waves.read(Path(folder) / f"{name}.dat", names)
    figures = link.figures(found["time"], found["v(din)"], found["v(dout,vss_rx)"], found["v(vdd)"] / 2,
                           found["v(vdd_rx,vss_rx)"] / 2, start, bit, bits)
    print(f"{name}: {figures['edges_in']} Din edges, {figures['edges_out']} Dout edges, "
          f"median delay {figures['median_delay'] / NS:.3f} ns", file=sys.stderr)
    print(f"errors = {figures['errors']}")
    print(f"delay_ns = {figures['delay'] / NS:.4f}")
    print(f"pwd_ns = {figures['pwd'] / NS:.4f}")
    if with_stress:
        print(f"stress_v = {stress(found):.4f}")


def enable_run(folder, copies=1, name="enable_short"):
    """First correct edge and early-high time, worst of the phase copies."""
    names = ["v(pd)", "v(vdd)", "v(vdd_rx)"]
    for copy in range(1, copies + 1):
        names += [f"v(din{copy})", f"v(dout{copy})"]
    found = waves.read(Path(folder) / f"{name}.dat", names)
    time = found["time"]
    released = first_crossing(time, found["v(pd)"], found["v(vdd_rx)"] / 2, -1)
    first, early = [], []
    for copy in range(1, copies + 1):
        figures = enable.figures(time, found[f"v(din{copy})"], found[f"v(dout{copy})"], found["v(vdd)"] / 2,
                                 found["v(vdd_rx)"] / 2, released, 20 * NS)
        print(f"{name}: phase {copy}: first edge {figures['first_edge'] / NS:.2f} ns, "
              f"early high {figures['early_high'] / NS:.2f} ns", file=sys.stderr)
        first.append(figures["first_edge"])
        early.append(figures["early_high"])
    print(f"first_edge_ns = {max(first) / NS:.3f}")
    print(f"early_high_ns = {max(early) / NS:.3f}")


def supply_run(folder, since=400 * NS, until=1400 * NS):
    """Average current from both supplies while 1010 runs."""
    found = waves.read(Path(folder) / "supply.dat", ["i(vvdd)", "i(vvdd_rx)"])
    time = found["time"]
    total = -(found["i(vvdd)"] + found["i(vvdd_rx)"])
    for name in ("i(vvdd)", "i(vvdd_rx)"):
        print(f"supply: {name} {-supply.average(time, found[name], since, until) / UA:.2f} uA", file=sys.stderr)
    print(f"current_ua = {supply.average(time, total, since, until) / UA:.3f}")


def idle_run(folder):
    """Delay and distortion of the pulses that follow a long low and a long high idle."""
    found = waves.read(Path(folder) / "idle.dat", ["v(din)", "v(dout)", "v(vdd)", "v(vdd_rx)"])
    time = found["time"]
    worst_delay, worst_pwd = 0.0, 0.0
    for start in (10000 * NS, 20100 * NS):
        figures = link.figures(time, found["v(din)"], found["v(dout)"], found["v(vdd)"] / 2,
                               found["v(vdd_rx)"] / 2, start - 40 * NS, 20 * NS, 5)
        if figures["errors"]:
            raise MeasureError(f"the pulse at {start / NS:.0f} ns is not reproduced ({figures['errors']} errors)")
        print(f"idle: pulse at {start / NS:.0f} ns: delay {figures['delay'] / NS:.3f} ns, "
              f"distortion {figures['pwd'] / NS:.3f} ns", file=sys.stderr)
        worst_delay, worst_pwd = max(worst_delay, figures["delay"]), max(worst_pwd, figures["pwd"])
    print(f"delay_ns = {worst_delay / NS:.4f}")
    print(f"pwd_ns = {worst_pwd / NS:.4f}")


def groundlow_run(folder):
    """Peak substrate current and Dout's time high while vdd_rx ramps with vss_rx 1 V below the substrate."""
    names = ["v(dout,vss_rx)", "v(vdd_rx,vss_rx)", "v(vdd_rx)", "i(vsubstrate)"]
    found = waves.read(Path(folder) / "groundlow.dat", names)
    time, dout, supply = found["time"], found["v(dout,vss_rx)"], found["v(vdd_rx,vss_rx)"]
    level = supply[-1] / 2
    if level <= 0:
        raise MeasureError("the receive supply never ramps")
    current = np.abs(found["i(vsubstrate)"])
    peak = int(np.argmax(current))
    print(f"groundlow: peak substrate current at {time[peak] / NS:.0f} ns, vdd_rx {found['v(vdd_rx)'][peak]:.3f} V "
          f"against the substrate", file=sys.stderr)
    high = dout > level
    widths = np.diff(time) * high[:-1]
    print(f"well_current_ua = {current[peak] / UA:.3f}")
    print(f"dout_peak_v = {dout.max():.4f}")
    print(f"dout_high_ns = {widths.sum() / NS:.3f}")


def main():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["link", "swing", "fast", "enable_short", "supply", "idle", "groundlow"])
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        if args.bench == "link":
            data_run(args.folder, "link", 20 * NS, 127)
        elif args.bench == "swing":
            data_run(args.folder, "swing", 20 * NS, 127)
        elif args.bench == "fast":
            data_run(args.folder, "fast", 10 * NS, 127, with_stress=False)
        elif args.bench == "enable_short":
            enable_run(args.folder, copies=1, name="enable_short")
        elif args.bench == "supply":
            supply_run(args.folder)
        elif args.bench == "groundlow":
            groundlow_run(args.folder)
        else:
            idle_run(args.folder)
    except MeasureError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
