import numpy as np
import pytest

from measure import MeasureError, hold, probes

NS = 1e-9
MV = 1e-3
UA = 1e-6

SCHEMATIC = """
.subckt frontend in_p in_n out_p out_n rst pd vdd_rx vss_rx
xlatch in_p in_n out_p out_n hold_rise hold_fall rst vdd_rx vss_rx preamp
xtrim_rise hold_rise vdd_rx vss_rx trimdac
xtrim_fall hold_fall vdd_rx vss_rx trimdac
.ends frontend
.subckt preamp in_p in_n out_p out_n hold_rise hold_fall rst vdd_rx vss_rx
xhold_low out_p out_n hold_rise vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_rise load out_p hold_rise vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xhold_high out_n out_p hold_fall vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_fall load out_n hold_fall vss_rx sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xreset out_p rst vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends preamp
.subckt trimdac hold vdd_rx vss_rx
xsink hold diff vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrt gate_p gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62
.ends trimdac
"""

EXTRACTED = """
.subckt frontend in_p in_n out_p out_n rst pd vdd_rx vss_rx
X14 hold_fall xtrim_fall_diff vss_rx vss_rx sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
X32 hold_fall out_p out_n vss_rx sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X62 hold_rise out_p xlatch_load vss_rx sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X171 out_p out_n hold_rise vss_rx sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X222 xlatch_load out_n hold_fall vss_rx sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.5
X300 xtrim_rise_gate_p xtrim_rise_gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62
X301 xtrim_fall_gate_p xtrim_fall_gate_n vss_rx sky130_fd_pr__res_high_po w=0.69 l=62
.ends frontend
"""


# Probes by netlist
def test_schematic_probes_follow_the_hierarchy(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(SCHEMATIC)
    found = probes.holding_path(path, "xlink2")
    assert found["rise"]["gate_p"] == "v(xlink2.xfe.xtrim_rise.gate_p)"
    assert found["fall"]["gate_n"] == "v(xlink2.xfe.xtrim_fall.gate_n)"
    assert found["rise"]["hold"] == ["@m.xlink2.xfe.xlatch.xhold_low.msky130_fd_pr__nfet_01v8_lvt[id]",
                                     "@m.xlink2.xfe.xlatch.xdump_rise.msky130_fd_pr__nfet_01v8_lvt[id]"]
    assert len(found["fall"]["hold"]) == 2


def test_extracted_probes_take_the_flat_names_and_either_channel_end(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    found = probes.holding_path(path)
    assert found["rise"]["gate_p"] == "v(xlink.xfe.xtrim_rise_gate_p)"
    assert found["rise"]["hold"] == ["@m.xlink.xfe.x62.msky130_fd_pr__nfet_01v8_lvt[id]",
                                     "@m.xlink.xfe.x171.msky130_fd_pr__nfet_01v8_lvt[id]"]
    assert found["fall"]["hold"] == ["@m.xlink.xfe.x32.msky130_fd_pr__nfet_01v8_lvt[id]",
                                     "@m.xlink.xfe.x222.msky130_fd_pr__nfet_01v8_lvt[id]"]


@pytest.mark.parametrize("old, new", [("xtrim_rise_gate_p", "xtrim_rise_top"), ("out_p out_n hold_rise", "out_p vss_rx hold_rise"),
                                      (".subckt frontend", ".subckt front_end")])
def test_missing_node_or_device_fails(tmp_path, old, new):
    path = tmp_path / "cells.spice"
    text = EXTRACTED.replace(old, new)
    if "hold_rise" in old:
        text = text.replace("hold_rise out_p xlatch_load", "hold_rise vss_rx xlatch_load")
    path.write_text(text)
    with pytest.raises(MeasureError):
        probes.holding_path(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(MeasureError):
        probes.holding_path(tmp_path / "none.spice")


# Settling in threshold terms
def decay(time, start, final, release=100 * NS, constant=20 * NS):
    return final + (start - final) * np.exp(-np.clip(time - release, 0, None) / constant)


def test_settling_of_a_known_decay():
    time = np.arange(0, 600 * NS, 0.5 * NS)
    current = decay(time, 10 * UA, 8 * UA)
    gain = 0.2 * UA / MV
    shift, late = hold.settling(time, current, gain, 100 * NS)
    assert shift == pytest.approx(10 * MV, rel=1e-3)
    assert late == pytest.approx(20 * NS * np.log(10), abs=1 * NS)


def test_current_that_settles_to_zero_is_judged_in_absolute_terms():
    time = np.arange(0, 600 * NS, 0.5 * NS)
    current = decay(time, 1 * UA, 0.0)
    shift, late = hold.settling(time, current, 0.2 * UA / MV, 100 * NS)
    assert shift == pytest.approx(5 * MV, rel=1e-3)
    assert late == pytest.approx(20 * NS * np.log(5), abs=1 * NS)
    shift, late = hold.settling(time, np.zeros_like(time), 0.2 * UA / MV, 100 * NS)
    assert (shift, late) == (0.0, 0.0)


def test_settled_before_release_gives_zero_and_keeps_the_sign():
    time = np.arange(0, 600 * NS, 0.5 * NS)
    current = decay(time, 7.9 * UA, 8 * UA, release=20 * NS)
    shift, late = hold.settling(time, current, 0.2 * UA / MV, 300 * NS)
    assert late == 0.0 and -1 * MV < shift <= 0


def test_settling_that_never_ends_or_a_bad_gain_fails():
    time = np.arange(0, 600 * NS, 0.5 * NS)
    with pytest.raises(MeasureError):
        hold.settling(time, decay(time, 10 * UA, 8 * UA, constant=300 * NS), 0.2 * UA / MV, 100 * NS)
    with pytest.raises(MeasureError):
        hold.settling(time, decay(time, 10 * UA, 8 * UA), 0.0, 100 * NS)
    with pytest.raises(MeasureError):
        hold.settling(time, decay(time, 10 * UA, 8 * UA), 0.2 * UA / MV, 590 * NS)


def test_gain_between_the_two_codes_in_both_orders():
    finals = {"rise": (38.8 * MV, 7.69 * UA), "fall": (42.6 * MV, 8.37 * UA)}
    assert hold.gain(finals) == pytest.approx(0.68 / 3.8 * UA / MV, rel=1e-3)
    swapped = {"rise": finals["fall"], "fall": finals["rise"]}
    assert hold.gain(swapped) == pytest.approx(hold.gain(finals))
    with pytest.raises(MeasureError):
        hold.gain({"rise": (38.8 * MV, 8.37 * UA), "fall": (42.6 * MV, 7.69 * UA)})
    with pytest.raises(MeasureError):
        hold.gain({"rise": (38.8 * MV, 7.69 * UA), "fall": (38.9 * MV, 8.37 * UA)})
