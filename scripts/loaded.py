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


def corner_run(corner, extra_ff, out, config, schematic):
    """Both benches at one corner, as configured and with the extra load on each latch output."""
    base = out / "base" / corner
    print(f"{corner}: running {', '.join(BENCHES)} through signoff", file=sys.stderr)
    command = ["signoff", "sim", config, *BENCHES, "-j", "1", "--corner", corner, "--samples", "0", "--out", str(base)]
    done = subprocess.run(command + (["--schematic"] if schematic else []), cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        print(f"{corner}: signoff sim failed, see {base}", file=sys.stderr)
    figures = {("plain", name, figure): value for name, figure, value in read_plain(done.stdout)}
    if not figures:
        figures[("plain", "all", "failed")] = "yes"
    startup = base / "spice" / ".spiceinit"
    for bench in BENCHES:
        source = base / "spec" / bench / corner
        folder = out / f"{extra_ff}ff" / corner / bench
        folder.mkdir(parents=True, exist_ok=True)

        # Rerun the deck with the load added and signoff's own start-up file
        if not (source / "run.sp").is_file() or not startup.is_file():
            print(f"{corner} {bench}: signoff left no deck or start-up file in {base}", file=sys.stderr)
            figures[("loaded", bench, "failed")] = "yes"
            continue
        (folder / ".spiceinit").write_text(startup.read_text())
        (folder / "run.sp").write_text(load((source / "run.sp").read_text(), extra_ff, source.resolve()))
        print(f"{corner} {bench}: running with {extra_ff:g} fF more on out_p and out_n", file=sys.stderr)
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
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated corners of the configuration")
    parser.add_argument("--config", default=CONFIG, help="a configuration with the link and idle benches")
    parser.add_argument("--schematic", action="store_true", help="simulate every block from its schematic")
    parser.add_argument("--jobs", type=int, default=2, help="corners run side by side, one simulation each")
    parser.add_argument("--out", default="build/loaded")
    args = parser.parse_args()
    out = ROOT / args.out

    # Run the corners side by side
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda corner: corner_run(corner, args.extra_ff, out, args.config, args.schematic),
                                args.corners.split(",")))

    # Print one table of both runs
    print(f"{'schematic' if args.schematic else 'as configured'}, {args.config}, {args.extra_ff:g} fF more on each latch output")
    print(f"{'corner':8} {'run':7} {'bench':6} figures")
    for corner, figures in results.items():
        for run in ("plain", "loaded"):
            for bench in BENCHES + ["all"]:
                found = {figure: value for (kind, name, figure), value in figures.items()
                         if kind == run and name == bench}
                if found or bench != "all":
                    print(f"{corner:8} {run:7} {bench:6} " + " ".join(f"{key}={value}" for key, value in found.items()))
    failed = any(key[2] == "failed" for figures in results.values() for key in figures)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
