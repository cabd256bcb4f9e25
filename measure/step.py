"""Threshold step of one trim code."""

import sys
from pathlib import Path

from . import MeasureError, measured, trim
from .decks import setting

MV = 1e-3

# Codes far apart on both buses at once
CODES = (2, 26)


def step(readings, codes=CODES):
    """{edge: threshold change a code} from readings {(edge, code): threshold}, positive where each threshold moves
    away from zero as its code grows."""
    low, high = sorted(codes)
    if low == high:
        raise MeasureError("the step needs two different codes")
    found = {}
    for edge, sense in trim.EDGES.items():
        missing = [str(code) for code in (low, high) if (edge, code) not in readings]
        if missing:
            raise MeasureError(f"no {edge} threshold at code " + ", ".join(missing))
        found[edge] = sense * (readings[(edge, high)] - readings[(edge, low)]) / (high - low)
    return found


def measure():
    """Both thresholds at each code, read by short ramps at the preamp inputs about code x LSB, and the steps."""
    folder = Path(setting("SIGNOFF_DIR"))
    corner = setting("SIGNOFF_CORNER")
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    try:
        vdd_rx = float(setting("SIGNOFF_VDD_RX"))
    except ValueError:
        raise MeasureError("SIGNOFF_VDD_RX is not a number") from None

    # Read both thresholds at each code in one simulator
    (folder / "step.sp").write_text(trim.compose(trim.FIXTURE.read_text(), trim.LINK.read_text(), header, netlist,
                                                 f"* Threshold step at {corner}"))
    print(f"step: ramps at codes {', '.join(str(code) for code in CODES)} at {corner}", file=sys.stderr)
    bench = trim.Bench(trim.Simulator("step.sp", folder, "step.log"), vdd_rx)
    readings = {}
    try:
        for code in CODES:
            found = bench.both({edge: code for edge in trim.EDGES}, target=code * trim.LSB)
            readings.update({(edge, code): value for edge, value in found.items()})
    finally:
        bench.simulator.close()
    return readings, step(readings)


def main():
    readings, steps = measured(measure)
    for (edge, code), value in sorted(readings.items()):
        print(f"{edge}_{code}_mv = {value / MV:.3f}")
    for edge, value in steps.items():
        print(f"{edge}_step_mv = {value / MV:.4f}")


if __name__ == "__main__":
    main()
