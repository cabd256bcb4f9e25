"""Settling of the holding path at the release of rst."""

import sys
from pathlib import Path

import numpy as np

from . import MeasureError, decks, measured, probes, waves
from .edges import first_crossing

NS = 1e-9
MV = 1e-3
UA = 1e-6

RELEASE = 100 * NS
STOP = 1000 * NS
FINAL = 20 * NS
DRIFT = 100 * NS
DRIFT_LIMIT = 0.25
STEP = 1 * NS
EDGE = 0.1 * NS
SETTLED = 1 * MV
DATA = "hold.dat"

# Codes of each link, rising and falling
# The two DACs of a link sit one code apart, so that each link gives its own current per volt of V_T.
CASES = [(0, 1), (2, 3), (10, 11), (31, 30)]


def final(time, value, span=FINAL):
    """Mean of value over the last span of the record."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time[-1] - time[0] <= span:
        raise MeasureError("the record is too short to give a final value")
    return float(np.mean(value[time >= time[-1] - span]))


def gain(finals):
    """Holding current per volt of V_T between the two DACs of one link, from {edge: (V_T, current)}."""
    (v_rise, i_rise), (v_fall, i_fall) = finals["rise"], finals["fall"]
    if abs(v_fall - v_rise) < 0.5 * MV:
        raise MeasureError(f"the two DACs' V_T differ by only {abs(v_fall - v_rise) / MV:.2f} mV")
    slope = (i_fall - i_rise) / (v_fall - v_rise)
    if slope <= 0:
        raise MeasureError(f"the holding current does not grow with V_T ({slope / (UA / MV):.4f} uA/mV)")
    return slope


def settling(time, current, gain, since, tolerance=SETTLED):
    """Threshold shift at since and seconds after since until the threshold stays within tolerance of its final value.

    The shift is the holding current's distance from its final value over the current per volt of threshold, so a
    holding current that settles to zero is judged in the same absolute terms as any other."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not time[0] <= since < time[-1] - FINAL:
        raise MeasureError("the release of rst lies outside the settled record")
    if gain <= 0:
        raise MeasureError("the current per volt of threshold must be positive")
    shift = (current - final(time, current)) / gain
    at_release = float(np.interp(since, time, shift))
    outside = np.nonzero((time >= since) & (np.abs(shift) > tolerance))[0]
    if not len(outside):
        return at_release, 0.0
    last = outside[-1]
    drift = abs(float(np.interp(time[-1] - DRIFT, time, shift)) - float(shift[-1]))
    if time[last] >= time[-1] - FINAL or drift > DRIFT_LIMIT * tolerance:
        raise MeasureError("the threshold is still moving at the end of the record")
    return at_release, float(time[last + 1] - since)


def fixture(paths):
    """Supplies, pd, one Din buffer held low and one link with its own trim pins for each case."""
    lines = ["vvdd vdd 0 {vdd}", "vvss_rx vss_rx 0 0", "vvdd_rx vdd_rx vss_rx {vdd_rx}", "vbuffer vbuf 0 {vdd}",
             "vlow low vss_rx 0", "vhigh high vss_rx {vdd_rx}",
             f"venable enable vss_rx pwl(0 {{vdd_rx}} {RELEASE:.6g} {{vdd_rx}} {RELEASE + EDGE:.6g} 0)",
             "rpd pd enable 1k", "vpattern pattern 0 0", "xbuf pattern 0 0 vbuf vbuf din sky130_fd_sc_hd__buf_2"]
    saved = ["v(pd)", "v(vdd_rx)"]
    for copy, (rise, fall) in enumerate(CASES, 1):
        pins = []
        for edge, code in (("r", rise), ("f", fall)):
            for bit, level in zip(range(decks.BITS - 1, -1, -1), decks.levels(code)):
                pins.append(f"{edge}{bit}_{copy}")
                lines.append(f"r{edge}{bit}_{copy} {edge}{bit}_{copy} {'high' if level else 'low'} 1k")
        lines += [f"xlink{copy} din dout{copy} pd " + " ".join(pins) + f" vcm{copy} vcm{copy} vcm{copy}"
                  " vdd 0 vdd_rx vss_rx link", f"cload{copy} dout{copy} vss_rx 100f"]
        saved += [f"v(xlink{copy}.rst)"] + probes.vectors(paths[copy])
    lines += [f".tran 20p {STOP:.6g} 0 {STEP:.6g}", ".save " + " ".join(saved), ".control", "set wr_singlescale",
              "set wr_vecnames", "run", f"wrdata {DATA} " + " ".join(saved), ".endc"]
    return lines, saved


def judge(found, paths):
    """{(copy, edge): (code, V_T, final current, shift, settle time)} of every DAC."""
    time, results = found["time"], {}
    for copy, codes in enumerate(CASES, 1):
        rst = first_crossing(time, found[f"v(xlink{copy}.rst)"], found["v(vdd_rx)"] / 2, -1, since=RELEASE)
        currents, finals = {}, {}
        for edge in probes.THRESHOLDS:
            path = paths[copy][edge]
            vt = found[path["gate_p"]] - found[path["gate_n"]]
            currents[edge] = sum(np.abs(found[vector]) for vector in path["hold"])
            finals[edge] = (final(time, vt), final(time, currents[edge]))
        slope = gain(finals)
        for edge, code in zip(probes.THRESHOLDS, codes):
            shift, late = settling(time, currents[edge], slope, rst)
            results[(copy, edge)] = (code, finals[edge][0], finals[edge][1], shift, late)
            print(f"hold: {edge} code {code:2d}: V_T {finals[edge][0] / MV:7.2f} mV, final "
                  f"{finals[edge][1] / UA:6.3f} uA, {slope / (UA / MV):.3f} uA/mV, shift at rst {shift / MV:+.3f} mV, "
                  f"settled {late / NS:.1f} ns after rst", file=sys.stderr)
    return results


def measure():
    folder = Path(decks.setting("SIGNOFF_DIR"))
    header, netlist = decks.setting("SIGNOFF_HEADER"), decks.setting("SIGNOFF_NETLIST")
    corner = decks.setting("SIGNOFF_CORNER")
    paths = {copy: probes.holding_path(netlist, f"xlink{copy}") for copy in range(1, len(CASES) + 1)}
    body, saved = fixture(paths)
    deck = "\n".join(decks.deck_head(f"* Holding path at the release of rst at {corner}", header, netlist,
                                     decks.LINK.read_text()) + body + [".end", ""])
    print(f"hold: {len(CASES)} links at codes " + ", ".join(f"{rise},{fall}" for rise, fall in CASES),
          file=sys.stderr)
    found = waves.read(decks.batch(folder, "hold", deck, DATA), saved)
    return judge(found, paths)


def main():
    results = measured(measure)
    print(f"shift_mv = {max(abs(result[3]) for result in results.values()) / MV:.4f}")
    print(f"settle_ns = {max(result[4] for result in results.values()) / NS:.3f}")


if __name__ == "__main__":
    main()
