"""Plain benches run at other trim codes."""

import argparse
import contextlib
import io
import itertools
import sys
from pathlib import Path

from . import MeasureError, decks, enable, phase, trim, waves
from .__main__ import data_run, enable_run
from .edges import first_crossing

NS = 1e-9

# Deck, data file and figures of each plain bench
BENCHES = {
    "enable_short": ("enable_short.sp", "enable_short.dat",
                     lambda folder, name: enable_run(folder, copies=1, name=name)),
    "link": ("link.sp", "link.dat", lambda folder, name: data_run(folder, name, 20 * NS, 127)),
}

# Enable bench: pd held for 1 us, then 1010 from 20, 25, 30 and 35 ns after its release
RELEASE = 1000 * NS
STARTS = [20 * NS, 25 * NS, 30 * NS, 35 * NS]
AFTER = 450 * NS
BIT = 20 * NS

# Step at 20 ns in power-down and at most 1 ns from 1 ns before the release, through a 2.5 ns grid
POWERED_DOWN_STEP = 20 * NS
GRID_SPACING = 2.5 * NS


def run(bench, codes, folder, header, netlist, corner, label=""):
    """Figures {name: value} of one bench at one pair of codes, printed as the plain bench prints them."""
    if bench == "enable":
        return enable_phases(codes, folder, header, netlist, corner, label)
    deck_name, data, figures = BENCHES[bench]
    rise, fall = codes
    text = decks.with_codes((decks.ROOT / "benches" / deck_name).read_text(), rise, fall)
    name = f"{bench}_{rise}_{fall}" + (f"_{corner}" if label.startswith(" at ") else "")
    deck = decks.compose(text, header, netlist, f"* {bench} at {corner}, codes {rise} {fall}{label}")
    print(f"{bench}: codes {rise} {fall}{label}", file=sys.stderr)
    written = decks.batch(folder, name, deck, data)
    written.rename(Path(folder) / f"{name}.dat")
    return capture(lambda: figures(folder, name))


def enable_decks(codes, sample):
    """{deck name: copies} of the enable bench, one link a deck, or all four links in one deck for a sample.

    A sample keeps one deck so that each of its links takes its own mismatch draw, as the four copies always have."""
    stop = RELEASE + AFTER
    copies = {copy: phase.pattern(RELEASE + start, stop, BIT) for copy, start in enumerate(STARTS, 1)}
    name = f"enable_{codes[0]}_{codes[1]}"
    if sample:
        return {f"{name}_all": copies}
    return {f"{name}_{copy}": {copy: points} for copy, points in copies.items()}


def judge_enable(found, copies):
    """{copy: figures} of each copy in one enable record, timed from its own pd release."""
    time, results = found["time"], {}
    for copy in copies:
        released = first_crossing(time, found[f"v(pd{copy})"], found["v(vdd_rx)"] / 2, -1)
        results[copy] = enable.figures(time, found[f"v(din{copy})"], found[f"v(dout{copy})"], found["v(vdd)"] / 2,
                                       found["v(vdd_rx)"] / 2, released, BIT)
    return results


def enable_phases(codes, folder, header, netlist, corner, label=""):
    """Worst first edge and early high of the four Din phases of the enable bench at one pair of codes."""
    sample = decks.is_sample(header)
    link_text = decks.LINK.read_text()
    stop = RELEASE + AFTER
    grid = ([(RELEASE - 1 * NS, stop)], GRID_SPACING)
    results, failures = {}, []
    for name, copies in enable_decks(codes, sample).items():
        print(f"enable: codes {codes[0]} {codes[1]}{label}: {name}, {len(copies)} link(s)", file=sys.stderr)
        deck, saved = phase.compose(f"* Enable at {corner}, codes {codes[0]} {codes[1]}{label}, {name}", header,
                                    netlist, copies, stop, link_text, codes, release=RELEASE,
                                    step=POWERED_DOWN_STEP, grid=grid, data=f"{name}.dat")
        try:
            found = waves.read(decks.batch(folder, name, deck, f"{name}.dat"), saved)
            results.update(judge_enable(found, copies))
        except MeasureError as problem:
            failures.append(f"{name}: {problem}")
            print(f"enable: {failures[-1]}", file=sys.stderr)

    # Fail on any phase without figures, after every phase has run
    if failures:
        raise MeasureError("; ".join(failures))
    for copy, figures in sorted(results.items()):
        print(f"enable: phase {copy}: first edge {figures['first_edge'] / NS:.2f} ns, "
              f"early high {figures['early_high'] / NS:.2f} ns", file=sys.stderr)
    return worst_phase(results, len(STARTS))


def worst_phase(results, expected):
    """Latest first edge and longest early high (ns) of {copy: figures}, which must hold every phase."""
    if len(results) != expected:
        raise MeasureError(f"{len(results)} of {expected} Din phases were judged")
    return {"first_edge_ns": max(figures["first_edge"] for figures in results.values()) / NS,
            "early_high_ns": max(figures["early_high"] for figures in results.values()) / NS}


def capture(printing):
    """The 'name = value' lines that printing writes to stdout, as {name: float}."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        printing()
    found = {}
    for line in buffer.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise MeasureError(f"unparsed figure line {line!r}")
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"figure {name.strip()} is not a number: {value!r}") from None
    if not found:
        raise MeasureError("the bench printed no figure")
    return found


def worst(results):
    """Largest value of every figure over the runs, from [(codes, {name: value})]."""
    if not results:
        raise MeasureError("no codes were run")
    names = set(results[0][1])
    for _, figures in results:
        if set(figures) != names:
            raise MeasureError("the runs printed different figures")
    return {name: max(figures[name] for _, figures in results) for name in sorted(names)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.coded")
    parser.add_argument("bench", choices=sorted(BENCHES) + ["enable"])
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--codes", nargs="+", help="rising and falling codes as R,F")
    group.add_argument("--trimmed", action="store_true",
                       help="the codes that the search from the pins finds for this sample at 27 C, tt, 1.8 V")
    parser.add_argument("--at", nargs="+", metavar="CORNER",
                        help="run the bench at these corners of the project, with the sample's mismatch, in place "
                             "of the run's own corner; the search then runs once for all of them")
    args = parser.parse_args(argv)
    try:
        folder = Path(decks.setting("SIGNOFF_DIR"))
        header, netlist = decks.setting("SIGNOFF_HEADER"), decks.setting("SIGNOFF_NETLIST")
        corner = decks.setting("SIGNOFF_CORNER")
        if args.trimmed:
            found = trim.find_codes(folder, header, netlist)
            chosen = [(found["rise"], found["fall"])]
        else:
            chosen = [decks.parse_codes(text) for text in args.codes]
        places = trim.corner_headers(folder, header, args.at) if args.at else {corner: header}
        results, failures = [], []
        for (place, place_header), codes in itertools.product(places.items(), chosen):
            label = f" at {place}" if args.at else ""
            try:
                results.append((codes, run(args.bench, codes, folder, place_header, netlist, place, label)))
            except MeasureError as problem:
                failures.append(f"codes {codes[0]} {codes[1]}{label}: {problem}")
                print(f"{args.bench}: {failures[-1]}", file=sys.stderr)
                continue
            print(f"{args.bench}: codes {codes[0]} {codes[1]}{label}: " +
                  ", ".join(f"{name} {value:g}" for name, value in results[-1][1].items()), file=sys.stderr)

        # Fail on any code that gave no figures, after every code has run
        if failures:
            raise MeasureError("; ".join(failures))
        figures = worst(results)
    except MeasureError as problem:
        print(f"Error: {problem}", file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
