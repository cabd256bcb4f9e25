"""Tests of the bench readers on small written records."""

import numpy as np
import pytest

from measure import MeasureError
from measure import __main__ as benches
from measure.edges import first_crossing
from records import write

NS = 1e-9


def pair_record(gate_p, gate_n, drain_p, drain_n, tail):
    """Node voltages of the preamp input pair as a record."""
    return {"v(xlink.in_p)": np.array(gate_p), "v(xlink.in_n)": np.array(gate_n),
            "v(xlink.out_p)": np.array(drain_p), "v(xlink.out_n)": np.array(drain_n),
            "v(xlink.xfe.xlatch_tail)": np.array(tail)}


def test_stress_takes_gate_to_drain_of_the_right_device():
    # in_p faces out_n: 0.2 - 1.9 gives 1.7 V, while in_p to out_p would give only 0.1 V
    found = pair_record([0.2], [0.8], [0.3], [1.9], [0.1])
    assert benches.stress(found) == pytest.approx(1.7)


def test_stress_picks_the_worse_device_in_both_orders():
    first = pair_record([1.0], [-0.5], [1.8], [1.2], [0.2])
    second = pair_record([-0.5], [1.0], [1.2], [1.8], [0.2])
    assert benches.stress(first) == pytest.approx(2.3)
    assert benches.stress(second) == pytest.approx(2.3)


def test_stress_counts_a_negative_gate_to_source():
    found = pair_record([0.5], [0.5], [0.6], [0.6], [2.5])
    assert benches.stress(found) == pytest.approx(2.0)


def test_edge_time_keeps_the_direction():
    time = np.linspace(0, 100 * NS, 1001)
    value = np.where(time < 30 * NS, 1.8, 0.0)
    value = np.where(time > 70 * NS, 1.8, value)
    assert first_crossing(time, value, 0.9, -1) == pytest.approx(30 * NS, abs=0.2 * NS)
    assert first_crossing(time, value, 0.9, 1) == pytest.approx(70 * NS, abs=0.2 * NS)


def test_edge_time_without_the_edge_fails():
    time = np.linspace(0, 100 * NS, 101)
    with pytest.raises(MeasureError):
        first_crossing(time, np.zeros_like(time), 0.9, 1)


def test_supply_average_of_a_known_current(tmp_path, capsys):
    time = np.linspace(0, 1500 * NS, 3001)
    # Sources deliver current out of their positive node, which ngspice reports as negative
    write(tmp_path / "supply.dat", {"time": time, "i(vvdd)": np.full_like(time, -40e-6),
                                    "i(vvdd_rx)": np.where(time > 900 * NS, -300e-6, -100e-6)})
    benches.supply_run(tmp_path)
    printed = capsys.readouterr().out
    # 40 uA throughout, 100 uA then 300 uA on vdd_rx, each for half the 400 to 1400 ns window
    assert float(printed.split("current_ua = ")[1]) == pytest.approx(240.0, abs=0.2)


def test_supply_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.supply_run(tmp_path)


def figures_of(printed):
    return {name: float(value) for name, value in (line.split(" = ") for line in printed.splitlines())}


def ground_low_record(path, dout_from, dout_to, current_ua):
    time = np.linspace(0, 12000 * NS, 6001)
    supply = np.clip(time / (10000 * NS), 0, 1) * 1.8
    dout = np.where((time > dout_from) & (time < dout_to), supply, 0.0)
    current = -current_ua * 1e-6 * np.exp(-(((time - 3000 * NS) / (500 * NS)) ** 2))
    write(path, {"time": time, "v(dout,vss_rx)": dout, "v(vdd_rx,vss_rx)": supply, "v(vdd_rx)": supply - 1,
                 "i(vsubstrate)": current})


def test_ground_low_peak_current_and_time_high(tmp_path, capsys):
    # Dout follows the supply from 6 to 7 us, above 0.9 V only after 5 us of ramp
    ground_low_record(tmp_path / "groundlow.dat", 6000 * NS, 7000 * NS, 35.0)
    benches.groundlow_run(tmp_path)
    found = figures_of(capsys.readouterr().out)
    assert found["well_current_ua"] == pytest.approx(35.0, rel=0.01)
    assert found["dout_high_ns"] == pytest.approx(1000, abs=5)
    assert found["dout_peak_v"] == pytest.approx(1.26, abs=0.01)


def test_ground_low_quiet_dout(tmp_path, capsys):
    ground_low_record(tmp_path / "groundlow.dat", 0, 0, 2.0)
    benches.groundlow_run(tmp_path)
    found = figures_of(capsys.readouterr().out)
    assert found["dout_high_ns"] == 0 and found["well_current_ua"] == pytest.approx(2.0, rel=0.01)


def test_ground_low_missing_or_flat_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        benches.groundlow_run(tmp_path)
    time = np.linspace(0, 1000 * NS, 11)
    flat = np.zeros_like(time)
    write(tmp_path / "groundlow.dat", {"time": time, "v(dout,vss_rx)": flat, "v(vdd_rx,vss_rx)": flat,
                                       "v(vdd_rx)": flat - 1, "i(vsubstrate)": flat})
    with pytest.raises(MeasureError):
        benches.groundlow_run(tmp_path)


def test_short_enable_reads_its_single_copy(tmp_path, capsys):
    time = np.arange(0, 440 * NS, 0.05 * NS)
    pd = np.where(time < 200 * NS, 1.8, 0.0)
    din = np.where((time > 220 * NS) & (((time - 220 * NS) // (20 * NS)) % 2 == 0), 1.8, 0.0)
    # Dout answers from the rising edge at 300 ns, 4 ns late
    late = np.where((time > 304 * NS) & (((time - 304 * NS) // (20 * NS)) % 2 == 0), 1.8, 0.0)
    write(tmp_path / "enable_short.dat", {"time": time, "v(pd)": pd, "v(vdd)": np.full_like(time, 1.8),
                                          "v(vdd_rx)": np.full_like(time, 1.8), "v(din1)": din, "v(dout1)": late})
    benches.enable_run(tmp_path, copies=1, name="enable_short")
    found = figures_of(capsys.readouterr().out)
    assert found["first_edge_ns"] == pytest.approx(104, abs=0.2)
    assert found["early_high_ns"] == 0
