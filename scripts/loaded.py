"""Latch outputs with extra load."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/link.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot", "ff_cold"]
BENCHES = ["link", "idle"]
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def load(deck, extra_ff, folder):
    """The signoff deck with extra_ff on each latch output, its cells included from folder."""
    if ".ends link" not in deck or ".include cells.spice" not in deck:
        raise SystemExit("the deck holds no link subcircuit or no cells include")
    deck = deck.replace(".ends link", f"cextra_p out_p vss_rx {extra_ff}f\ncextra_n out_n vss_rx {extra_ff}f\n.ends link")
    return deck.replace(".include cells.spice", f".include {folder / 'cells.spice'}")


def corner_run(corner, extra_ff, out):
    """Both benches at one corner, as signed off and with the extra load on top of the front end's extraction."""
    base = out / "base" / corner
    done = subprocess.run(["signoff", "sim", CONFIG, *BENCHES, "-j", "1", "--corner", corner, "--samples", "0",
                           "--out", str(base)],
                          cwd=ROOT, capture_output=True, text=True)
    figures = {("plain", name, figure): value for name, figure, value in read_plain(done.stdout)}
    for bench in BENCHES:
        source = base / "spec" / bench / corner
        folder = out / f"{extra_ff}ff" / corner / bench
        folder.mkdir(parents=True, exist_ok=True)

        # Rerun the deck with the load added
        (folder / "run.sp").write_text(load((source / "run.sp").read_text(), extra_ff, source.resolve()))
        simulated = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        (folder / "run.log").write_text(simulated.stdout + simulated.stderr)
        measured = subprocess.run([sys.executable, "-m", "measure", bench, "--folder", str(folder)], cwd=ROOT,
                                  capture_output=True, text=True)
        if simulated.returncode or measured.returncode:
            print(f"{corner} {bench}: the loaded run failed, see {folder}", file=sys.stderr)
            figures[("loaded", bench, "failed")] = "yes"
        for figure, value in FIGURE.findall(measured.stdout):
            figures[("loaded", bench, figure)] = value
    print(f"{corner}: done", file=sys.stderr)
    return corner, figures


def read_plain(printed):
    """(bench, figure, value) from the summary lines that signoff sim prints, such as 'link ss_cold: errors=0, ...'."""
    for line in printed.splitlines():
        found = re.match(r"^(\w+) \w+: (.*)$", line)
        if found and "=" in found.group(2):
            for pair in found.group(2).split(", "):
                figure, value = pair.split("=")
                yield found.group(1), figure, value


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/loaded.py")
    parser.add_argument("--extra-ff", type=float, default=15)
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--out", default="build/loaded")
    args = parser.parse_args()
    out = ROOT / args.out

    # Run the corners side by side
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda corner: corner_run(corner, args.extra_ff, out), args.corners.split(",")))

    # Print one table of both runs
    print(f"{'corner':8} {'run':7} {'bench':6} figures")
    for corner, figures in results.items():
        for run in ("plain", "loaded"):
            for bench in BENCHES:
                found = {figure: value for (kind, name, figure), value in figures.items()
                         if kind == run and name == bench}
                print(f"{corner:8} {run:7} {bench:6} " + " ".join(f"{key}={value}" for key, value in found.items()))


if __name__ == "__main__":
    main()
