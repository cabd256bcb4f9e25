"""Tests of the measurement package on signals with known answers."""

import numpy as np
import pytest

from measure import MeasureError, enable, link, prbs, settle, supply, threshold, waves
from measure.edges import crossings

NS = 1e-9


def square(bits, bit, start, delay=0.0, edge=0.1 * NS, stretch=0.0, end=None):
    """A 0/1 waveform of bits from start, each edge moved by delay and each rising edge by stretch less."""
    end = end or start + (len(bits) + 3) * bit
    time = np.arange(0, end, 0.02 * NS)
    value = np.zeros_like(time)
    level = 0
    for index, bit_value in enumerate(list(bits) + [0]):
        if bit_value != level:
            when = start + index * bit + delay - (stretch if bit_value else 0)
            ramp = np.clip((time - when) / edge, 0, 1)
            value = value + (ramp if bit_value else -ramp)
            level = bit_value
    return time, value


def test_prbs7_has_its_known_period_and_runs():
    bits = prbs.sequence(7)
    assert len(bits) == 127 and sum(bits) == 64
    assert bits[:7] == [1] * 7 and bits[7] == 0


def test_prbs15_period():
    assert len(prbs.sequence(15)) == 32767 and sum(prbs.sequence(15)) == 16384


def test_prbs_unknown_order_fails():
    with pytest.raises(ValueError):
        prbs.sequence(9)


def test_crossings_find_direction():
    time = np.array([0, 1, 2, 3.0])
    times, senses = crossings(time, np.array([0, 1, 0, 1.0]), 0.5)
    assert np.allclose(times, [0.5, 1.5, 2.5]) and list(senses) == [1, -1, 1]


def test_link_delay_and_no_errors():
    bits = prbs.sequence(7)[:40]
    time, din = square(bits, 20 * NS, 200 * NS)
    _, dout = square(bits, 20 * NS, 200 * NS, delay=3 * NS)
    found = link.figures(time, din, dout, 0.5, 0.5, 200 * NS, 20 * NS, len(bits))
    assert found["errors"] == 0
    assert found["delay"] == pytest.approx(3 * NS, abs=0.02 * NS)
    assert found["pwd"] == pytest.approx(0, abs=0.02 * NS)


def test_link_pulse_width_distortion_sign_free():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    time, din = square(bits, 20 * NS, 200 * NS)
    _, dout = square(bits, 20 * NS, 200 * NS, delay=4 * NS, stretch=1.5 * NS)
    found = link.figures(time, din, dout, 0.5, 0.5, 200 * NS, 20 * NS, len(bits))
    assert found["pwd"] == pytest.approx(1.5 * NS, abs=0.03 * NS)
    assert found["delay"] == pytest.approx(4 * NS, abs=0.03 * NS)


def test_link_counts_an_inverted_output_as_errors():
    bits = [1, 0, 1, 1, 0, 0, 1, 0]
    time, din = square(bits, 20 * NS, 200 * NS)
    _, dout = square([1 - one for one in bits], 20 * NS, 200 * NS, delay=2 * NS)
    assert link.figures(time, din, dout, 0.5, 0.5, 200 * NS, 20 * NS, len(bits))["errors"] > 0


def test_link_counts_a_missing_edge():
    bits = [1, 0, 1, 0, 1, 0]
    time, din = square(bits, 20 * NS, 200 * NS)
    _, dout = square([1, 0, 0, 0, 1, 0], 20 * NS, 200 * NS, delay=2 * NS)
    assert link.figures(time, din, dout, 0.5, 0.5, 200 * NS, 20 * NS, len(bits))["errors"] >= 2


def test_link_fails_on_a_short_record():
    bits = [1, 0, 1]
    time, din = square(bits, 20 * NS, 200 * NS, end=250 * NS)
    with pytest.raises(MeasureError):
        link.figures(time, din, din, 0.5, 0.5, 200 * NS, 20 * NS, len(bits))


def test_enable_first_edge_and_quiet():
    time, din = square([1, 0] * 6, 20 * NS, 20 * NS)
    _, dout = square([0, 0] + [1, 0] * 5, 20 * NS, 20 * NS, delay=5 * NS)
    found = enable.figures(time, din, dout, 0.5, 0.5, 0.0, 20 * NS)
    assert found["first_edge"] == pytest.approx(65.05 * NS, abs=0.02 * NS)
    assert found["early_high"] == 0


def test_enable_counts_an_early_high_runt():
    time, din = square([1, 0] * 6, 20 * NS, 20 * NS)
    _, dout = square([0, 0] + [1, 0] * 5, 20 * NS, 20 * NS, delay=5 * NS)
    dout = np.where((time > 30 * NS) & (time < 33 * NS), 1.0, dout)
    found = enable.figures(time, din, dout, 0.5, 0.5, 0.0, 20 * NS)
    assert found["early_high"] == pytest.approx(3 * NS, abs=0.05 * NS)


def test_enable_fails_when_nothing_follows():
    time, din = square([1, 0] * 4, 20 * NS, 20 * NS)
    with pytest.raises(MeasureError):
        enable.figures(time, din, np.zeros_like(din), 0.5, 0.5, 0.0, 20 * NS)


def test_settling_time_of_an_exponential():
    time = np.linspace(0, 200 * NS, 4001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 50 * NS, 0, None) / (10 * NS)))
    value[time < 50 * NS] = 0
    # 5% band is reached after ln(20) time constants
    assert settle.time_to_settle(time, value, 50 * NS) == pytest.approx(10 * NS * np.log(20), rel=0.02)


def test_settling_is_zero_when_already_settled():
    time = np.linspace(0, 100 * NS, 101)
    assert settle.time_to_settle(time, np.full_like(time, 5.0), 20 * NS) == 0.0


def test_settling_window_outside_the_record_fails():
    time = np.linspace(0, 100 * NS, 101)
    with pytest.raises(MeasureError):
        settle.time_to_settle(time, np.ones_like(time), 150 * NS)


def ramp_record(flip_at, kick=0.0):
    time = np.linspace(0, 2000 * NS, 20001)
    vin = 0.1e-3 / NS * (time - 200 * NS)
    vout = np.where(vin > flip_at, 0.6, -0.6)
    vout = np.where(vin > flip_at, vout + kick, vout)
    return time, vin, vout


def test_threshold_of_a_known_ramp():
    time, vin, vout = ramp_record(0.040)
    assert threshold.read(time, vin, vout, 200 * NS, 1900 * NS) == pytest.approx(0.040, abs=0.2e-3)


def test_threshold_negative_sign_kept():
    time = np.linspace(0, 2000 * NS, 20001)
    vin = -0.1e-3 / NS * (time - 200 * NS)
    vout = np.where(vin < -0.030, -0.6, 0.6)
    assert threshold.read(time, vin, vout, 200 * NS, 1900 * NS) == pytest.approx(-0.030, abs=0.2e-3)


def test_threshold_ignores_kickback_after_the_flip():
    time, vin, vout = ramp_record(0.040, kick=0.3)
    assert threshold.read(time, vin, vout, 200 * NS, 1900 * NS) == pytest.approx(0.040, abs=0.2e-3)


def test_threshold_with_a_held_level_that_follows_the_input():
    time, vin, _ = ramp_record(0.040)
    vout = np.where(vin > 0.040, 0.6, -0.6 + 2.0 * vin)
    assert threshold.read(time, vin, vout, 200 * NS, 1900 * NS) == pytest.approx(0.040, abs=0.2e-3)


def test_threshold_without_flip_fails():
    time, vin, _ = ramp_record(0.040)
    with pytest.raises(MeasureError):
        threshold.read(time, vin, np.full_like(vin, -0.6), 200 * NS, 1900 * NS)


def test_average_current():
    time = np.linspace(0, 1e-6, 1001)
    current = np.where(time < 0.5e-6, 100e-6, 300e-6)
    assert supply.average(time, current, 0.0, 1e-6) == pytest.approx(200e-6, rel=0.01)


def test_stress_picks_the_worse_in_both_orders():
    assert supply.largest_stress([0.5, -1.9], [1.2]) == pytest.approx(1.9)
    assert supply.largest_stress([1.2], [0.5, -1.9]) == pytest.approx(1.9)


def test_waves_reads_a_file(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a) v(b)\n 0 0 1\n 1e-9 0.5 0.9\n")
    found = waves.read(path, ["v(a)", "v(b)"])
    assert list(found["v(b)"]) == [1, 0.9]


def test_waves_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        waves.read(tmp_path / "none.dat", ["v(a)"])


def test_waves_garbled_file_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        waves.read(path, ["v(a)"])


def test_waves_missing_vector_fails(tmp_path):
    path = tmp_path / "run.dat"
    path.write_text(" time v(a)\n 0 0\n 1e-9 1\n")
    with pytest.raises(MeasureError):
        waves.read(path, ["v(b)"])
