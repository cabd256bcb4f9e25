import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("ci_time", ROOT / "scripts" / "ci_time.py")
ci_time = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ci_time)

CORNERS = [{"name": "tt", "process": "tt"}, {"name": "ss_cold", "process": "ss"}, {"name": "ff_hot", "process": "ff"}]


def merged(rows, faults=()):
    benches = {row["figure"].split(".")[0] for row in rows}
    return {"spec": rows, "corner": CORNERS, "bench": [{"name": name} for name in benches], "fault": list(faults)}


def test_rows_on_one_bench_share_their_runs():
    rows = [{"name": "a", "figure": "link.errors"}, {"name": "b", "figure": "link.delay_ns"},
            {"name": "c", "figure": "link.errors", "corners": ["tt"]}]
    totals, _ = ci_time.count(merged(rows))
    assert totals == {"link": 3}


def test_samples_run_at_the_typical_corner_unless_corners_are_named():
    rows = [{"name": "a", "figure": "trim.error_mv", "samples": 20},
            {"name": "b", "figure": "trim.error_mv", "samples": 20, "corners": ["ss_cold", "ff_hot"]}]
    totals, _ = ci_time.count(merged(rows))
    assert totals == {"trim": 60}


def test_each_setting_of_at_is_its_own_run():
    rows = [{"name": "a", "figure": "poweron.errors", "corners": ["tt", "ff_hot"], "at": {"din_start": 1}},
            {"name": "b", "figure": "poweron.errors", "corners": ["ss_cold"], "at": {"ramp_us": [1, 10]}}]
    totals, _ = ci_time.count(merged(rows))
    assert totals == {"poweron": 4}


def test_fault_reruns_its_row_at_every_corner():
    rows = [{"name": "hyst", "figure": "reset_trip.hysteresis_mv"}]
    _, faults = ci_time.count(merged(rows, [{"name": "slip", "fails": "spec:hyst"}]))
    assert faults == {"slip": ("reset_trip", 3)}


def test_fault_on_a_missing_row_fails():
    with pytest.raises(SystemExit):
        ci_time.count(merged([{"name": "a", "figure": "link.errors"}], [{"name": "slip", "fails": "spec:b"}]))


def test_table_adds_runs_times_seconds_and_fails_on_a_missing_time():
    lines, total = ci_time.table({"link": 25, "trim": 100}, {"slip": ("link", 5)}, {"link": 48.0, "trim": 12.0})
    assert total == pytest.approx((25 * 48 + 100 * 12 + 5 * 48) / 60)
    assert lines[-1].startswith("total")
    with pytest.raises(SystemExit):
        ci_time.table({"link": 25}, {}, {})


def test_configuration_counts_the_link():
    totals, faults = ci_time.count(ci_time.configuration())
    assert totals["trim"] == 20 and totals["link"] == 25 and totals["enable_short"] == 40
    assert totals["link_trimmed"] == 10 and totals["enable_short_trimmed"] == 20
    assert set(faults) == {"hysteresis_switch_on_pdb", "restore_pullup_long"}
