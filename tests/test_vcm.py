"""Tests of the vcm movement measurement."""

import numpy as np
import pytest

from measure import MeasureError, vcm
from records import write

NS = 1e-9


def swing_record(level=0.93, departures=(0.030, -0.045), start=200 * NS):
    """vcm flat before start, then two triangular departures of known size and sign."""
    time = np.linspace(0, 600 * NS, 6001)
    trace = np.full_like(time, level)
    for index, departure in enumerate(departures):
        centre = start + (100 + 200 * index) * NS
        trace += departure * np.clip(1 - np.abs(time - centre) / (50 * NS), 0, None)
    return time, trace


def test_movement_of_a_known_departure():
    figures = vcm.movement(*swing_record(), 200 * NS)
    assert figures["level"] == pytest.approx(0.93, abs=1e-6)
    assert figures["movement"] == pytest.approx(0.045, abs=2e-4)
    assert figures["sign"] == -1
    assert figures["when"] == pytest.approx(500 * NS, abs=1 * NS)


def test_larger_departure_wins_in_both_orders():
    first = vcm.movement(*swing_record(departures=(0.060, -0.020)), 200 * NS)
    second = vcm.movement(*swing_record(departures=(-0.020, 0.060)), 200 * NS)
    assert first["movement"] == pytest.approx(0.060, abs=2e-4)
    assert second["movement"] == pytest.approx(0.060, abs=2e-4)
    assert first["sign"] == second["sign"] == 1


def test_unsettled_vcm_fails():
    time, trace = swing_record()
    trace = trace + 0.1 * (time < 200 * NS) * (time - 150 * NS) / (50 * NS)
    with pytest.raises(MeasureError):
        vcm.movement(time, trace, 200 * NS)


def test_run_too_short_fails():
    time, trace = swing_record()
    keep = time < 190 * NS
    with pytest.raises(MeasureError):
        vcm.movement(time[keep], trace[keep], 200 * NS)


def test_missing_vcm_column_fails(tmp_path):
    time, trace = swing_record()
    write(tmp_path / "swing_fast.dat", {"time": time, "v(din)": trace})
    with pytest.raises(MeasureError):
        vcm.run(tmp_path)
