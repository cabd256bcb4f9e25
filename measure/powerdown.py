"""Power-down bench, one link a deck."""

import sys
from pathlib import Path

from . import MeasureError, decks, measured, prbs, supply, waves
from .__main__ import stress, stress_names
from .edges import first_crossing

NS = 1e-9
UA = 1e-6

RELEASE = 20 * NS
ASSERTED = 500 * NS
DATA = 300 * NS
BIT = 20 * NS
EDGE = 0.1 * NS
STOP = 2600 * NS

# Average from 1 us to 2 us after pd, with Din high and with Din low
AVERAGE_FROM, AVERAGE_TO = 1000 * NS, 2000 * NS
MEASURED = ("high", "low")
COPIES = ("high", "low", "toggling")

# Step at most 1 ns from the release to 100 ns after pd, through a 2.5 ns grid, and at 20 ns in power-down
GRID = ([(RELEASE - 2 * NS, ASSERTED + 100 * NS)], 2.5 * NS)
POWERED_DOWN_STEP = 20 * NS


def pattern(copy):
    """Din PWL points: 1010 from 300 ns for six bits, then held high or low, or 1010 to the end."""
    last = {"high": 7, "low": 6, "toggling": None}[copy]
    points, level, index = [(0.0, "0")], 0, 0
    while DATA + index * BIT < STOP and (last is None or index < last):
        when = DATA + index * BIT
        before, after = ("0", "{vdd}") if level == 0 else ("{vdd}", "0")
        points += [(when, before), (when + EDGE, after)]
        level, index = 1 - level, index + 1
    return points


def fixture(copies):
    """Lines and saved vectors of a deck with one link, Din buffer, Dout load and own supplies for each copy."""
    lines = ["vvss_rx vss_rx 0 0", "vbuffer vbuf 0 {vdd}", "vlow low vss_rx 0", "vhigh high vss_rx {vdd_rx}",
             f"venable enable vss_rx pwl(0 {{vdd_rx}} {RELEASE:.6g} {{vdd_rx}} {RELEASE + EDGE:.6g} 0 "
             f"{ASSERTED:.6g} 0 {ASSERTED + EDGE:.6g} {{vdd_rx}})"]
    lines += [f"r{pin} {pin} {level} 1k" for pin, level in pin_levels().items()]
    saved = []
    for copy in copies:
        lines += [f"vvdd_{copy} vdd_{copy} 0 {{vdd}}", f"vvdd_rx_{copy} vdd_rx_{copy} vss_rx {{vdd_rx}}",
                  f"rpd_{copy} pd_{copy} enable 1k"]
        lines += prbs.source(f"vpattern_{copy}", f"pattern_{copy}", pattern(copy)).splitlines()
        lines += [f"xbuf_{copy} pattern_{copy} 0 0 vbuf vbuf din_{copy} sky130_fd_sc_hd__buf_2",
                  f"x{copy} din_{copy} dout_{copy} pd_{copy} " + " ".join(pin_levels()) +
                  f" vcm_{copy} vcm_{copy} vcm_{copy} vdd_{copy} 0 vdd_rx_{copy} vss_rx link",
                  f"cload_{copy} dout_{copy} vss_rx 100f"]
        saved += [f"v(pd_{copy})", f"v(vdd_rx_{copy})", f"i(vvdd_{copy})", f"i(vvdd_rx_{copy})"]
        saved += stress_names(f"x{copy}")
    windows, spacing = GRID
    lines += prbs.source("vgrid", "grid", prbs.breakpoints(windows, spacing)).splitlines()
    lines += ["rgrid grid 0 1meg", f".tran 20p {STOP:.6g} 0 {POWERED_DOWN_STEP:.6g}", ".save " + " ".join(saved),
              ".control", "set wr_singlescale", "set wr_vecnames", "run",
              "wrdata powerdown.dat " + " ".join(saved), ".endc"]
    return lines, saved


def pin_levels():
    """{pin: level} of the nominal trim codes."""
    found = {}
    for edge in "rf":
        for bit, level in zip(range(decks.BITS - 1, -1, -1), decks.levels(decks.NOMINAL)):
            found[f"{edge}{bit}"] = "high" if level else "low"
    return found


def deck_copies(sample):
    """{deck name: copies}, one link a deck, or all three in one deck for a sample so that each takes its own draw."""
    if sample:
        return {"powerdown_all": COPIES}
    return {f"powerdown_{copy}": (copy,) for copy in COPIES}


def judge(found, copies):
    """{copy: (current or None, stress)} of each copy in one record, the current averaged after pd."""
    time, results = found["time"], {}
    for copy in copies:
        asserted = first_crossing(time, found[f"v(pd_{copy})"], found[f"v(vdd_rx_{copy})"] / 2, 1, since=RELEASE)
        current = None
        if copy in MEASURED:
            total = -(found[f"i(vvdd_{copy})"] + found[f"i(vvdd_rx_{copy})"])
            current = supply.average(time, total, asserted + AVERAGE_FROM, asserted + AVERAGE_TO)
        results[copy] = (current, stress(found, f"x{copy}"))
    return results


def worst(results):
    """Worse current of Din high and low, and the largest stress of every copy."""
    missing = [copy for copy in COPIES if copy not in results]
    if missing:
        raise MeasureError(f"no record of Din {', '.join(missing)}")
    return max(results[copy][0] for copy in MEASURED), max(value for _, value in results.values())


def measure():
    folder = Path(decks.setting("SIGNOFF_DIR"))
    header, netlist = decks.setting("SIGNOFF_HEADER"), decks.setting("SIGNOFF_NETLIST")
    corner = decks.setting("SIGNOFF_CORNER")
    link_text = decks.LINK.read_text()
    results = {}
    for name, copies in deck_copies(decks.is_sample(header)).items():
        print(f"powerdown: {name}, Din {', '.join(copies)}", file=sys.stderr)
        body, saved = fixture(copies)
        deck = "\n".join(decks.deck_head(f"* Power-down at {corner}, {name}", header, netlist, link_text) + body +
                         [".end", ""])
        written = decks.batch(folder, name, deck, "powerdown.dat")
        written = written.rename(Path(folder) / f"{name}.dat")
        results.update(judge(waves.read(written, saved), copies))
    for copy, (current, value) in results.items():
        amount = f"{current / UA:.4f} uA, " if current is not None else ""
        print(f"powerdown: Din {copy}: {amount}stress {value:.4f} V", file=sys.stderr)
    return worst(results)


def main():
    current, value = measured(measure)
    print(f"current_ua = {current / UA:.4f}")
    print(f"stress_v = {value:.4f}")


if __name__ == "__main__":
    main()
