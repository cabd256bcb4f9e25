"""CPU time of the link's sign-off, bench by bench."""

import argparse
import itertools
import json
import resource
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/link.toml"
OUT = "build/ci_time"

# Corner at which each bench is timed, the one that its slowest row binds
TIMED_AT = {
    "link": "ss_cold", "link_trimmed": "ss_cold", "swing": "ss_cold", "swing_fast": "ss_cold", "fast": "ss_cold",
    "enable": "ss_cold", "enable_codes": "ss_cold", "enable_short": "ss_cold", "enable_short_codes": "ss_cold",
    "enable_short_trimmed": "ss_cold", "enable_phase": "ss_hot", "enable_phase_codes": "ss_hot", "supply": "tt",
    "powerdown": "ff_hot", "idle": "ss_cold", "ramp": "ss_cold", "hold": "ss_cold", "trim": "ss_cold",
    "model": "ss_cold", "loop": "ss_cold", "startup": "ss_cold", "reset_trip": "ss_cold", "poweron": "ss_cold",
}


def configuration(path=CONFIG):
    """Rows, corners, benches and faults of a configuration with every file that it includes."""
    merged = {"spec": [], "corner": [], "bench": [], "fault": []}
    pending = [path]
    while pending:
        data = tomllib.loads((ROOT / pending.pop()).read_text())
        if "include" in data:
            pending.append(data["include"])
        for key in merged:
            merged[key] += data.get(key, [])
    return merged


def row_runs(row, corners, typical):
    """The runs {(bench, corner, at, sample)} that one row asks for.

    A row with samples and no corners runs its samples at the typical corner alone."""
    bench = row["figure"].split(".")[0]
    corners = row.get("corners", [typical] if row.get("samples") else corners)
    settings = row.get("at", {})
    values = [value if isinstance(value, list) else [value] for value in settings.values()]
    combinations = [tuple(zip(settings, chosen)) for chosen in itertools.product(*values)]
    samples = range(1, row["samples"] + 1) if row.get("samples") else [0]
    return {(bench, corner, at, sample) for corner in corners for at in combinations
            for sample in samples}


def count(merged):
    """{bench: runs} of a whole sign-off run, the faults' reruns counted apart as {fault: (bench, runs)}."""
    corners = [corner["name"] for corner in merged["corner"]]
    typical = next(corner["name"] for corner in merged["corner"] if corner.get("process") == "tt")
    benches = {bench["name"] for bench in merged["bench"]}
    rows = {row["name"]: row for row in merged["spec"] if row["figure"].split(".")[0] in benches}
    runs = set().union(*(row_runs(row, corners, typical) for row in rows.values()))
    totals = {}
    for bench, *_ in runs:
        totals[bench] = totals.get(bench, 0) + 1

    # Rerun the row of each fault at every corner that the row names
    faults = {}
    for fault in merged["fault"]:
        target = fault.get("fails", "")
        if not target.startswith("spec:"):
            continue
        row = rows.get(target[5:])
        if row is None:
            raise SystemExit(f"fault {fault['name']} fails {target}, which is no row of a bench")
        faults[fault["name"]] = (row["figure"].split(".")[0], len(row_runs(row, corners, typical)))
    return totals, faults


def time_bench(bench, corner, out):
    """CPU seconds (user and system of every child) of one run of a bench at one corner."""
    folder = Path(out) / bench
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "-j", "1", "--out", str(folder)]
    nominal = any(row["figure"].startswith(bench + ".") and not row.get("samples")
                  for row in configuration()["spec"])
    command += ["--samples", "0"] if nominal else ["--samples", "2"]
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(out) / f"{bench}.log").parent.mkdir(parents=True, exist_ok=True)
    (Path(out) / f"{bench}.log").write_text(done.stdout + done.stderr)
    runs = sum(1 for path in (folder / "spec" / bench).glob("*") if path.is_dir())
    if not runs:
        raise SystemExit(f"{bench} at {corner} ran nothing; see {out}/{bench}.log")
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return seconds / runs


def table(totals, faults, seconds):
    """Lines of the estimate and its total in CPU-minutes."""
    lines, total = [], 0.0
    for bench in sorted(totals):
        if bench not in seconds:
            raise SystemExit(f"no CPU time for {bench}")
        minutes = totals[bench] * seconds[bench] / 60
        total += minutes
        lines.append(f"{bench:22s} {totals[bench]:5d} runs {seconds[bench]:7.1f} s {minutes:6.1f} CPU-min")
    for fault, (bench, runs) in sorted(faults.items()):
        minutes = runs * seconds[bench] / 60
        total += minutes
        lines.append(f"{'fault ' + fault:22s} {runs:5d} runs {seconds[bench]:7.1f} s {minutes:6.1f} CPU-min")
    lines.append(f"{'total':22s} {'':21s} {total:6.1f} CPU-min")
    return lines, total


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 scripts/ci_time.py")
    parser.add_argument("--seconds", help="JSON file of {bench: CPU seconds of one run}, in place of timing")
    parser.add_argument("--out", default=OUT)
    args = parser.parse_args(argv)
    totals, faults = count(configuration())

    # Time one run of each bench, or take the times given
    if args.seconds:
        seconds = json.loads(Path(args.seconds).read_text())
    else:
        seconds = {}
        for bench in sorted(totals):
            corner = TIMED_AT.get(bench, "tt")
            print(f"timing {bench} at {corner}", file=sys.stderr, flush=True)
            seconds[bench] = time_bench(bench, corner, args.out)
            print(f"{bench}: {seconds[bench]:.1f} s a run", file=sys.stderr, flush=True)
        (ROOT / args.out).mkdir(parents=True, exist_ok=True)
        (ROOT / args.out / "seconds.json").write_text(json.dumps(seconds, indent=1) + "\n")

    lines, _ = table(totals, faults, seconds)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
