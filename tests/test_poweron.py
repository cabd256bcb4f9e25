"""Tests of the power-on and reset trip measurements."""

import numpy as np
import pytest

from measure import MeasureError, poweron, reset
from records import write

NS = 1e-9
US = 1e-6


def triangle(time, low=1.0, high=1.98, start=1 * US, edge=9.8 * US):
    """vdd_rx held at low, ramped to high over edge, held for 1 us and ramped back."""
    up = low + (high - low) * np.clip((time - start) / edge, 0, 1)
    down = (high - low) * np.clip((time - start - edge - 1 * US) / edge, 0, 1)
    return up - down


def trip_record(rising=1.48, falling=1.40, released=200 * NS):
    """A triangle with rst following ideal trips, and pd released at released."""
    time = np.linspace(0, 21.6 * US, 21601)
    supply = triangle(time)
    pd = np.where(time < released, supply, 0.0)
    peak = int(np.argmax(supply))
    up = np.arange(len(time)) <= peak
    held = np.where(up, supply < rising, supply < falling)
    rst = np.where(held | (time < released), supply, 0.0)
    return time, supply, pd, rst


def test_trips_of_a_known_detector():
    figures = reset.trips(*trip_record(1.48, 1.40))
    assert figures["rising"] == pytest.approx(1.48, abs=2e-3)
    assert figures["falling"] == pytest.approx(1.40, abs=2e-3)
    assert figures["hysteresis"] == pytest.approx(0.08, abs=3e-3)


def test_hysteresis_keeps_its_sign_in_both_orders():
    wide = reset.trips(*trip_record(1.52, 1.38))
    narrow = reset.trips(*trip_record(1.45, 1.42))
    assert wide["hysteresis"] == pytest.approx(0.14, abs=3e-3)
    assert narrow["hysteresis"] == pytest.approx(0.03, abs=3e-3)


def test_release_on_the_falling_ramp_fails():
    time, supply, pd, rst = trip_record()
    # A detector whose sense is swapped releases while vdd_rx falls
    with pytest.raises(MeasureError):
        reset.trips(time, supply, pd, supply - rst)


def test_extra_release_fails():
    time, supply, pd, rst = trip_record()
    rst = np.where((time > 500 * NS) & (time < 600 * NS), 0.0, rst)
    with pytest.raises(MeasureError):
        reset.trips(time, supply, pd, rst)


def test_reset_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        reset.run(tmp_path)
    (tmp_path / "reset_trip.dat").write_text("time v(vdd_rx) v(pd) v(rst)\n0 1.0 1.0 x\n")
    with pytest.raises(MeasureError):
        reset.run(tmp_path)


def poweron_record(early=0.0, lost=0, recovery=60 * NS, hold_in_dip=True):
    """A power-on record: 1 us ramp, 1010 from 1.32 us, a dip to 1.0 V from 1.7 us, Dout 5 ns behind Din."""
    time = np.arange(0, 4.4 * US, 0.2 * NS)
    supply = np.interp(time, [0, 1 * US, 1.7 * US, 2.2 * US, 2.7 * US, 3.1 * US, 3.6 * US, 4.1 * US],
                       [0, 1.8, 1.8, 1.0, 1.8, 1.8, 1.45, 1.8])
    vdd = np.clip(time / US, 0, 1) * 1.8
    phase = (time - 1.32 * US) % (40 * NS)
    din = np.where((time > 1.32 * US) & (phase < 20 * NS), vdd, 0.0)
    late = time - 5 * NS
    dout = np.interp(late, time, din) / np.maximum(vdd, 1e-3) * supply

    # Reset from 2.0 us to 2.55 us, released when vdd_rx passes the trip again
    asserted = 2.0 * US
    released = 2.55 * US
    hold = np.where((time > asserted) & (time < released) & hold_in_dip, supply, 0.0)
    hold = np.where(time < 1.1 * US, supply, hold)
    first = 2.58 * US
    dout = np.where((time > asserted) & (time < released + recovery - 10 * NS), 0.0, dout)
    dout = np.where(time < 1.3 * US, 0.0, dout)

    # Plant a Dout high while Din is low before the first edge, and lost bits after it
    if early:
        dout = np.where((time > 1.2 * US) & (time < 1.2 * US + early), supply, dout)
    for pulse in range(lost):
        start = 3.0 * US + pulse * 80 * NS
        dout = np.where((time > start) & (time < start + 40 * NS), 0.0, dout)
    return {"time": time, "v(din)": din, "v(dout)": dout, "v(vdd)": vdd, "v(vdd_rx)": supply,
            "v(xlink.xbias.hold)": hold}


def test_clean_power_on():
    result = poweron.figures(poweron_record())
    assert result["errors"] == 0
    assert result["early_high"] == 0
    assert result["start"]["edge"] == pytest.approx(1.325 * US, abs=1 * NS)


def test_known_recovery():
    slow = poweron.figures(poweron_record(recovery=120 * NS))
    fast = poweron.figures(poweron_record(recovery=60 * NS))
    # The first correct edge is the first Din rising edge after Dout is freed, answered 5 ns later
    assert fast["recovery"] < slow["recovery"]
    assert slow["recovery"] == pytest.approx(slow["again"]["edge"] - 2.55 * US, abs=1 * NS)
    assert 60 * NS < slow["recovery"] < 160 * NS


def test_early_high_and_lost_bits_are_counted():
    result = poweron.figures(poweron_record(early=30 * NS, lost=2))
    assert result["early_high"] == pytest.approx(30 * NS, abs=0.5 * NS)
    assert result["errors"] == 4


def test_a_dip_that_never_resets_fails():
    with pytest.raises(MeasureError):
        poweron.figures(poweron_record(hold_in_dip=False))


def test_poweron_file_missing_or_garbled(tmp_path):
    with pytest.raises(MeasureError):
        poweron.run(tmp_path)
    columns = poweron_record()
    write(tmp_path / "poweron.dat", {name: values[:100] for name, values in columns.items() if name != "v(dout)"})
    with pytest.raises(MeasureError):
        poweron.run(tmp_path)
