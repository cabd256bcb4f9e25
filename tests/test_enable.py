import numpy as np
import pytest

from measure import MeasureError, coded, decks

NS = 1e-9


def header(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


def test_sample_is_read_from_the_mismatch_switch(tmp_path):
    assert decks.is_sample(header(tmp_path, "* ss_cold sample 3\n.param MC_MM_SWITCH=1\n.option seed=3\n"))
    assert not decks.is_sample(header(tmp_path, "* tt\n.param MC_MM_SWITCH=0\n"))


def test_header_without_one_clear_switch_fails(tmp_path):
    for text in ("* tt\n.param MC_PR_SWITCH=0\n", ".param MC_MM_SWITCH=0\n.param MC_MM_SWITCH=1\n",
                 ".param MC_MM_SWITCH=maybe\n"):
        with pytest.raises(MeasureError):
            decks.is_sample(header(tmp_path, text))
    with pytest.raises(MeasureError):
        decks.is_sample(tmp_path / "missing.spice")


def test_nominal_run_takes_one_link_a_deck_at_each_phase():
    found = coded.enable_decks((10, 10), sample=False)
    assert list(found) == ["enable_10_10_1", "enable_10_10_2", "enable_10_10_3", "enable_10_10_4"]
    assert [list(copies) for copies in found.values()] == [[1], [2], [3], [4]]
    firsts = [copies[copy][1][0] for copy, copies in zip(range(1, 5), found.values())]
    assert firsts == pytest.approx([1020 * NS, 1025 * NS, 1030 * NS, 1035 * NS])


def test_sample_keeps_the_four_links_in_one_deck():
    found = coded.enable_decks((2, 2), sample=True)
    assert list(found) == ["enable_2_2_all"]
    assert list(found["enable_2_2_all"]) == [1, 2, 3, 4]


def test_phases_share_their_pattern_but_not_its_start():
    found = coded.enable_decks((10, 10), sample=True)["enable_10_10_all"]
    first = np.array([when for when, _ in found[1][1:]])
    last = np.array([when for when, _ in found[4][1:]])
    count = min(len(first), len(last))
    assert last[:count] - first[:count] == pytest.approx(np.full(count, 15 * NS))


def test_worst_phase_in_both_orders():
    early = {"first_edge": 70 * NS, "early_high": 3 * NS}
    late = {"first_edge": 120 * NS, "early_high": 0.0}
    for results in ({1: early, 2: late}, {1: late, 2: early}):
        assert coded.worst_phase(results, 2) == {"first_edge_ns": pytest.approx(120), "early_high_ns": pytest.approx(3)}


def test_missing_phase_fails():
    with pytest.raises(MeasureError):
        coded.worst_phase({1: {"first_edge": 70 * NS, "early_high": 0.0}}, 4)
    with pytest.raises(MeasureError):
        coded.worst_phase({}, 4)
