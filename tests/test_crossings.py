import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_trim_verdict_takes_the_worst_seed_in_both_orders():
    assert crossings.trim_verdict({1: 3.2, 2: 9.9}, 10) == (9.9, 0, "met")
    assert crossings.trim_verdict({1: 9.9, 2: 3.2}, 10) == (9.9, 0, "met")
    assert crossings.trim_verdict({1: 10.4, 2: 3.2, 3: 11.0}, 10) == (11.0, 0, "missed: 2 seeds")


def test_trim_seed_without_a_figure_fails_the_corner():
    worst, failed, judged = crossings.trim_verdict({1: 3.2, 2: None}, 10)
    assert (worst, failed) == (3.2, 1) and judged.startswith("failed")
    assert crossings.trim_verdict({1: None}, 10)[2].startswith("failed")


def test_trim_row_limit_is_the_locked_one():
    assert crossings.bounds_of_trim() == 10
