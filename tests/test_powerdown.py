import numpy as np
import pytest

from measure import MeasureError, powerdown
from records import write
from measure import waves

NS = 1e-9


def record(copies, currents, stresses, stop=2600 * NS):
    """pd falls at 20 ns and rises at 500 ns; each copy draws its current and sees its gate swing."""
    time = np.linspace(0, stop, 2601)
    columns = {"time": time}
    for copy in copies:
        columns[f"v(pd_{copy})"] = np.where((time > 20 * NS) & (time < 500 * NS), 0.0, 1.8)
        columns[f"v(vdd_rx_{copy})"] = np.full_like(time, 1.8)
        # Sources deliver current out of their positive node, which ngspice reports as negative
        current = currents.get(copy, 0.0)
        columns[f"i(vvdd_{copy})"] = np.where(time > 1200 * NS, -current / 4, -3 * current)
        columns[f"i(vvdd_rx_{copy})"] = np.where(time > 1200 * NS, -3 * current / 4, -current)
        gate = 0.2 + stresses[copy]
        for node, level in (("in_p", gate), ("in_n", 0.9), ("out_p", 1.0), ("out_n", 1.0),
                            ("xfe.xlatch_tail", 0.2)):
            columns[f"v(x{copy}.{node})"] = np.full_like(time, level)
    return columns


def test_pattern_ends_high_low_or_keeps_toggling():
    high, low, toggling = (powerdown.pattern(copy) for copy in powerdown.COPIES)
    assert high[-1] == (pytest.approx(420.1 * NS), "{vdd}")
    assert low[-1] == (pytest.approx(400.1 * NS), "0")
    assert toggling[-1][0] > 2500 * NS
    assert [when for when, _ in high[1:5]] == pytest.approx([300 * NS, 300.1 * NS, 320 * NS, 320.1 * NS])


def test_current_is_averaged_after_pd_in_the_measured_copies(tmp_path):
    write(tmp_path / "powerdown.dat", record(["high", "toggling"], {"high": 1.2e-6, "toggling": 9e-6},
                                             {"high": 1.1, "toggling": 1.4}))
    found = waves.read(tmp_path / "powerdown.dat", powerdown.fixture(("high", "toggling"))[1])
    results = powerdown.judge(found, ("high", "toggling"))
    # The window from 1.5 us to 2.5 us sees 1.2 uA alone, and one timed from the release would take in 4.8 uA
    assert results["high"][0] == pytest.approx(1.2e-6, rel=1e-3)
    assert results["toggling"][0] is None
    assert results["toggling"][1] == pytest.approx(1.4)


def test_worse_copy_in_both_orders():
    for high, low in ((1.5e-6, 0.5e-6), (0.5e-6, 1.5e-6)):
        results = {"high": (high, 1.2), "low": (low, 1.7), "toggling": (None, 1.3)}
        assert powerdown.worst(results) == (pytest.approx(1.5e-6), pytest.approx(1.7))
    results = {"high": (1e-6, 1.8), "low": (1e-6, 1.2), "toggling": (None, 1.9)}
    assert powerdown.worst(results)[1] == pytest.approx(1.9)


def test_missing_copy_or_garbled_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        powerdown.worst({"high": (1e-6, 1.0), "low": (1e-6, 1.0)})
    (tmp_path / "powerdown.dat").write_text("time v(pd_high)\n0 0\n1e-9 garbage\n")
    with pytest.raises(MeasureError):
        waves.read(tmp_path / "powerdown.dat", ["v(pd_high)"])


def test_each_copy_has_its_own_supplies_and_pd_resistor():
    lines, saved = powerdown.fixture(powerdown.COPIES)
    for copy in powerdown.COPIES:
        assert f"vvdd_{copy} vdd_{copy} 0 {{vdd}}" in lines
        assert f"rpd_{copy} pd_{copy} enable 1k" in lines
        assert any(line.startswith(f"x{copy} din_{copy} dout_{copy} pd_{copy} ") and
                   f" vdd_{copy} 0 vdd_rx_{copy} vss_rx link" in line for line in lines)
    assert powerdown.deck_copies(sample=False) == {f"powerdown_{copy}": (copy,) for copy in powerdown.COPIES}
    assert powerdown.deck_copies(sample=True) == {"powerdown_all": powerdown.COPIES}
