"""Tests of the datasheet's reading of a sign-off run."""

import json
import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "datasheet"
CORNERS = {"tt": {}, "ss_cold": {}, "ss_hot": {}, "ff_hot": {}, "ff_cold": {}}

# Load the script as a module, which imports matplotlib only when it draws
spec = importlib.util.spec_from_file_location("datasheet", ROOT / "scripts" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)
DatasheetError, Entry = datasheet.DatasheetError, datasheet.Entry


def entries(pairs, row="delay"):
    """Entries from (where, value) pairs."""
    found = []
    for where, value in pairs:
        corner, _, sample = where.partition(" sample ")
        found.append(Entry(row, where, corner, int(sample) if sample else None, value, "ns"))
    return found


def garble(tmp_path, name, old, new):
    """A copy of a case with one piece of text replaced."""
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# values.csv
def test_values_are_read_by_row_corner_and_sample():
    values = datasheet.read_values(CASES / "values.csv", CORNERS)
    assert sorted(values) == ["bias_loop", "delay", "delay_seeds", "threshold_trimmed"]
    delay = {entry.corner: entry.value for entry in values["delay"]}
    assert delay == {"tt": 2.5, "ss_cold": 4.75, "ss_hot": 3.0, "ff_hot": 1.25, "ff_cold": 2.0}
    seeds = values["delay_seeds"]
    assert [(entry.corner, entry.sample, entry.folder) for entry in seeds[1:3]] == [
        ("ss_hot", 2, "ss_hot_sample_2"), ("ss_cold", 1, "ss_cold_sample_1")]
    assert values["threshold_trimmed"][0].unit == "mV"


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(DatasheetError, match="can't be read"):
        datasheet.read_values(tmp_path / "values.csv", CORNERS)


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "first line"),
    ("delay,ss_cold,4.75,ns", "delay,ss_cold,4.7.5,ns", "not a number"),
    ("delay,ss_hot,3.0,ns", "delay,ss_hot,nan,ns", "not finite"),
    ("delay,ff_hot,1.25,ns,schematic", "delay,ff_hot,1.25,ns", "fields"),
    ("delay,ff_cold,2.0", "delay,nokit_cold,2.0", "known corner"),
    ("bias_loop,tt,9.0,dB", "bias_loop,tt,9.0,", "known corner"),
    ("threshold_trimmed,tt sample 2", "threshold_trimmed,tt sample two", "known corner"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(garble(tmp_path, "values.csv", old, new), CORNERS)


def test_values_with_no_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError, match="no values"):
        datasheet.read_values(path, CORNERS)


# Minimum, typical and maximum
@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_least_typical_and_greatest_in_both_orders(order):
    pairs = [("tt", 2.5), ("ss_cold", 4.75), ("ss_hot", 3.0), ("ff_hot", 1.25), ("ff_cold", 2.0)][::order]
    summary = datasheet.summarize(entries(pairs), high=8)
    assert summary["least"].corner == "ff_hot" and summary["least"].value == 1.25
    assert summary["greatest"].corner == "ss_cold" and summary["greatest"].value == 4.75
    assert summary["typical"] == 2.5 and summary["typical_note"] == ""
    assert summary["worst"].corner == "ss_cold"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_a_lower_limit_is_the_least_in_both_orders(order):
    pairs = [("tt", 9.0), ("ss_cold", 8.5), ("ff_hot", 9.5)][::order]
    summary = datasheet.summarize(entries(pairs, "bias_loop"), low=3)
    assert summary["worst"].corner == "ss_cold" and summary["worst"].value == 8.5


@pytest.mark.parametrize("order", [1, -1])
def test_typical_of_tt_seeds_is_their_median_in_both_orders(order):
    pairs = [("tt sample 1", 1.5), ("tt sample 2", 0.5), ("tt sample 3", 2.5), ("tt sample 4", 9.0)][::order]
    summary = datasheet.summarize(entries(pairs), high=10)
    assert summary["typical"] == pytest.approx(2.0)
    assert summary["typical_note"] == "median of 4"
    assert summary["worst"].where == "tt sample 4"


def test_a_row_away_from_tt_has_no_typical():
    summary = datasheet.summarize(entries([("ss_hot sample 1", 3.25), ("ss_cold sample 1", 5.0)]), high=8)
    assert summary["typical"] is None
    assert summary["greatest"].where == "ss_cold sample 1"


def test_conditions_name_corners_and_seeds():
    values = datasheet.read_values(CASES / "values.csv", CORNERS)
    assert datasheet.conditions(values["delay"], 5) == "every corner"
    assert datasheet.conditions(values["bias_loop"], 5) == "tt, ss_cold and ff_hot"
    assert datasheet.conditions(values["threshold_trimmed"], 5) == "tt, 3 seeds"
    assert datasheet.conditions(values["delay_seeds"], 5) == "ss_hot and ss_cold, 2 seeds each"


# Trim logs
def test_trim_log_keeps_edges_and_trim_apart():
    figures = datasheet.read_trim_log(CASES / "command.log")
    assert (figures["rise_code"], figures["fall_code"]) == (9, 3)
    assert figures["rise_mv"] == 42.5 and figures["fall_mv"] == -39.0
    assert figures["untrimmed_rise_mv"] == 45.0 and figures["untrimmed_fall_mv"] == -65.0
    assert figures["error_mv"] == 2.5 and figures["untrimmed_error_mv"] == 25.0


@pytest.mark.parametrize("old, new, message", [
    ("fall_mv = -39.000\n", "", "no fall_mv"),
    ("rise_mv = 42.500", "rise_mv = 42,5", "not a number"),
    ("fall_code = 3", "fall_code = 32", "not a code"),
    ("rise_code = 9", "rise_code = 9.5", "not a code"),
])
def test_garbled_trim_log_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_trim_log(garble(tmp_path, "command.log", old, new))


def trim_run(tmp_path, folders):
    for name in folders:
        (tmp_path / name).mkdir()
        shutil.copy(CASES / "command.log", tmp_path / name / "command.log")
    return tmp_path


def test_trim_records_must_match_the_values(tmp_path):
    records = datasheet.read_trim(trim_run(tmp_path, ["tt_sample_1", "ff_hot_sample_2"]), CORNERS)
    assert sorted(records) == [("ff_hot", 2), ("tt", 1)]
    rows = [{"name": "threshold_trimmed", "figure": "trim.error_mv"}]
    datasheet.check_trim(records, {"threshold_trimmed": entries([("tt sample 1", 2.5)], "threshold_trimmed")}, rows)
    with pytest.raises(DatasheetError, match="values.csv has 2.6"):
        datasheet.check_trim(records, {"threshold_trimmed": entries([("tt sample 1", 2.6)])}, rows)
    with pytest.raises(DatasheetError, match="no trim record"):
        datasheet.check_trim(records, {"threshold_trimmed": entries([("tt sample 3", 2.5)])}, rows)


def test_trim_folder_without_a_log_fails(tmp_path):
    run = trim_run(tmp_path, ["tt_sample_1"])
    (run / "tt_sample_2").mkdir()
    with pytest.raises(DatasheetError, match="can't be read"):
        datasheet.read_trim(run, CORNERS)


def test_missing_trim_records_fail(tmp_path):
    with pytest.raises(DatasheetError, match="no records of the trim bench"):
        datasheet.read_trim(tmp_path / "trim", CORNERS)


# Sources
def deck(tmp_path, name, case):
    folder = tmp_path / name
    folder.mkdir()
    shutil.copy(CASES / case, folder / "cells.spice")
    return folder


def test_source_follows_the_extracted_front_end(tmp_path):
    label, kinds = datasheet.source("link.delay_ns", [deck(tmp_path, "tt", "cells_link.spice")])
    assert label == "extracted"
    assert kinds == {"frontend": "extracted", "tx": "schematic", "postamp": "schematic", "bias": "schematic"}
    assert datasheet.describe(label, kinds).startswith("the front end from its Magic extraction")


def test_source_of_a_schematic_front_end_is_schematic(tmp_path):
    path = garble(tmp_path, "cells_link.spice", "* frontend, extracted by Magic", "* frontend")
    folder = tmp_path / "tt"
    folder.mkdir()
    path.rename(folder / "cells.spice")
    assert datasheet.source("link.delay_ns", [folder])[0] == "schematic"


def test_source_of_a_block_alone(tmp_path):
    label, kinds = datasheet.source("loop.bias_margin_db", [deck(tmp_path, "tt", "cells_bias.spice")])
    assert label == "schematic, bias block alone"
    assert datasheet.describe(label, kinds) == "the bias block alone, simulated from its schematic"
    assert datasheet.source("model.delay_error_pct", [])[0] == "model"


def test_source_fails_on_a_missing_deck_or_decks_that_disagree(tmp_path):
    with pytest.raises(DatasheetError, match="can't be read"):
        datasheet.source("link.delay_ns", [tmp_path])
    extracted = deck(tmp_path, "tt", "cells_link.spice")
    with pytest.raises(DatasheetError, match="holds no front end"):
        datasheet.source("link.delay_ns", [deck(tmp_path, "ss_cold", "cells_bias.spice")])
    schematic = tmp_path / "ff_hot"
    schematic.mkdir()
    garble(tmp_path, "cells_link.spice", "* frontend, extracted by Magic", "* frontend").rename(
        schematic / "cells.spice")
    with pytest.raises(DatasheetError, match="disagree"):
        datasheet.source("link.delay_ns", [extracted, schematic])


# Report, pending list and model records
def test_report_gives_status_and_stretch_rows():
    _, statuses = datasheet.read_report(CASES / "report.json")
    values = datasheet.read_values(CASES / "values.csv", CORNERS)
    seeds = datasheet.summarize(values["delay_seeds"], high=5)
    assert datasheet.status_text("delay", statuses, seeds) == "met"
    assert datasheet.status_text("delay_seeds", statuses, seeds) == "missed at ss_cold sample 2, pending"
    assert datasheet.status_text("model_delay", statuses, None) == "not measured, pending"
    assert datasheet.status_text("rate_100mbps", statuses, seeds) == "met, stretch"
    assert datasheet.status_text("threshold_untrimmed", statuses, seeds) == "reported"
    with pytest.raises(DatasheetError, match="judges no row"):
        datasheet.status_text("function", statuses, seeds)


@pytest.mark.parametrize("old, new, message", [
    ('"verdict": "OPEN",', '"verdict": "OPEN"', "not JSON"),
    ('"items"', '"entries"', "no spec check"),
    ('"status": "pass"', '"status": "maybe"', "status"),
])
def test_garbled_report_fails(tmp_path, old, new, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(garble(tmp_path, "report.json", old, new))


def test_pending_list_is_read_by_key(tmp_path):
    path = tmp_path / "pending"
    path.write_text("link:spec:model_delay   the model is not built yet\n\nmodel  not written\n")
    assert datasheet.read_pending(path) == [("link:spec:model_delay", "the model is not built yet"),
                                            ("model", "not written")]
    assert datasheet.read_pending(tmp_path / "none") == []
    path.write_text("faults\n")
    with pytest.raises(DatasheetError, match="no reason"):
        datasheet.read_pending(path)


def test_missing_model_records_are_reported_not_failed(tmp_path):
    reason = datasheet.model_records(tmp_path / "model")
    assert "no records of the model bench" in reason
    (tmp_path / "model" / "tt").mkdir(parents=True)
    with pytest.raises(DatasheetError, match="wrote no model_prbs7.raw, transistors.dat"):
        datasheet.model_records(tmp_path / "model")


def test_generated_table_names_its_run_and_shows_the_missing_model(tmp_path):
    values = datasheet.read_values(CASES / "values.csv", CORNERS)
    _, statuses = datasheet.read_report(CASES / "report.json")
    rows = [{"name": "delay", "figure": "link.delay_ns", "max": 8, "unit": "ns", "about": "delay"},
            {"name": "model_delay", "figure": "model.delay_error_pct", "max": 15, "unit": "%",
             "about": "model's delay"}]
    spec = tmp_path / "spec"
    (spec / "link").mkdir(parents=True)
    for corner in CORNERS:
        deck(spec / "link", corner, "cells_link.spice")
    judged = [datasheet.judge(row, values, spec, statuses) | {"own": False} for row in rows]
    data = {"name": "the run under test", "run": tmp_path, "verdict": "OPEN", "rows": judged, "corners": CORNERS,
            "model_skipped": "the run holds no records of the model bench", "frontend_checks": {
                "drc": {"status": "pass", "items": []}, "lvs": {"status": "pass", "items": []}},
            "area": 1000.0, "frontend_rows": [], "frontend_verdict": "PASS", "pending": []}
    path = tmp_path / "table.rst"
    captions = {name: f"{name} of the run under test" for name in ("waves", "timing", "enable", "thresholds")}
    datasheet.write_table(data, captions, path)
    text = path.read_text()
    assert text.startswith(".. Generated by scripts/datasheet.py from the sign-off run in")
    assert "the run under test" in text.splitlines()[0]
    assert "**The model rows are not measured and the model figure is not drawn,**" in text
    assert "**The figure is not drawn,** because the run holds no records of the model bench." in text
    assert "     - 1.25\n     - 2.5\n     - 4.75\n" in text
    assert "not measured, pending" in text
    assert ".. figure:: datasheet_waves.png" in text and "datasheet_model.png" not in text
    with pytest.raises(DatasheetError, match="no caption"):
        datasheet.write_table(data, {}, path)


def test_record_text_is_escaped_for_the_document():
    assert datasheet.rst("largest |vgd| or |vgs|") == r"largest \|vgd\| or \|vgs\|"
    assert datasheet.rst("*bold* and `role` in run_") == r"\*bold\* and \`role\` in run\_"
    assert datasheet.rst("enable_time_seeds at ff_cold") == "enable_time_seeds at ff_cold"


def test_trim_folder_other_than_a_sample_fails(tmp_path):
    run = trim_run(tmp_path, ["tt_sample_1"])
    assert list(datasheet.read_trim(run, CORNERS)) == [("tt", 1)]
    (run / "searches").mkdir()
    with pytest.raises(DatasheetError, match="not a sample folder"):
        datasheet.read_trim(run, CORNERS)


def test_enable_records_are_the_nominal_phases_in_order(tmp_path):
    for name in ("enable_9_9_2.dat", "enable_9_9_1.dat", "enable_2_2_1.dat", "enable_10_10_1.dat", "enable_9_9_1.sp"):
        (tmp_path / name).write_text("time v(pd1)\n")
    assert [path.name for path in datasheet.enable_records(tmp_path)] == ["enable_9_9_1.dat", "enable_9_9_2.dat"]
    with pytest.raises(datasheet.DatasheetError):
        datasheet.enable_records(tmp_path / "missing")


# A row's at settings follow the corner in values.csv
def test_values_with_at_settings_keep_their_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npoweron_errors,tt din_start=1,0.0,bits,schematic\n"
                    "poweron_slow_recovery,ss_cold ramp_us=10,26.88,ns,schematic\n")
    values = datasheet.read_values(path, CORNERS)
    assert values["poweron_errors"][0].corner == "tt"
    assert values["poweron_slow_recovery"][0].corner == "ss_cold"
    assert values["poweron_slow_recovery"][0].value == pytest.approx(26.88)
    assert values["poweron_errors"][0].folder == "tt_din_start_1"
    assert values["poweron_slow_recovery"][0].folder == "ss_cold_ramp_us_10"


def test_values_with_a_garbled_setting_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\npoweron_errors,tt din_start,0.0,bits,schematic\n")
    with pytest.raises(DatasheetError, match="known corner"):
        datasheet.read_values(path, CORNERS)


# A row whose runs gave no value keeps the count of those runs
def test_row_with_runs_that_gave_no_value_is_missed(tmp_path):
    report = {"checks": {"spec": {"items": [
        {"name": "enable_time_codes", "status": "error", "pending": "codes (31,31)",
         "text": "1 of 1 runs gave no value: at ss_cold, the command exited with 1"}], "notes": []}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    _, statuses = datasheet.read_report(path)
    assert datasheet.status_text("enable_time_codes", statuses, None) == "missed, 1 of 1 runs gave no value, pending"


def test_error_without_its_count_fails(tmp_path):
    report = {"checks": {"spec": {"items": [{"name": "a", "status": "error", "text": "crashed"}], "notes": []}}}
    path = tmp_path / "report.json"
    path.write_text(json.dumps(report))
    with pytest.raises(DatasheetError, match="count"):
        datasheet.read_report(path)
