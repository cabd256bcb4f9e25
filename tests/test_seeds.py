import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("seeds", ROOT / "scripts" / "seeds.py")
seeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(seeds)

VALUES = """row,where,value,unit,netlist
threshold_trimmed,ss_cold sample 1,4.0,mV,schematic
threshold_trimmed,ss_cold sample 2,12.0,mV,schematic
threshold_trimmed,ss_cold sample 3,8.0,mV,schematic
threshold_trimmed,ff_hot sample 1,30.0,mV,schematic
threshold_untrimmed,ss_cold sample 1,20.5,mV,schematic
enable_time,ss_cold,120.3,ns,schematic
"""


def test_values_are_read_by_row_and_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES)
    found = seeds.read_values(path, ["threshold_trimmed", "threshold_untrimmed"], "ss_cold")
    assert found == {"threshold_trimmed": {1: 4.0, 2: 12.0, 3: 8.0}, "threshold_untrimmed": {1: 20.5}}


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(seeds.SeedsError):
        seeds.read_values(tmp_path / "none.csv", ["threshold_trimmed"], "ss_cold")
    path = tmp_path / "values.csv"
    path.write_text("name;value\nthreshold_trimmed;4\n")
    with pytest.raises(seeds.SeedsError):
        seeds.read_values(path, ["threshold_trimmed"], "ss_cold")


def test_unreadable_value_is_a_failure(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.replace("12.0", "failed"))
    found = seeds.read_values(path, ["threshold_trimmed"], "ss_cold")
    assert found["threshold_trimmed"][2] is None


@pytest.mark.parametrize("order", [(4.0, 12.0, 8.0), (12.0, 8.0, 4.0)])
def test_distribution_of_known_values_in_both_orders(order):
    found = seeds.distribution(dict(enumerate(order, 1)), 3, high=10)
    assert found["mean"] == pytest.approx(8.0) and found["sigma"] == pytest.approx(4.0)
    assert found["worst"] == 12.0 and found["over"] == pytest.approx(1 / 3) and found["failures"] == 0


def test_lower_limit_takes_the_least_as_worst():
    found = seeds.distribution({1: 5.0, 2: 2.0}, 2, low=3)
    assert found["worst"] == 2.0 and found["over"] == pytest.approx(0.5)


def test_failed_and_missing_samples_count_over_the_limit():
    found = seeds.distribution({1: 4.0, 2: None}, 4, high=10)
    assert found["failures"] == 3 and found["count"] == 1 and found["over"] == pytest.approx(0.75)
    nothing = seeds.distribution({}, 2, high=10)
    assert nothing["failures"] == 2 and nothing["mean"] is None


def test_reported_row_has_no_share():
    assert seeds.distribution({1: 4.0, 2: 6.0}, 2)["over"] is None


# Runs read back from an earlier run of the script, and runs left out
def test_reused_run_is_read_from_its_folder_and_a_missing_one_fails(tmp_path):
    folder = tmp_path / "trim_ss_cold" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text(VALUES)
    assert seeds.reused("trim", "ss_cold", tmp_path) == folder / "values.csv"
    with pytest.raises(SystemExit):
        seeds.reused("trim", "ff_hot", tmp_path)


def test_document_lists_runs_not_made_and_reused(tmp_path):
    found = seeds.distribution({1: 4.0, 2: 12.0}, 2, None, 10)
    path = tmp_path / "seeds.rst"
    seeds.write({("trim", "ss_cold", "threshold_trimmed", 2): (found, (None, 10))}, path, 0.0, "abc1234",
                ["link at ss_cold with 100 seeds"], ["trim_ss_cold"])
    text = path.read_text()
    assert "Not run: link at ss_cold with 100 seeds." in text
    assert "trim_ss_cold were read from an earlier run" in text
    assert "50.0 %" in text


def test_trim_logs_give_each_sample_and_count_a_missing_one_as_failed(tmp_path):
    for sample, text in ((1, "error_mv = 3.786\nuntrimmed_error_mv = 7.119\n"), (2, "Error: Dout reads low\n"),
                         (3, "error_mv = 9.5\nuntrimmed_error_mv = 2.0\n")):
        folder = tmp_path / "spec" / "trim" / f"ss_cold_sample_{sample}"
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    found = seeds.read_trim_logs(tmp_path, ["threshold_trimmed", "threshold_untrimmed"], "ss_cold", 4)
    assert found["threshold_trimmed"] == {1: 3.786, 2: None, 3: 9.5, 4: None}
    assert found["threshold_untrimmed"] == {1: 7.119, 2: None, 3: 2.0, 4: None}
