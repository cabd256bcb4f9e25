"""Enable with Din rising just before the release of rst."""

import argparse
import sys
from pathlib import Path

from . import MeasureError, decks, enable, measured, prbs, waves
from .edges import first_crossing

NS = 1e-9

RELEASE = 20 * NS
PROBE = 5 * NS
BIT = 20 * NS
PHASES = [0.5, 1, 2, 4, 8, 12]
SETTLE_LIMIT = 400 * NS
RELEASED = 0.3
AFTER_RST = 150 * NS
STEP = 0.25 * NS
EDGE = 0.1 * NS

LINK = decks.LINK
DATA = "phase.dat"


def pin_levels(codes=(decks.NOMINAL, decks.NOMINAL)):
    """{pin: 'low' or 'high'} of the rising and falling codes, most significant bit first."""
    found = {}
    for edge, code in zip("rf", codes):
        for bit, level in zip(range(decks.BITS - 1, -1, -1), decks.levels(code)):
            found[f"{edge}{bit}"] = "high" if level else "low"
    return found


def fixture(copies, stop, codes=(decks.NOMINAL, decks.NOMINAL), until_release=False, release=RELEASE, step=STEP,
            grid=None, data=DATA):
    """Supplies, pd, trim pins and one link, Din buffer and Dout load for each {copy: Din PWL points}.

    Each copy has its own pd resistor, so that its rst falls when it falls in the run with one copy. With
    until_release the run stops once rst of the first copy has fallen. A grid (windows, spacing) puts a PWL
    breakpoint every spacing within each window, and step is then the maximum step outside them."""
    pins = pin_levels(codes)
    lines = ["vvdd vdd 0 {vdd}", "vvss_rx vss_rx 0 0", "vvdd_rx vdd_rx vss_rx {vdd_rx}", "vbuffer vbuf 0 {vdd}",
             "vlow low vss_rx 0", "vhigh high vss_rx {vdd_rx}",
             f"venable enable vss_rx pwl(0 {{vdd_rx}} {release:.6g} {{vdd_rx}} {release + EDGE:.6g} 0)"]
    lines += [f"r{pin} {pin} {level} 1k" for pin, level in pins.items()]
    saved = ["v(vdd)", "v(vdd_rx)"]
    for copy, points in copies.items():
        pattern = " ".join(f"{time:.6g} {value}" for time, value in points)
        lines += [f"rpd{copy} pd{copy} enable 1k",
                  f"vpattern{copy} pattern{copy} 0 pwl({pattern})",
                  f"xbuf{copy} pattern{copy} 0 0 vbuf vbuf din{copy} sky130_fd_sc_hd__buf_2",
                  f"xlink{copy} din{copy} dout{copy} pd{copy} " + " ".join(pins) +
                  f" vcm{copy} vcm{copy} vcm{copy} vdd 0 vdd_rx vss_rx link",
                  f"cload{copy} dout{copy} vss_rx 100f"]
        saved += [f"v(pd{copy})", f"v(din{copy})", f"v(dout{copy})", f"v(xlink{copy}.rst)"]
    if grid:
        windows, spacing = grid
        lines += prbs.source("vgrid", "grid", prbs.breakpoints(windows, spacing)).splitlines()
        lines.append("rgrid grid 0 1meg")
    lines += [f".tran 20p {stop:.6g} 0 {step:.6g}", ".save " + " ".join(saved), ".control", "set wr_singlescale",
              "set wr_vecnames"]

    # Stop once rst is well below half of the lowest supply
    if until_release:
        lines.append(f"stop when v(xlink{min(copies)}.rst) < {RELEASED:g}")
    lines += ["run", f"wrdata {data} " + " ".join(saved), ".endc"]
    return lines, saved


def compose(title, header, netlist, copies, stop, link_text, codes=(decks.NOMINAL, decks.NOMINAL),
            until_release=False, **options):
    """A deck of the link on signoff's models and cells, around the fixture."""
    lines = decks.deck_head(title, header, netlist, link_text)
    body, saved = fixture(copies, stop, codes, until_release, **options)
    return "\n".join(lines + body + [".end", ""]), saved


def pattern(edge, stop, bit=BIT):
    """Din PWL points: low until edge, then 1010 with one bit a half period."""
    points, level, when = [(0, "0")], 0, edge
    while when < stop:
        before, after = ("0", "{vdd}") if level == 0 else ("{vdd}", "0")
        points += [(when, before), (when + EDGE, after)]
        level, when = 1 - level, when + bit
    return points


def run(folder, name, deck):
    """Run ngspice on a deck in folder and fail on any reported error."""
    return decks.batch(folder, name, deck, DATA)


def rst_release(found, copy):
    """Time at which rst of one copy falls through half the receive supply after pd is released."""
    return first_crossing(found["time"], found[f"v(xlink{copy}.rst)"], found["v(vdd_rx)"] / 2, -1, since=RELEASE)


def judge(found, phases, released, copies=None):
    """first_edge and early_high (seconds) of each copy, with the phase at which its Din rose."""
    time, results = found["time"], []
    for copy in copies or range(1, len(phases) + 1):
        din, dout = found[f"v(din{copy})"], found[f"v(dout{copy})"]
        rise = first_crossing(time, din, found["v(vdd)"] / 2, 1, since=released)
        rst = rst_release(found, copy)
        figures = enable.figures(time, din, dout, found["v(vdd)"] / 2, found["v(vdd_rx)"] / 2, released, BIT)
        results.append({"phase": rst - rise, **figures})
    return results


def worst(results):
    """The latest first edge and the longest early high over all phases."""
    if not results:
        raise MeasureError("no phase was run")
    return max(result["first_edge"] for result in results), max(result["early_high"] for result in results)


def phase_decks(copies, codes, sample):
    """{deck name: copies} with one link a deck, or every link in one deck for a sample.

    A sample keeps one deck so that each of its links takes its own mismatch draw."""
    name = f"phases_{codes[0]}_{codes[1]}"
    if sample:
        return {f"{name}_all": copies}
    return {f"{name}_{copy}": {copy: points} for copy, points in copies.items()}


def measure(codes=(decks.NOMINAL, decks.NOMINAL)):
    folder = Path(decks.setting("SIGNOFF_DIR"))
    header, netlist = decks.setting("SIGNOFF_HEADER"), decks.setting("SIGNOFF_NETLIST")
    corner = decks.setting("SIGNOFF_CORNER")
    link_text = LINK.read_text()
    label = f"{corner}, codes {codes[0]} {codes[1]}"

    # Find the release of rst, and the Din buffer's delay from a pulse sent during power-down
    probe = [(0, "0"), (PROBE, "0"), (PROBE + EDGE, "{vdd}"), (2 * PROBE, "{vdd}"), (2 * PROBE + EDGE, "0")]
    deck, saved = compose(f"* Release of rst at {label}", header, netlist, {1: probe}, RELEASE + SETTLE_LIMIT,
                          link_text, codes, until_release=True)
    found = waves.read(run(folder, f"release_{codes[0]}_{codes[1]}", deck), saved)
    rst = rst_release(found, 1)
    buffer = first_crossing(found["time"], found["v(din1)"], found["v(vdd)"] / 2, 1) - PROBE - EDGE / 2
    print(f"enable_phase: codes {codes[0]} {codes[1]}: rst released {(rst - RELEASE) / NS:.2f} ns after pd, "
          f"Din buffer {buffer / NS:.3f} ns", file=sys.stderr)

    # Raise Din at each phase before that release, then send 1010
    stop = rst + AFTER_RST
    copies = {copy: pattern(rst - phase * NS - EDGE / 2 - buffer, stop) for copy, phase in enumerate(PHASES, 1)}
    results = []
    for name, kept in phase_decks(copies, codes, decks.is_sample(header)).items():
        deck, saved = compose(f"* Din phases before the release of rst at {label}, {name}", header, netlist, kept,
                              stop, link_text, codes)
        found = waves.read(run(folder, name, deck), saved)
        released = first_crossing(found["time"], found[f"v(pd{min(kept)})"], found["v(vdd_rx)"] / 2, -1)
        results += judge(found, [PHASES[copy - 1] for copy in kept], released, copies=list(kept))
    for result in results:
        if result["phase"] <= 0:
            raise MeasureError(f"Din rose {-result['phase'] / NS:.2f} ns after the release of rst")
        print(f"enable_phase: codes {codes[0]} {codes[1]}: Din {result['phase'] / NS:5.2f} ns before rst: first edge "
              f"{result['first_edge'] / NS:.2f} ns, early high {result['early_high'] / NS:.2f} ns", file=sys.stderr)
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.phase")
    parser.add_argument("--codes", nargs="+", default=[f"{decks.NOMINAL},{decks.NOMINAL}"],
                        help="rising and falling codes as R,F")
    args = parser.parse_args(argv)
    results = measured(lambda: [result for text in args.codes for result in measure(decks.parse_codes(text))])
    first_edge, early_high = worst(results)
    print(f"first_edge_ns = {first_edge / NS:.3f}")
    print(f"early_high_ns = {early_high / NS:.3f}")


if __name__ == "__main__":
    main()
