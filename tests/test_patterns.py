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


def test_merged_joins_overlapping_windows_in_any_order():
    assert patterns.merged([(30, 40), (0, 10), (5, 20)]) == [(0, 20), (30, 40)]
    assert patterns.merged([(5, 20), (0, 10)]) == [(0, 20)]


def test_link_grid_holds_every_din_edge_and_its_answer():
    edges = [when for when, _ in patterns.prbs.pwl(patterns.prbs.sequence(7), 20e-9, 200e-9, 100e-12)[1::2]]
    assert len(edges) == 64
    windows = patterns.link_windows()
    for edge in edges:
        assert any(start <= edge - 0.99e-9 and edge + 9.99e-9 <= stop for start, stop in windows)
    assert windows[0][0] == pytest.approx(patterns.LINK_RELEASE) and windows[0][1] > 200e-9


def test_benches_include_the_grids_written_for_them():
    for deck, grid in (("link.sp", "link_grid.spice"), ("swing.sp", "link_grid.spice"),
                       ("enable_short.sp", "enable_grid.spice")):
        assert f".include ../tests/cases/{grid}" in (ROOT / "benches" / deck).read_text()
    written = (ROOT / "tests" / "cases" / "link_grid.spice").read_text()
    assert len(re.findall(r"\d\.\d+e[-+]\d+ 0", written)) == len(patterns.grid(patterns.link_windows(),
                                                                                patterns.LINK_SPACING))


def test_enable_grid_starts_before_the_release_of_pd():
    deck = (ROOT / "benches" / "enable_short.sp").read_text()
    release = float(re.search(r"venable enable vss_rx pwl\(0 \{vdd_rx\} (\S+)u", deck)[1]) * 1e-6
    (start, stop), = patterns.ENABLE_WINDOWS
    assert start < release
    assert stop == pytest.approx(float(re.search(r"\.tran 20p (\S+)u", deck)[1]) * 1e-6)
