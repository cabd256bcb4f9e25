"""Distributions of the mismatch seeds outside CI."""

import argparse
import csv
import math
import re
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "scripts/seeds.toml"
LIMITS = ["signoff/link.toml", "signoff/link.limits.toml", CONFIG]
SAMPLE = re.compile(r"^(\w+) sample (\d+)$")

# Bench, corner, seeds and the rows whose samples are read
RUNS = [
    ("trim", "ss_cold", "trim", ["threshold_trimmed", "threshold_untrimmed"]),
    ("trim", "ff_hot", "trim", ["threshold_trimmed", "threshold_untrimmed"]),
    ("enable", "ss_cold", "other", ["enable_time_seeds_many", "enable_quiet_seeds_many"]),
    ("link", "ss_cold", "other", ["function_seeds", "delay_seeds", "pulse_width_distortion_seeds"]),
]


class SeedsError(Exception):
    """A run whose distribution can't be written."""


def rows():
    """{row name: row} of the link's configuration and of the seed runs."""
    found = {}
    for name in LIMITS:
        for row in tomllib.loads((ROOT / name).read_text()).get("spec", []):
            found[row["name"]] = row
    return found


def read_values(path, wanted, corner):
    """{row: {sample: value or None}} of the asked rows at one corner from signoff's values.csv."""
    if not path.is_file():
        raise SeedsError(f"{path}: no values file")
    found = {row: {} for row in wanted}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise SeedsError(f"{path}: not a values file of signoff")
        for line in reader:
            match = SAMPLE.match(line["where"].strip())
            if line["row"] not in found or not match or match[1] != corner:
                continue
            try:
                value = float(line["value"])
            except ValueError:
                value = None
            found[line["row"]][int(match[2])] = value if value is not None and math.isfinite(value) else None
    return found


def distribution(values, samples, low=None, high=None):
    """Count, failures, mean, sigma, worst and share over the limit of {sample: value or None} out of samples."""
    numbers = [value for value in values.values() if value is not None]
    failures = samples - len(numbers)
    if not numbers:
        return {"count": 0, "failures": failures, "mean": None, "sigma": None, "worst": None, "over": None}
    mean = sum(numbers) / len(numbers)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in numbers) / (len(numbers) - 1)) if len(numbers) > 1 else 0.0
    worst = min(numbers) if low is not None and high is None else max(numbers)
    over = sum((high is not None and value > high) or (low is not None and value < low) for value in numbers)
    share = (over + failures) / samples if (low is not None or high is not None) else None
    return {"count": len(numbers), "failures": failures, "mean": mean, "sigma": sigma, "worst": worst, "over": share}


def simulate(bench, corner, samples, jobs, out):
    """Run one bench at one corner with samples seeds and return its values file and CPU seconds."""
    folder = out / f"{bench}_{corner}"
    print(f"seeds: {bench} at {corner}, {samples} seeds", file=sys.stderr)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples),
                           "-j", str(jobs), "--out", str(folder)], cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (out / f"{bench}_{corner}.log").write_text(done.stdout + done.stderr)
    seconds = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)
    print(f"seeds: {bench} at {corner} done in {seconds / 60:.1f} CPU-minutes", file=sys.stderr)
    return folder / "spec" / "values.csv", seconds


def number(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}" if abs(value) >= 1000 else f"{value:.{digits}f}"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(cells) for cells in lines] + [rule]


TRIM_FIGURES = {"threshold_trimmed": "error_mv", "threshold_untrimmed": "untrimmed_error_mv"}


def read_trim_logs(folder, wanted, corner, samples):
    """{row: {sample: value or None}} from each trim sample's command log, for a run whose values.csv holds none.

    signoff leaves a row out of values.csv once any of its samples failed, so the samples that printed are read
    from their own logs, and a sample with no log or no figure counts as a failure."""
    found = {row: {} for row in wanted}
    for sample in range(1, samples + 1):
        path = Path(folder) / "spec" / "trim" / f"{corner}_sample_{sample}" / "command.log"
        text = path.read_text() if path.is_file() else ""
        for row in wanted:
            match = re.search(rf"^{TRIM_FIGURES[row]} = (\S+)\s*$", text, re.MULTILINE)
            try:
                found[row][sample] = float(match[1]) if match else None
            except ValueError:
                found[row][sample] = None
    return found


def reused(bench, corner, out):
    """The values file of an earlier run of one bench at one corner in out, which must exist."""
    values = out / f"{bench}_{corner}" / "spec" / "values.csv"
    if not values.is_file():
        raise SystemExit(f"seeds: no earlier run of {bench} at {corner} in {out}")
    print(f"seeds: {bench} at {corner} read from {values}", file=sys.stderr)
    return values


def write(results, path, seconds, commit, not_run=(), reused_runs=()):
    text = ["Mismatch seeds", "==============", "",
            "You generate this file with ``make seeds`` (scripts/seeds.py), so do not edit it by hand. Each bench runs "
            "with many mismatch seeds at one corner through ``signoff sim``, with the front end simulated from its "
            "extraction (capacitance only) and the other blocks from their schematics. The trim bench finds each "
            "seed's codes from the pins at 27 C, typical process and 1.8 V and reads the thresholds at the corner. "
            f"The runs were made on commit {commit}"
            + (f" and took {seconds / 60:.0f} CPU-minutes." if not reused_runs else
               f"; {', '.join(reused_runs)} were read from an earlier run of this script in the same folder, whose "
               f"CPU time this run did not measure, and the runs made here took {seconds / 60:.0f} CPU-minutes."),
            ""]
    if not_run:
        text += ["Not run: " + ", ".join(not_run) + ". Their rows are not in the table below.", ""]
    text += [
            "A sample that printed no figure counts as a failure and as over the limit. Sigma is the sample standard "
            "deviation of the figures that were measured. signoff leaves a row out of its values once any sample "
            "of it failed, so the trim bench's figures are then read from each sample's command log.", ""]
    lines = []
    for (bench, corner, row, samples), (found, limit) in results.items():
        limit_text = ("<= " + str(limit[1])) if limit[1] is not None else (">= " + str(limit[0])) \
            if limit[0] is not None else "reported"
        over = "" if found["over"] is None else f"{100 * found['over']:.1f} %"
        lines.append((bench, corner, row, samples, found["count"], found["failures"], number(found["mean"]),
                      number(found["sigma"]), number(found["worst"]), limit_text, over))
    text += table(("bench", "corner", "row", "seeds", "measured", "failed", "mean", "sigma", "worst", "limit",
                   "over the limit"), lines) + [""]
    path.write_text("\n".join(text))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/seeds.py")
    parser.add_argument("--trim-samples", type=int, default=200)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/seeds")
    parser.add_argument("--doc", default="doc/seeds.rst")
    names = [f"{bench}_{corner}" for bench, corner, _, _ in RUNS]
    parser.add_argument("--runs", nargs="+", choices=names, default=names,
                        help="the runs to make; the document lists the others as not run")
    parser.add_argument("--reuse", action="store_true",
                        help="read the chosen runs from an earlier run of this script in --out instead of running them")
    args = parser.parse_args(argv)
    out = ROOT / args.out
    out.mkdir(parents=True, exist_ok=True)
    known = rows()
    missing = [row for _, _, _, wanted in RUNS for row in wanted if row not in known]
    if missing:
        raise SystemExit(f"seeds: no row {', '.join(missing)} in {', '.join(LIMITS)}")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"

    # Run every bench and read its samples
    results, total = {}, 0.0
    not_run = []
    for bench, corner, kind, wanted in RUNS:
        samples = args.trim_samples if kind == "trim" else args.samples
        if f"{bench}_{corner}" not in args.runs:
            not_run.append(f"{bench} at {corner} with {samples} seeds")
            continue
        if args.reuse:
            values = reused(bench, corner, out)
        else:
            values, seconds = simulate(bench, corner, samples, args.jobs, out)
            total += seconds
        try:
            found = read_values(values, wanted, corner)
        except SeedsError as problem:
            print(f"seeds: {problem}", file=sys.stderr)
            found = {row: {} for row in wanted}
        if kind == "trim" and not any(found.values()):
            found = read_trim_logs(values.parent.parent, wanted, corner, samples)
        for row in wanted:
            limit = (known[row].get("min"), known[row].get("max"))
            results[(bench, corner, row, samples)] = (distribution(found[row], samples, *limit), limit)

    write(results, ROOT / args.doc, total, commit, not_run, args.runs if args.reuse else ())
    failures = sum(found["failures"] for found, _ in results.values())
    print(f"seeds: {len(results)} distributions, {failures} failed samples, written to {args.doc}", file=sys.stderr)


if __name__ == "__main__":
    main()
