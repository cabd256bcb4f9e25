import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, phase

NS = 1e-9
ROOT = Path(__file__).resolve().parent.parent


def ramp_to(time, when, start, end, edge=0.1 * NS):
    return start + (end - start) * np.clip((time - when) / edge, 0, 1)


def phase_record(rises, answers, rst_fall=280 * NS, stop=480 * NS, runt=None):
    """pd falls at 200 ns; copy k's Din rises at rises[k] and toggles every 20 ns, Dout follows from answers[k]."""
    time = np.arange(0, stop, 0.05 * NS)
    found = {"time": time, "v(pd)": ramp_to(time, phase.RELEASE, 1.8, 0.0), "v(vdd)": np.full_like(time, 1.8),
             "v(vdd_rx)": np.full_like(time, 1.8)}
    for copy, (rise, answer) in enumerate(zip(rises, answers), 1):
        din, dout = np.zeros_like(time), np.zeros_like(time)
        edges = np.arange(rise, stop, 20 * NS)
        for index, edge in enumerate(edges):
            sense = 1 if index % 2 == 0 else -1
            din += sense * ramp_to(time, edge, 0, 1.8)
            if edge >= answer:
                dout += sense * ramp_to(time, edge + 4 * NS, 0, 1.8)
        if edges[edges >= answer][0] != edges[(np.arange(len(edges)) % 2 == 0) & (edges >= answer)][0]:
            raise ValueError("answers must start at a rising edge")
        if runt and copy == runt[0]:
            dout = np.where((time > runt[1]) & (time < runt[1] + runt[2]), 1.8, dout)
        found[f"v(din{copy})"], found[f"v(dout{copy})"] = din, dout
        found[f"v(xlink{copy}.rst)"] = ramp_to(time, rst_fall, 1.8, 0.0)
    return found


def test_pattern_starts_low_and_toggles_each_bit():
    points = phase.pattern(100 * NS, 150 * NS)
    assert points[0] == (0, "0")
    times = [when for when, _ in points[1:]]
    assert times == pytest.approx([100 * NS, 100.1 * NS, 120 * NS, 120.1 * NS, 140 * NS, 140.1 * NS])
    assert [level for _, level in points[1:3]] == ["0", "{vdd}"]
    assert [level for _, level in points[3:5]] == ["{vdd}", "0"]


def test_edge_before_release_is_answered_at_the_next_rising_edge():
    # Din rises 3 ns before rst falls, is ignored, and the rising edge 40 ns later is the first answered
    found = phase_record([277 * NS], [317 * NS])
    released = phase.RELEASE + 0.05 * NS
    result, = phase.judge(found, [3], released)
    assert result["phase"] == pytest.approx(3 * NS, abs=0.05 * NS)
    # Dout answers the edge at 317 ns 4 ns later, at mid-edge
    assert result["first_edge"] == pytest.approx(321.05 * NS - released, abs=0.1 * NS)
    assert result["early_high"] == 0


def test_runt_before_the_first_edge_counts_as_early_high():
    found = phase_record([277 * NS], [317 * NS], runt=(1, 290 * NS, 2 * NS))
    result, = phase.judge(found, [3], phase.RELEASE + 0.05 * NS)
    assert result["early_high"] == pytest.approx(2 * NS, abs=0.1 * NS)


def test_worst_in_both_orders():
    early = {"phase": 1 * NS, "first_edge": 90 * NS, "early_high": 2 * NS}
    late = {"phase": 9 * NS, "first_edge": 130 * NS, "early_high": 0.0}
    for results in ([early, late], [late, early]):
        assert phase.worst(results) == (pytest.approx(130 * NS), pytest.approx(2 * NS))


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        phase.worst([])


def test_rst_that_never_falls_fails():
    found = phase_record([277 * NS], [317 * NS])
    found["v(xlink1.rst)"] = np.full_like(found["time"], 1.8)
    with pytest.raises(MeasureError):
        phase.judge(found, [3], phase.RELEASE + 0.05 * NS)


def test_fixture_saves_what_judge_reads():
    body, saved = phase.fixture({1: [(0, "0")], 2: phase.pattern(250 * NS, 300 * NS)}, 300 * NS)
    deck = "\n".join(body)
    for name in ["v(din1)", "v(dout2)", "v(xlink2.rst)", "v(pd1)"]:
        assert name in saved
    assert deck.count(" link\n") + deck.endswith(" link") == 2
    assert f".tran 20p 3e-07 0 {phase.STEP:.6g}" in deck
    assert "stop when" not in deck


def test_each_copy_has_its_own_pd_resistor():
    body, _ = phase.fixture({1: [(0, "0")], 2: [(0, "0")]}, 300 * NS)
    resistors = [line.split() for line in body if line.startswith("rpd")]
    assert sorted(words[1] for words in resistors) == ["pd1", "pd2"]
    assert all(words[2:] == ["enable", "1k"] for words in resistors)
    assert any(line.startswith("xlink2 din2 dout2 pd2 ") for line in body)


def test_release_run_stops_once_rst_has_fallen():
    body, _ = phase.fixture({1: [(0, "0")]}, 500 * NS, until_release=True)
    stop, run = body.index(f"stop when v(xlink1.rst) < {phase.RELEASED:g}"), body.index("run")
    assert stop < run


def test_command_fails_outside_signoff(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "measure.phase"], cwd=ROOT, capture_output=True, text=True,
                          env=environment)
    assert done.returncode != 0 and "=" not in done.stdout


def test_nominal_phases_take_one_link_a_deck_and_a_sample_one_deck():
    copies = {copy: phase.pattern(100 * NS + copy * NS, 300 * NS) for copy in range(1, 7)}
    alone = phase.phase_decks(copies, (10, 10), sample=False)
    assert list(alone) == [f"phases_10_10_{copy}" for copy in range(1, 7)]
    assert all(list(kept) == [copy] and kept[copy] == copies[copy] for copy, kept in zip(range(1, 7), alone.values()))
    assert phase.phase_decks(copies, (2, 2), sample=True) == {"phases_2_2_all": copies}


def test_judge_reads_the_copies_that_a_deck_holds():
    found = phase_record([277 * NS, 270 * NS], [317 * NS, 310 * NS])
    released = phase.RELEASE + 0.05 * NS
    result, = phase.judge(found, [10], released, copies=[2])
    assert result["phase"] == pytest.approx(10 * NS, abs=0.05 * NS)
    assert result["first_edge"] == pytest.approx(314.05 * NS - released, abs=0.1 * NS)
