from pathlib import Path

import pytest

from measure import MeasureError, coded, decks, phase, trim

ROOT = Path(__file__).resolve().parent.parent


def pin_lines(text):
    return [line for line in text.splitlines() if decks.PIN.match(line)]


@pytest.mark.parametrize("deck", ["enable_short.sp", "link.sp"])
def test_codes_tie_every_trim_pin(deck):
    text = decks.with_codes((ROOT / "benches" / deck).read_text(), 0, 31)
    lines = pin_lines(text)
    assert len(lines) == 10
    assert all(line.endswith(" low 1k") for line in lines if line.startswith("rr"))
    assert all(line.endswith(" high 1k") for line in lines if line.startswith("rf"))


def test_codes_keep_the_bit_order():
    text = decks.with_codes((ROOT / "benches/enable_short.sp").read_text(), 16, 1)
    assert "rr4 r4 high 1k" in text and "rr0 r0 low 1k" in text
    assert "rf4 f4 low 1k" in text and "rf0 f0 high 1k" in text


def test_nominal_codes_leave_the_deck_as_it_is():
    text = (ROOT / "benches/enable_short.sp").read_text()
    assert pin_lines(decks.with_codes(text, decks.NOMINAL, decks.NOMINAL)) == pin_lines(text)


def test_deck_without_its_pins_or_codes_out_of_range_fail():
    text = (ROOT / "benches/link.sp").read_text()
    with pytest.raises(MeasureError):
        decks.with_codes(text.replace("rr4 r4 low 1k\n", ""), 10, 10)
    with pytest.raises(MeasureError):
        decks.with_codes(text, 32, 10)
    with pytest.raises(MeasureError):
        decks.parse_codes("10")
    with pytest.raises(MeasureError):
        decks.parse_codes("2,x")
    assert decks.parse_codes("2,31") == (2, 31)


def test_composed_deck_keeps_the_pattern_and_drops_the_link():
    deck = decks.compose((ROOT / "benches/link.sp").read_text(), "/run/header.spice", "/run/cells.spice", "* Link")
    lines = deck.splitlines()
    assert lines[:3] == ["* Link", ".include /run/header.spice", ".include /run/cells.spice"]
    assert f".include {ROOT / 'tests/cases/prbs7_50m.spice'}" in lines
    assert not any(line.startswith(".param") for line in lines)
    assert sum(line.startswith(".subckt link ") for line in lines) == 1
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_phase_pins_follow_the_codes():
    assert phase.pin_levels((2, 31)) == {"r4": "low", "r3": "low", "r2": "low", "r1": "high", "r0": "low",
                                         "f4": "high", "f3": "high", "f2": "high", "f1": "high", "f0": "high"}


def test_printed_figures_are_captured_and_garbage_fails():
    assert coded.capture(lambda: print("first_edge_ns = 61.9\nearly_high_ns = 0.000")) == \
        {"first_edge_ns": 61.9, "early_high_ns": 0.0}
    with pytest.raises(MeasureError):
        coded.capture(lambda: print("first_edge_ns: 61.9"))
    with pytest.raises(MeasureError):
        coded.capture(lambda: print("first_edge_ns = fast"))
    with pytest.raises(MeasureError):
        coded.capture(lambda: None)


def test_worst_of_the_codes_in_both_orders():
    runs = [((0, 0), {"first_edge_ns": 70.0, "early_high_ns": 0.0}),
            ((31, 31), {"first_edge_ns": 95.0, "early_high_ns": 2.5})]
    assert coded.worst(runs) == {"early_high_ns": 2.5, "first_edge_ns": 95.0}
    assert coded.worst(runs[::-1]) == {"early_high_ns": 2.5, "first_edge_ns": 95.0}
    with pytest.raises(MeasureError):
        coded.worst([])
    with pytest.raises(MeasureError):
        coded.worst([runs[0], ((2, 2), {"first_edge_ns": 80.0})])


# Corners named with --at, each the run's header moved there with its seed
def test_named_corners_get_moved_headers(tmp_path):
    header = ROOT / "tests" / "cases" / "header_ss_cold.spice"
    places = trim.corner_headers(tmp_path, header, ["ff_hot", "ss_cold"])
    assert list(places) == ["ff_hot", "ss_cold"]
    hot = places["ff_hot"].read_text()
    assert ".temp 125" in hot and ".param vdd_rx=1.98" in hot and "parameters_fet_ff.spice" in hot
    assert ".option seed=1" in hot
    assert places["ss_cold"].read_text() == header.read_text().rstrip("\n") + "\n"


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(MeasureError, match="nokit_corner"):
        trim.corner_headers(tmp_path, ROOT / "tests" / "cases" / "header_ss_cold.spice", ["nokit_corner"])
