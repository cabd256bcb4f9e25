"""Crossings of the ranges outside the sign-off corners."""

import argparse
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/crossings.toml"
LIMITS = ["signoff/link.toml", "signoff/link.limits.toml"]

# Crossing, its corners and the benches run there
CROSSINGS = [
    ("slow and cold, weak passives", ["ss_cold_weak"]),
    ("fast and hot at low supply", ["ff_hot_low"]),
    ("supplies crossed", ["tt_tx_low", "tt_rx_low", "ss_hot_tx_low", "ss_hot_rx_low", "ff_hot_tx_low",
                          "ff_hot_rx_low"]),
    ("skewed, for distortion", ["sf_cold", "sf_hot", "fs_cold", "fs_hot"]),
    ("receive ground low at power-up", ["tt_ground_low"]),
]
BENCHES = {"idle": "tx and postamp", "ramp": "frontend", "loop": "bias"}
SPECIAL = {"tt_ground_low": {"groundlow": "link"}}
SUMMARY = re.compile(r"^(\w+) (\w+): (.*)$")
TRIM_SEEDS = 20
TRIM_ROW = "threshold_trimmed"
TRIM_FIGURE = re.compile(r"^error_mv = (\S+)$", re.MULTILINE)


def bounds_of_trim():
    """The limit of the trimmed threshold row, in mV."""
    for name in LIMITS:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            if row["name"] == TRIM_ROW:
                return row["max"]
    raise SystemExit(f"no row {TRIM_ROW} in {', '.join(LIMITS)}")


def limits():
    """{figure: (row, min, max)} of every plain row of the link, without samples, stretch or fewer corners."""
    rows = []
    for name in LIMITS:
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    found = {}
    for row in rows:
        if row.get("samples") or row.get("stretch") or row.get("corners"):
            continue
        found.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return found


def simulate(corner, benches, out):
    """Figures {bench: {figure: value}} of one corner, and a note for each bench that printed none."""
    folder = out / corner
    done = subprocess.run(["signoff", "sim", CONFIG, *benches, "-j", "1", "--corner", corner,
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}.log").write_text(done.stdout + done.stderr)
    figures = {bench: {} for bench in benches}
    for line in done.stdout.splitlines():
        found = SUMMARY.match(line)
        if found and found.group(1) in figures and found.group(2) == corner:
            for pair in found.group(3).split(", "):
                if "=" in pair:
                    figure, value = pair.split("=", 1)
                    figures[found.group(1)][figure] = value
    print(f"crossings: {corner} done", file=sys.stderr)
    return corner, figures


def trim_seeds(corner, out, seeds=TRIM_SEEDS):
    """Trimmed errors {sample: value or None} of the trim bench with seeds mismatch samples at one corner."""
    folder = out / f"{corner}_trim"
    done = subprocess.run(["signoff", "sim", CONFIG, "trim", "-j", "1", "--corner", corner, "--samples", str(seeds),
                           "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    (out / f"{corner}_trim.log").write_text(done.stdout + done.stderr)
    found = {}
    for sample in range(1, seeds + 1):
        log = folder / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log"
        match = TRIM_FIGURE.search(log.read_text()) if log.is_file() else None
        try:
            found[sample] = float(match[1]) if match else None
        except ValueError:
            found[sample] = None
    print(f"crossings: {corner} trim with {seeds} seeds done", file=sys.stderr)
    return found


def trim_verdict(errors, limit):
    """Worst error, failed samples and the verdict of one corner's trimmed errors against the row's limit."""
    values = [value for value in errors.values() if value is not None]
    failed = len(errors) - len(values)
    worst = max(values) if values else None
    if failed or worst is None:
        return worst, failed, f"failed: {failed} of {len(errors)} seeds printed no error"
    return worst, failed, "met" if worst <= limit else f"missed: {sum(value > limit for value in values)} seeds"


def verdict(bench, figure, value, bounds):
    """Row names and whether the value meets them, or 'reported' where no row bounds the figure."""
    rows = bounds.get(f"{bench}.{figure}")
    if not rows:
        return "", "reported"
    try:
        number = float(value)
    except ValueError:
        return ", ".join(row for row, _, _ in rows), "not a number"
    missed = [row for row, low, high in rows
              if (low is not None and number < low) or (high is not None and number > high)]
    limit = "; ".join(f"{row} {'>= ' + str(low) if low is not None else '<= ' + str(high)}" for row, low, high in rows)
    return limit, ("missed: " + ", ".join(missed)) if missed else "met"


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def write(results, corners, bounds, path, seconds, trims=None):
    text = ["Crossings", "=========", "",
            "You generate this file with ``make crossings`` (scripts/crossings.py), so do not edit it by hand. "
            "Each block's shortest bench runs once, with the front end simulated from its extraction (capacitance "
            "only) and the other blocks from their schematics, at every crossing of the ranges that the "
            f"sign-off corners leave out. Every result is listed, failures included. The run took "
            f"{seconds / 60:.0f} CPU-minutes.", "",
            "A figure is judged against the rows of the link's configuration that hold it at every corner. "
            "A figure that no such row bounds is only reported. The ground-low case feeds the receive rails "
            "through 10 Ohm each and reads the substrate current of the whole link.", ""]

    # List the corners
    text += ["Corners", "-------", ""]
    rows = [(name, corner["process"], f"{corner['temp']} C", f"{corner['vdd']} / {corner['params']['vdd_rx']}",
             corner.get("res", "typical")) for name, corner in corners.items()]
    text += table(("corner", "process", "temp", "vdd / vdd_rx (V)", "passives"), rows) + [""]

    # Give every figure
    failures = 0
    for crossing, names in CROSSINGS:
        text += [crossing[0].upper() + crossing[1:], "-" * len(crossing), ""]
        rows = []
        for corner in names:
            for bench, figures in results[corner].items():
                block = SPECIAL.get(corner, BENCHES).get(bench, "")
                if not figures:
                    rows.append((corner, bench, block, "", "no figure", "", "failed to run"))
                    failures += 1
                for figure, value in figures.items():
                    limit, judged = verdict(bench, figure, value, bounds)
                    failures += judged not in ("met", "reported")
                    rows.append((corner, bench, block, figure, value, limit, judged))
        text += table(("corner", "bench", "block", "figure", "value", "row", "result"), rows) + [""]

    # Give the trimmed threshold of every crossing
    if trims:
        limit = bounds_of_trim()
        text += ["Trimmed threshold", "-----------------", "",
                 f"The trim bench runs with {TRIM_SEEDS} seeds at every crossing. Each seed's codes are found from the "
                 f"pins at 27 C, typical process and 1.8 V, and its error at the crossing is held to the {limit:g} mV of "
                 f"{TRIM_ROW}.", ""]
        rows = []
        for corner, errors in trims.items():
            worst, failed, judged = trim_verdict(errors, limit)
            failures += judged != "met"
            rows.append((corner, len(errors), "" if worst is None else f"{worst:.3f}", failed, f"<= {limit:g}", judged))
        text += table(("corner", "seeds", "worst error (mV)", "failed", TRIM_ROW, "result"), rows) + [""]
    path.write_text("\n".join(text))
    return failures


def main():
    parser = argparse.ArgumentParser(prog="python3 scripts/crossings.py")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--doc", default="doc/crossings.rst")
    args = parser.parse_args()
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    corners = {corner["name"]: corner for corner in tomllib.loads((ROOT / CONFIG).read_text())["corner"]}
    names = [corner for _, group in CROSSINGS for corner in group]
    missing = [name for name in names if name not in corners]
    if missing:
        raise SystemExit(f"{CONFIG} has no corner {', '.join(missing)}")

    # Run every corner, two at a time
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(pool.map(lambda name: simulate(name, list(SPECIAL.get(name, BENCHES)), out), names))
        trims = dict(zip(names, pool.map(lambda name: trim_seeds(name, out), names)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    # Write the document
    failures = write(results, corners, limits(), ROOT / args.doc, seconds, trims)
    print(f"crossings: {len(names)} corners, {failures} results missed or failed, written to {args.doc}",
          file=sys.stderr)


if __name__ == "__main__":
    main()
