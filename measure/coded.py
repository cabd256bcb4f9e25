"""Plain benches run at other trim codes."""

import argparse
import contextlib
import io
import sys
from pathlib import Path

from . import MeasureError, decks, trim
from .__main__ import data_run, enable_run

NS = 1e-9

# Deck, data file and figures of each bench
BENCHES = {
    "enable": ("enable.sp", "enable.dat", lambda folder, name: enable_run(folder, copies=4, name=name)),
    "enable_short": ("enable_short.sp", "enable_short.dat",
                     lambda folder, name: enable_run(folder, copies=1, name=name)),
    "link": ("link.sp", "link.dat", lambda folder, name: data_run(folder, name, 20 * NS, 127)),
}


def run(bench, codes, folder, header, netlist, corner, label=""):
    """Figures {name: value} of one bench deck at one pair of codes, printed as the plain bench prints them."""
    deck_name, data, figures = BENCHES[bench]
    rise, fall = codes
    text = decks.with_codes((decks.ROOT / "benches" / deck_name).read_text(), rise, fall)
    name = f"{bench}_{rise}_{fall}"
    deck = decks.compose(text, header, netlist, f"* {bench} at {corner}, codes {rise} {fall}{label}")
    print(f"{bench}: codes {rise} {fall}{label}", file=sys.stderr)
    written = decks.batch(folder, name, deck, data)
    written.rename(Path(folder) / f"{name}.dat")
    return capture(lambda: figures(folder, name))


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
    parser.add_argument("bench", choices=sorted(BENCHES))
    group = parser.add_mutually_exclusive_group(required=True)
    group.add_argument("--codes", nargs="+", help="rising and falling codes as R,F")
    group.add_argument("--trimmed", action="store_true",
                       help="the codes that the search from the pins finds for this sample at 27 C, tt, 1.8 V")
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
        results, failures = [], []
        for codes in chosen:
            try:
                results.append((codes, run(args.bench, codes, folder, header, netlist, corner)))
            except MeasureError as problem:
                failures.append(f"codes {codes[0]} {codes[1]}: {problem}")
                print(f"{args.bench}: {failures[-1]}", file=sys.stderr)
                continue
            print(f"{args.bench}: codes {codes[0]} {codes[1]}: " +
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
