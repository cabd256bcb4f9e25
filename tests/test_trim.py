import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, decks, ramp, trim

NS = 1e-9
MV = 1e-3
ROOT = Path(__file__).resolve().parent.parent


def latch_record(sense, flip_at, stop=ramp.STOP + 10 * NS, breakpoints=None, kick=0.0, release=150 * NS):
    """A ramp or hold record of a latch that flips once the input passes flip_at, with a drifting held level."""
    time = np.arange(0.0, stop, 1 * NS)
    points = breakpoints or ramp.pwl(sense)
    vin = 2 * np.interp(time, points[0::2], points[1::2])
    past = sense * vin >= sense * flip_at
    flip = np.argmax(past) if past.any() else len(time)
    after = np.arange(len(time)) >= flip

    # Let the held level follow the input, as the preamp's loaded output does
    held = -sense * (1.1 - 0.8 * (vin + sense * ramp.SWEEP) * sense)
    vout = np.where(after, sense * 1.1, held)

    # Kick the input back once the output has swung
    late = np.clip(time - time[min(flip, len(time) - 1)] - 2 * NS, 0, None)
    vin = vin - np.where(after & (late > 0), sense * kick * np.exp(-late / (5 * NS)), 0)
    rst = np.where(time < release, 1.8, 0.0)
    return time, vin, vout, rst


def write_record(path, time, vin, vout, rst):
    names = ["time"] + ramp.VECTORS
    rows = np.column_stack([time, vin, vout, rst, np.full_like(time, 1.8)])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows))
    return path


# Figures
def test_error_takes_the_worse_edge_in_both_orders():
    assert ramp.error(43 * MV, -38 * MV) == pytest.approx(3 * MV)
    assert ramp.error(41 * MV, -35 * MV) == pytest.approx(5 * MV)


def test_error_takes_the_falling_threshold_against_minus_40_mv():
    assert ramp.error(40 * MV, -40 * MV) == pytest.approx(0.0)
    assert ramp.error(40 * MV, 40 * MV) == pytest.approx(80 * MV)


# Search on a fake latch
def fake_latch(sense, offset, step=4 * MV):
    """DC hold answers of a latch whose threshold is sense * (offset + step * code)."""
    calls = []

    def threshold(code):
        return sense * (offset + step * code)

    def flips_at(code, level):
        calls.append((code, level))
        return sense * threshold(code) < level

    return flips_at, threshold, calls


@pytest.mark.parametrize("sense", [+1, -1])
@pytest.mark.parametrize("offset, code", [(3 * MV, 9), (1 * MV, 10), (-9 * MV, 12), (14.5 * MV, 6), (2.5 * MV, 9)])
def test_choice_of_a_fake_latch(sense, offset, code):
    flips_at, threshold, calls = fake_latch(sense, offset)
    chosen = trim.choose(flips_at)
    print(f"sense {sense:+d}, offset {offset / MV:+.1f} mV: holds {calls}, code {chosen}")
    assert chosen == code
    assert abs(sense * threshold(chosen) - trim.TARGET) <= 2 * MV
    assert len(calls) == trim.BITS + 1 and calls[-1][1] == pytest.approx(38 * MV)


def test_search_tries_each_bit_from_the_top():
    flips_at, _, calls = fake_latch(+1, 3 * MV)
    assert trim.search(lambda code: flips_at(code, trim.TARGET)) == 9
    assert [code for code, _ in calls] == [16, 8, 12, 10, 9]


def test_choice_stops_at_both_ends_of_the_range():
    flips_at, _, _ = fake_latch(+1, 50 * MV)
    assert trim.choose(flips_at) == 0
    flips_at, _, calls = fake_latch(+1, -200 * MV)
    assert trim.choose(flips_at) == 31
    assert len(calls) == trim.BITS


def test_lagged_ramps_would_keep_the_lower_code_where_the_holds_take_the_upper():
    # A tester whose ramps lag by 5.6 mV reads codes 30 and 31 at 38.5 and 42.45 mV, so the nearer reading keeps 30.
    lag, step = 5.6 * MV, 3.95 * MV
    flips_at, threshold, _ = fake_latch(+1, 38.5 * MV - lag - 30 * step, step)
    readings = {code: threshold(code) + lag for code in (30, 31)}
    assert readings[30] == pytest.approx(38.5 * MV) and readings[31] == pytest.approx(42.45 * MV)
    assert min(readings, key=lambda code: abs(readings[code] - trim.TARGET)) == 30
    assert trim.choose(flips_at) == 31
    assert abs(threshold(31) - trim.TARGET) < abs(threshold(30) - trim.TARGET)


@pytest.mark.parametrize("sense", [+1, -1])
def test_holds_take_the_nearer_code_that_a_lagged_ramp_misses(sense):
    lag, step = 5.6 * MV, 3.95 * MV
    flips_at, threshold, _ = fake_latch(sense, 36.9 * MV - 9 * step, step)
    readings = {code: threshold(code) + sense * lag for code in (9, 10)}
    assert min(readings, key=lambda code: abs(readings[code] - sense * trim.TARGET)) == 9
    assert trim.choose(flips_at) == 10
    assert sense * threshold(10) == pytest.approx(40.85 * MV)


# Trim pins
def test_levels_of_the_nominal_code():
    assert decks.NOMINAL == 9 and decks.levels(decks.NOMINAL) == [0, 1, 0, 0, 1]
    assert decks.levels(10) == [0, 1, 0, 1, 0]
    assert decks.levels(1) == [0, 0, 0, 0, 1]
    with pytest.raises(MeasureError):
        decks.levels(32)


def test_pins_set_each_edge_on_its_own_sources():
    levels = trim.pins({"rise": 16, "fall": 1})
    assert len(levels) == 10
    assert levels["vrise4"] == 1 and sum(levels[f"vrise{bit}"] for bit in range(5)) == 1
    assert levels["vfall0"] == 1 and sum(levels[f"vfall{bit}"] for bit in range(5)) == 1


# Decks
def test_reading_deck_holds_the_link_and_the_fixture_only_once():
    deck = trim.compose((ROOT / "benches/ramp.sp").read_text(), (ROOT / "cells/link.spice").read_text(),
                        "/run/header.spice", "/run/cells.spice", "* Trim reading")
    lines = deck.splitlines()
    assert lines[:3] == ["* Trim reading", ".include /run/header.spice", ".include /run/cells.spice"]
    assert sum(line.startswith(".include") for line in lines) == 2
    assert sum(line.startswith(".subckt link ") for line in lines) == 1
    assert sum(line.startswith("xlink ") for line in lines) == 1
    assert not any(line.startswith((".control", ".param", "run", "alter")) for line in lines)
    assert any(line.startswith(".tran") for line in lines)
    assert lines[-1] == ".end" and lines.count(".end") == 1


def kit_instances(deck):
    """Models of the instance lines in deck order, which set the order of the mismatch draws."""
    return [line.split()[-1] for line in deck.splitlines()
            if line.split()[:1] and line.split()[0].startswith("x") and "=" not in line]


def test_search_deck_has_the_pins_alone_and_the_reading_deck_draws():
    link = (ROOT / "cells/link.spice").read_text()
    deck = trim.search_deck(link, "/run/header.spice", "/run/cells.spice", "* Trim search")
    lines = deck.splitlines()
    for pin in ["pd", "vcm_p", "vcm_n"] + [f"{edge}{bit}" for edge in ("rise", "fall") for bit in range(5)]:
        assert f"r{pin} {pin} {pin}_set 1k" in lines and f"c{pin} {pin} vss_rx 50p" in lines
    assert "rmeter vcm vss_rx 10meg" in lines
    assert "vpattern pattern 0 0" in lines
    reading = trim.compose((ROOT / "benches/ramp.sp").read_text(), link, "/run/header.spice", "/run/cells.spice",
                           "* Trim reading")
    assert kit_instances(deck) == kit_instances(reading)
    assert kit_instances(deck)[-2:] == ["sky130_fd_sc_hd__buf_2", "link"]


def test_reading_ramps_start_short_of_each_target():
    halves, windows, stop = trim.reading_points()
    times, levels = halves[0::2], [2 * value for value in halves[1::2]]
    assert times == sorted(times) and stop > times[-1]
    for edge, sense in trim.EDGES.items():
        start, end, begin, finish = windows[edge]
        assert np.interp(start, times, levels) == pytest.approx(begin)
        assert np.interp(end, times, levels) == pytest.approx(finish)
        assert sense * begin == pytest.approx(20 * MV) and sense * finish == pytest.approx(80 * MV)
        assert (end - start) * ramp.RATE == pytest.approx(60 * MV)
    assert windows["rise"][1] < windows["fall"][0]
    assert np.interp(windows["rise"][0] - 50 * NS, times, levels) == 0


def test_ramp_deck_sweeps_as_the_measurement_expects():
    deck = (ROOT / "benches/ramp.sp").read_text()

    def numbers(text):
        return [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in text.split()]

    rising = re.search(r"^vramp_p vcm_p vcm pwl\((.*)\)", deck, re.MULTILINE).group(1)
    falling = re.search(r"^alter @vramp_p\[pwl\] = \[(.*)\]", deck, re.MULTILINE).group(1)
    assert numbers(rising) == pytest.approx(ramp.pwl(+1))
    assert numbers(falling) == pytest.approx(ramp.pwl(-1))
    assert (ramp.STOP - ramp.START) * ramp.RATE == pytest.approx(2 * ramp.SWEEP)


# Ramp records
def test_rising_ramp_reads_its_flip(tmp_path):
    path = write_record(tmp_path / "rise.dat", *latch_record(+1, 40 * MV, kick=5 * MV))
    assert ramp.read(path, +1) == pytest.approx(40 * MV, abs=0.3 * MV)


def test_falling_ramp_keeps_its_sign(tmp_path):
    path = write_record(tmp_path / "fall.dat", *latch_record(-1, -37 * MV, kick=5 * MV))
    assert ramp.read(path, -1) == pytest.approx(-37 * MV, abs=0.3 * MV)


def test_ramp_without_flip_fails(tmp_path):
    path = write_record(tmp_path / "rise.dat", *latch_record(+1, 200 * MV))
    with pytest.raises(MeasureError):
        ramp.read(path, +1)


def test_ramp_read_with_the_wrong_sense_fails(tmp_path):
    path = write_record(tmp_path / "rise.dat", *latch_record(+1, 40 * MV))
    with pytest.raises(MeasureError):
        ramp.read(path, -1)


def test_ramp_before_rst_falls_fails(tmp_path):
    path = write_record(tmp_path / "rise.dat", *latch_record(+1, 40 * MV, release=ramp.START + 50 * NS))
    with pytest.raises(MeasureError):
        ramp.read(path, +1)


def test_missing_or_garbled_ramp_fails(tmp_path):
    with pytest.raises(MeasureError):
        ramp.read(tmp_path / "none.dat", +1)
    path = write_record(tmp_path / "rise.dat", *latch_record(+1, 40 * MV))
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError):
        ramp.read(path, +1)


def test_ramp_command_fails_without_records(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.ramp", "--folder", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


def test_ramp_command_prints_its_figures(tmp_path):
    write_record(tmp_path / "rise.dat", *latch_record(+1, 43 * MV))
    write_record(tmp_path / "fall.dat", *latch_record(-1, -35 * MV))
    done = subprocess.run([sys.executable, "-m", "measure.ramp", "--folder", str(tmp_path)], cwd=ROOT,
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert done.returncode == 0
    assert float(figures["rise_mv"]) == pytest.approx(43, abs=0.3)
    assert float(figures["fall_mv"]) == pytest.approx(-35, abs=0.3)
    assert float(figures["error_mv"]) == pytest.approx(5, abs=0.3)


# Tester readings
def test_dout_is_read_against_half_the_receive_supply():
    tester = trim.Tester(None, 1.8)
    assert tester.high({"dout": 1.7, "ground": 0.0, "supply": 1.8, "latch": 0.7})
    assert not tester.high({"dout": 0.05, "ground": 0.0, "supply": 1.8, "latch": -0.7})
    assert tester.high({"dout": 1.95, "ground": 0.3, "supply": 2.1, "latch": 0.7})
    assert not tester.high({"dout": 0.35, "ground": 0.3, "supply": 2.1, "latch": -0.7})
    assert tester.high({"dout": 0.9, "ground": 0.0, "supply": 1.8, "latch": 0.7}) is None
    assert tester.high({"dout": 1.7, "ground": 0.0, "supply": 1.8, "latch": 0.05}) is None


# Check Dout against the latch in both directions
@pytest.mark.parametrize("dout, latch", [(0.05, 0.7), (1.7, -0.7)])
def test_dout_that_disagrees_with_the_latch_fails(dout, latch):
    tester = trim.Tester(None, 1.8)
    with pytest.raises(MeasureError, match="with the latch"):
        tester.high({"dout": dout, "ground": 0.0, "supply": 1.8, "latch": latch, "time": 3.6e-6})


# Before the last reading a disagreement is a flip on its way to Dout, in both directions
@pytest.mark.parametrize("dout, latch", [(0.05, 0.7), (1.7, -0.7)])
def test_dout_that_disagrees_before_the_last_reading_is_undecided(dout, latch):
    tester = trim.Tester(None, 1.8)
    assert tester.high({"dout": dout, "ground": 0.0, "supply": 1.8, "latch": latch, "time": 3.6e-6}, final=False) is None


def test_search_deck_integrates_with_gear_and_saves_the_latch():
    deck = "\n".join(trim.search_fixture())
    assert ".option method=gear" in deck
    assert "v(xlink.out_p) v(xlink.out_n)" in deck


def test_printed_values_are_parsed_and_garbled_ones_fail():
    assert trim.parse_values(["tester_dout = 1.799e+00\n", "ngspice 12 -> print\n", "tester_vcm = 9.3e-01"]) == \
        {"dout": pytest.approx(1.799), "vcm": pytest.approx(0.93)}
    with pytest.raises(MeasureError):
        trim.parse_values(["tester_dout = 1.7x9"])


# Simulator
def test_ngspice_errors_fail_and_warnings_pass():
    decks.check_output(["Warning: xlink.xpw:diodeint: IKR too small - model effect disabled!"])
    with pytest.raises(MeasureError):
        decks.check_output(["Error: unknown subckt: xlink.xfe"])
    with pytest.raises(MeasureError):
        decks.check_output(["doAnalyses: TRAN:  Timestep too small; time = 1e-7"])


def test_simulator_that_stops_fails(tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'Error: circuit not parsed.'\nexit 1\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(MeasureError):
        trim.Simulator("trim.sp", tmp_path)


def test_trim_command_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "measure.trim"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0 and "=" not in done.stdout


# Typical header of the search
CORNER_HEADER = ROOT / "tests" / "cases" / "header_ss_cold.spice"


def changed_lines(before, after):
    pairs = list(zip(before.splitlines(), after.splitlines()))
    assert len(pairs) == len(before.splitlines()) == len(after.splitlines())
    return {old: new for old, new in pairs if old != new}


def test_typical_header_moves_only_process_temperature_and_supplies():
    header = CORNER_HEADER.read_text()
    changed = changed_lines(header, trim.typical(header))
    print("\n".join(f"{old} -> {new}" for old, new in changed.items()))
    kit = "/opt/pdk/sky130A/libs.tech/combined/"
    assert changed == {
        f".include {kit}continuous/parameters_fet_ss.spice": f".include {kit}continuous/parameters_fet_tt.spice",
        f".include {kit}continuous/parameters_res_high.spice": f".include {kit}continuous/parameters_res_nom.spice",
        f".include {kit}continuous/parameters_cap_high.spice": f".include {kit}continuous/parameters_cap_nom.spice",
        f".include {kit}corners/ss.spice": f".include {kit}corners/tt.spice",
        f".include {kit}corners/ss/specialized_cells.spice": f".include {kit}corners/tt/specialized_cells.spice",
        f".include {kit}rescap/res_high__cap_high.spice": f".include {kit}rescap/res_typical__cap_typical.spice",
        f".include {kit}rescap/res_high__cap_high__lin.spice":
            f".include {kit}rescap/res_typical__cap_typical__lin.spice",
        ".temp -40": ".temp 27",
        ".param vdd=1.62": ".param vdd=1.8",
        ".param vdd_rx=1.62": ".param vdd_rx=1.8",
    }


def test_typical_header_keeps_the_seed_and_the_mismatch_switches():
    moved = trim.typical(CORNER_HEADER.read_text()).splitlines()
    assert ".param MC_MM_SWITCH=1" in moved and ".param MC_PR_SWITCH=0" in moved
    assert any(line.strip() == ".option seed=1" for line in moved)


def test_typical_header_of_the_typical_corner_is_unchanged():
    moved = trim.typical(CORNER_HEADER.read_text())
    assert trim.typical(moved) == moved


@pytest.mark.parametrize("line", [".temp -40", ".param vdd_rx=1.62",
                                  ".include /opt/pdk/sky130A/libs.tech/combined/corners/ss.spice"])
def test_header_without_a_corner_line_fails(line):
    header = "\n".join(kept for kept in CORNER_HEADER.read_text().splitlines() if kept != line)
    with pytest.raises(MeasureError):
        trim.typical(header)


# Headers of the other corners, for the reading of a sample trimmed at tt
def test_header_moves_to_a_fast_hot_corner_with_low_passives():
    header = trim.typical(CORNER_HEADER.read_text())
    changed = changed_lines(header, trim.moved(header, "ff", "low", "low", 125, 1.98, 1.98))
    kit = "/opt/pdk/sky130A/libs.tech/combined/"
    assert changed == {
        f".include {kit}continuous/parameters_fet_tt.spice": f".include {kit}continuous/parameters_fet_ff.spice",
        f".include {kit}continuous/parameters_res_nom.spice": f".include {kit}continuous/parameters_res_low.spice",
        f".include {kit}continuous/parameters_cap_nom.spice": f".include {kit}continuous/parameters_cap_low.spice",
        f".include {kit}corners/tt.spice": f".include {kit}corners/ff.spice",
        f".include {kit}corners/tt/specialized_cells.spice": f".include {kit}corners/ff/specialized_cells.spice",
        f".include {kit}rescap/res_typical__cap_typical.spice": f".include {kit}rescap/res_low__cap_low.spice",
        f".include {kit}rescap/res_typical__cap_typical__lin.spice":
            f".include {kit}rescap/res_low__cap_low__lin.spice",
        ".temp 27": ".temp 125",
        ".param vdd=1.8": ".param vdd=1.98",
        ".param vdd_rx=1.8": ".param vdd_rx=1.98",
    }


def test_header_moved_back_to_its_own_corner_is_unchanged():
    header = CORNER_HEADER.read_text()
    assert trim.moved(trim.typical(header), "ss", "high", "high", -40, 1.62, 1.62) == header.rstrip("\n") + "\n"


def test_corners_of_the_project_hold_the_typical_one_and_the_slow_cold_one():
    found = trim.corners()
    assert found["tt"] == {"process": "tt", "res": "nom", "cap": "nom", "temp": 27, "vdd": 1.8, "vdd_rx": 1.8}
    assert found["ss_cold"] == {"process": "ss", "res": "high", "cap": "high", "temp": -40, "vdd": 1.62,
                                "vdd_rx": 1.62}
    assert len(found) == 5


@pytest.mark.parametrize("text", ["[[corner]]\nname = 'tt'\nprocess = 'tt'\n", "[[corner\n", ""])
def test_corners_missing_or_garbled_fail(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        trim.corners(path)
    with pytest.raises(MeasureError):
        trim.corners(tmp_path / "none.toml")


@pytest.mark.parametrize("errors, expected", [({"ss_cold": 7.5, "ff_hot": 3.2}, 7.5), ({"ss_cold": 3.2, "ff_hot": 7.5}, 7.5)])
def test_worst_corner_in_both_orders(errors, expected):
    assert trim.worst(errors) == expected


def test_worst_of_no_corner_fails():
    with pytest.raises(MeasureError):
        trim.worst({})


# A closed hold-low gate reruns the search at each finer step; other failures do not
def test_closed_gate_reruns_the_search_at_the_fine_step():
    steps = []

    def search(step):
        steps.append(step)
        if step == trim.SEARCH_STEP:
            raise trim.GateClosed("Dout reads low with the latch high at 1940.5 ns")
        return {"rise": 9, "fall": 12}

    assert trim.coarse_then_fine(search) == {"rise": 9, "fall": 12}
    assert steps == [trim.SEARCH_STEP, trim.FINE_STEP]


def test_gate_closed_at_the_fine_step_reruns_at_the_finest():
    steps = []

    def search(step):
        steps.append(step)
        if step != trim.FINEST_STEP:
            raise trim.GateClosed(f"closed at {step}")
        return {"rise": 7, "fall": 7}

    assert trim.coarse_then_fine(search) == {"rise": 7, "fall": 7}
    assert steps == [trim.SEARCH_STEP, trim.FINE_STEP, trim.FINEST_STEP]


def test_gate_closed_at_every_step_fails():
    steps = []

    def search(step):
        steps.append(step)
        raise trim.GateClosed(f"closed at {step}")

    with pytest.raises(MeasureError, match="closed at"):
        trim.coarse_then_fine(search)
    assert steps == [trim.SEARCH_STEP, trim.FINE_STEP, trim.FINEST_STEP]


def test_other_search_failure_is_not_rerun():
    steps = []

    def search(step):
        steps.append(step)
        raise MeasureError("the far end does not set Dout low before the rise hold")

    with pytest.raises(MeasureError, match="far end"):
        trim.coarse_then_fine(search)
    assert steps == [trim.SEARCH_STEP]


def test_fine_step_is_finer_than_the_search_step():
    assert trim.FINEST_STEP < trim.FINE_STEP < trim.SEARCH_STEP
    assert f"0 {trim.FINE_STEP:.6g}" in "\n".join(trim.search_fixture(trim.FINE_STEP))
