import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("patterns", ROOT / "scripts" / "patterns.py")
patterns = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(patterns)


def test_grid_puts_a_corner_every_spacing_in_each_window():
    points = patterns.grid([(10e-9, 11e-9), (20e-9, 20.5e-9)], 0.25e-9)
    times = [when for when, _ in points]
    assert times == pytest.approx([0, 10e-9, 10.25e-9, 10.5e-9, 10.75e-9, 11e-9, 20e-9, 20.25e-9, 20.5e-9])
    assert {level for _, level in points} == {"0"}


def test_grid_windows_hold_every_edge_of_the_idle_bench_and_its_answer():
    deck = (ROOT / "benches" / "idle.sp").read_text()
    source = re.search(r"vpattern pattern 0 pwl\((.*?)\)", deck.replace("\n+", " "), re.S)[1].split()
    times = [float(word.rstrip("u")) * 1e-6 for word in source[0::2]]
    starts = times[1::2]
    measured = [when for when in starts if any(-1e-12 < when - pulse < 50e-9 for pulse in (10e-6, 20.1e-6))]
    assert len(measured) == 4
    for edge in measured:
        assert any(start <= edge - 1e-9 and edge + 7.99e-9 <= stop for start, stop in patterns.GRID_WINDOWS)


def test_idle_bench_includes_the_grid_it_was_written_for():
    deck = (ROOT / "benches" / "idle.sp").read_text()
    assert ".include ../tests/cases/idle_grid.spice" in deck
    written = (ROOT / "tests" / "cases" / "idle_grid.spice").read_text()
    assert len(re.findall(r"\d\.\d+e[-+]\d+ 0", written)) == len(patterns.grid())
