"""Tests of the start-up and loop-gain measurements."""

import numpy as np
import pytest

from measure import MeasureError, loop, startup
from records import write

NS = 1e-9
US = 1e-6


def rise(time, start, tau, final):
    """An exponential approach to final from zero, starting at start."""
    return np.where(time < start, 0.0, final * (1 - np.exp(-np.clip(time - start, 0, None) / tau)))


def startup_record(time, ramp_settle_tau=20 * NS, release_tau=10 * NS):
    """A record with a 10 us supply ramp, pd released at 1 us and the lone post-amplifier at 4 us."""
    supply = np.clip(time / (10 * US), 0, 1) * 1.8
    pd = np.where(time < 1 * US, 1.8, 0.0)
    pd_post = np.where(time < 4 * US, 1.8, 0.0)
    return {
        "time": time,
        "v(vdd_ramp)": supply,
        "v(pd)": pd,
        "v(pd_post)": pd_post,
        "i(v.xramp.vsense)": rise(time, 10 * US, ramp_settle_tau, 10e-6),
        "i(v.xrelease.vsense)": rise(time, 1 * US, release_tau, 10e-6),
        "v(xpost.selfbias)": np.where(time < 4 * US, 1.8, 1.0 + 0.8 * np.exp(-np.clip(time - 4 * US, 0, None) / (2 * NS))),
        "v(xrelease.vcm)": rise(time, 1 * US, 15 * NS, 0.95),
        "v(xrelease.rst)": np.where(time < 1.06 * US, 1.8, 0.0),
        "v(xrelease.ready)": np.where(time < 1.075 * US, 0.0, 1.8),
    }


def printed(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def test_supply_settles_at_the_end_of_the_ramp():
    time = np.linspace(0, 12 * US, 12001)
    supply = np.clip(time / (10 * US), 0, 1) * 1.8
    # 0.01% below 1.8 V is reached 1 ns before the ramp ends
    assert startup.supply_settled(time, supply) == pytest.approx(10 * US - 1 * NS, abs=0.1 * NS)


def test_flat_supply_fails():
    time = np.linspace(0, 1 * US, 101)
    with pytest.raises(MeasureError):
        startup.supply_settled(time, np.full_like(time, 1.8))


def test_release_needs_exactly_one_fall():
    time = np.linspace(0, 100 * NS, 101)
    assert startup.release(time, np.where(time < 30 * NS, 1.8, 0.0), 0.9) == pytest.approx(29.5 * NS)
    with pytest.raises(MeasureError):
        startup.release(time, np.full_like(time, 1.8), 0.9)


def test_bias_takes_the_larger_case_in_both_orders():
    time = np.linspace(0, 11 * US, 110001)
    # 10 ns and 20 ns time constants settle to 5% in 30.0 and 59.9 ns, and the ramp case starts 1 ns early
    for ramp_tau, release_tau in ((20 * NS, 10 * NS), (10 * NS, 20 * NS)):
        found = startup_record(time, ramp_tau, release_tau)
        figures = startup.bias_figures(time, found["v(vdd_ramp)"], found["i(v.xramp.vsense)"],
                                       found["v(pd)"], found["i(v.xrelease.vsense)"])
        assert figures["ramp"] == pytest.approx(ramp_tau * np.log(20) + 1 * NS, abs=0.2 * NS)
        assert figures["release"] == pytest.approx(release_tau * np.log(20), abs=0.2 * NS)
        assert figures["bias"] == pytest.approx(20 * NS * np.log(20) + (ramp_tau > release_tau) * NS, abs=0.2 * NS)


def test_bias_already_settled_after_the_ramp_counts_zero():
    time = np.linspace(0, 11 * US, 110001)
    found = startup_record(time)
    settled = np.full_like(time, 10e-6)
    figures = startup.bias_figures(time, found["v(vdd_ramp)"], settled, found["v(pd)"], found["i(v.xrelease.vsense)"])
    assert figures["ramp"] == 0.0
    assert figures["bias"] == pytest.approx(10 * NS * np.log(20), abs=0.5 * NS)


def test_startup_run_prints_both_figures(tmp_path, capsys):
    time = np.linspace(0, 11 * US, 110001)
    write(tmp_path / "startup.dat", startup_record(time))
    startup.run(tmp_path)
    text = capsys.readouterr().out
    assert printed(text, "bias_ns") == pytest.approx(20 * np.log(20) + 1, abs=0.2)
    # selfbias falls from 1.8 V to 1.0 V with 2 ns: within 50 mV after 2 ln(16) ns
    assert printed(text, "postamp_ns") == pytest.approx(2 * np.log(16), abs=0.2)
    assert printed(text, "ready_gap_ns") == pytest.approx(15.0, abs=0.2)


def test_startup_missing_vector_fails(tmp_path):
    time = np.linspace(0, 11 * US, 1101)
    found = startup_record(time)
    del found["v(xpost.selfbias)"]
    write(tmp_path / "startup.dat", found)
    with pytest.raises(MeasureError):
        startup.run(tmp_path)


def test_startup_garbled_record_fails(tmp_path):
    (tmp_path / "startup.dat").write_text("time v(vdd_ramp)\n0 0\n1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        startup.run(tmp_path)


CELL = """* cells
.subckt bias pd itail vdd_rx vss_rx
xpcore1 vn vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=1
xpcore2 vp vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=1
xncore1 vn vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1
xncore21 vp vn nr vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1
xncore22 vp vn nr vss_rx
+ sky130_fd_pr__nfet_01v8 w=8 l=1
xrcore nr vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=62
xptail itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=1
.ends bias
"""


def test_broken_cell_moves_only_the_k_gates():
    text, count = loop.broken(CELL)
    lines = text.split("\n")
    assert count == 2
    assert lines[0] == ".subckt bias_loop pd itail vdd_rx vss_rx inject"
    assert "xncore21 vp loopin nr vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1" in lines
    assert "xncore22 vp loopin nr vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1" in lines
    # The load copies keep vn on their gates and sit on their own branch
    assert "xncore21_load loadvp vn loadnr vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1" in lines
    assert "xpcore2_load loadvp loadvp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=1" in lines
    assert "xrcore_load loadnr vss_rx vss_rx sky130_fd_pr__res_high_po w=0.69 l=62" in lines
    assert "xncore1 vn vn vss_rx vss_rx sky130_fd_pr__nfet_01v8 w=8 l=1" in lines
    assert "xptail itail vp vdd_rx vdd_rx sky130_fd_pr__pfet_01v8 w=2 l=1" in lines


def test_broken_cell_without_the_loop_fails():
    with pytest.raises(MeasureError):
        loop.broken(CELL.replace(" vp vn nr", " vp vb nr"))
    with pytest.raises(MeasureError):
        loop.broken(CELL.replace(".subckt bias ", ".subckt other "))


def test_margin_of_a_known_gain():
    # A gain of 0.32 leaves 9.9 dB, and a gain above one a negative margin
    assert loop.margin(0.32) == pytest.approx(9.897, abs=0.01)
    assert loop.margin(2.0) == pytest.approx(-6.021, abs=0.01)
    with pytest.raises(MeasureError):
        loop.margin(float("nan"))


def test_printed_value_is_read_and_a_missing_one_fails():
    log = "loop_peak = 3.1e-01\nloop_dc = 3.0e-01\n"
    assert loop.value(log, "loop_peak") == pytest.approx(0.31)
    with pytest.raises(MeasureError):
        loop.value(log, "tail_current")
    with pytest.raises(MeasureError):
        loop.value("loop_peak = garbage\n", "loop_peak")
