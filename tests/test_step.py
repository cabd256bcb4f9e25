import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure import MeasureError, step, trim

MV = 1e-3
ROOT = Path(__file__).resolve().parent.parent


def readings(rise, fall, codes=step.CODES):
    """Readings of a latch whose thresholds are offset + slope x code, rising positive and falling negative."""
    found = {}
    for code in codes:
        found[("rise", code)] = rise[0] + rise[1] * code
        found[("fall", code)] = -(fall[0] + fall[1] * code)
    return found


def test_step_of_a_known_latch():
    found = step.step(readings((5 * MV, 4 * MV), (5 * MV, 3.34 * MV)))
    assert found["rise"] == pytest.approx(4 * MV, rel=1e-9)
    assert found["fall"] == pytest.approx(3.34 * MV, rel=1e-9)


def test_step_ignores_the_offset_and_catches_half_a_step():
    found = step.step(readings((-7 * MV, 2 * MV), (20 * MV, 8 * MV)))
    assert found["rise"] == pytest.approx(2 * MV, rel=1e-9)
    assert found["fall"] == pytest.approx(8 * MV, rel=1e-9)


def test_step_takes_the_codes_in_either_order():
    found = readings((5 * MV, 4 * MV), (6 * MV, 3 * MV))
    assert step.step(found, (26, 2)) == step.step(found, (2, 26))


def test_thresholds_that_close_on_zero_give_a_negative_step():
    found = step.step(readings((100 * MV, -3 * MV), (100 * MV, -3 * MV)))
    assert found["rise"] == pytest.approx(-3 * MV) and found["fall"] == pytest.approx(-3 * MV)


def test_swapped_edges_give_negative_steps():
    found = readings((5 * MV, 4 * MV), (5 * MV, 4 * MV))
    swapped = {("fall" if edge == "rise" else "rise", code): value for (edge, code), value in found.items()}
    result = step.step(swapped)
    assert result["rise"] == pytest.approx(-4 * MV) and result["fall"] == pytest.approx(-4 * MV)


@pytest.mark.parametrize("edge, code", [("rise", 2), ("fall", 26)])
def test_missing_reading_fails(edge, code):
    found = readings((5 * MV, 4 * MV), (5 * MV, 4 * MV))
    del found[(edge, code)]
    with pytest.raises(MeasureError):
        step.step(found)


def test_one_code_fails():
    with pytest.raises(MeasureError):
        step.step(readings((5 * MV, 4 * MV), (5 * MV, 4 * MV), (10,)), (10, 10))


def test_ramps_start_short_of_each_code_and_cover_both_ends():
    for code in step.CODES:
        target = code * trim.LSB
        halves, windows, _ = trim.reading_points(target=target)
        times, levels = halves[0::2], [2 * value for value in halves[1::2]]
        for edge, sense in trim.EDGES.items():
            start, end, begin, finish = windows[edge]
            assert np.interp(start, times, levels) == pytest.approx(sense * (target - 20 * MV))
            assert np.interp(end, times, levels) == pytest.approx(sense * (target + 40 * MV))


def test_step_command_fails_outside_signoff(tmp_path):
    done = subprocess.run([sys.executable, "-m", "measure.step"], cwd=ROOT, capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})
    assert done.returncode != 0 and "=" not in done.stdout
