"""Datasheet figures and table from a sign-off run."""

import argparse
import csv
import json
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import MeasureError, raw, waves
from measure.decks import NOMINAL
from measure.edges import first_crossing

GENERATOR = "scripts/datasheet.py"
LIMITS = ROOT / "signoff" / "link.limits.toml"
CONFIG = ROOT / "signoff" / "link.toml"
FRONTEND_CONFIG = ROOT / "signoff" / "frontend.toml"
PENDING = ROOT / "signoff" / "pending"
TABLE = "datasheet_figures.rst"
LAYOUT_PNG = "frontend_layout.png"
MAX_PNG_BYTES = 100_000
NS = 1e-9

PNG = {
    "blocks": "datasheet_blocks.png",
    "waves": "datasheet_waves.png",
    "timing": "datasheet_timing.png",
    "enable": "datasheet_enable.png",
    "thresholds": "datasheet_thresholds.png",
    "model": "datasheet_model.png",
}

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
# A corner, its sample, and the settings of a row's at (as "ramp_us=10"), which signoff appends
WHERE = re.compile(r"(?P<corner>\w+)(?: sample (?P<sample>\d+))?(?P<at>(?: \w+=[^\s,]+)*)")
PRINTED = re.compile(r"^(\w+) = (\S+)$")
STRETCH_NOTE = re.compile(r"^stretch row (\w+), (met|missed|measured|not measured)\b")

# Figures taken from one block alone, whatever else the deck holds
ALONE = {"loop.bias_margin_db": ("bias", "bias block"),
         "startup.postamp_ns": ("postamp", "post-amplifier"),
         "reset_trip.rising_v": ("bias", "bias block"),
         "reset_trip.falling_v": ("bias", "bias block"),
         "reset_trip.hysteresis_mv": ("bias", "bias block")}

NAMES = {"frontend": "the front end", "tx": "the transmitter", "postamp": "the post-amplifier",
         "bias": "the bias block", "sky130_fd_sc_hd__buf_2": "the kit's Din buffer"}

TRIM_KEYS = ["rise_code", "fall_code", "rise_mv", "fall_mv", "error_mv", "untrimmed_rise_mv", "untrimmed_fall_mv",
             "untrimmed_error_mv"]
CODE_TOP = 31
TRIM_CORNER = re.compile(r"^((?:error_mv_\w+)|corners_error_mv) = (\S+)\s*$")

# values.csv and the command logs both print three decimals
RECORD_TOLERANCE = 0.0015

# Records of the model bench that the comparison figure reads: file, Din vector, Dout vector against vss_rx
MODEL_BENCH = "model"
MODEL_CORNER = "tt"
MODEL_WAVES = {"model": ("model_prbs7.raw", "v(din)", "dout_rx"),
               "transistors": ("transistors.dat", "v(din)", "v(dout,vss_rx)")}

LINK_WINDOW = (180 * NS, 780 * NS)
ZOOM = 12 * NS
ENABLE_WINDOW = (-20 * NS, 180 * NS)
ENABLE_RECORDS = f"enable_{NOMINAL}_{NOMINAL}_[0-9]*.dat"
BLUE, RED, GREEN, ORANGE, GREY = "#34558b", "#c0392b", "#27ae60", "#e67e22", "0.45"


class DatasheetError(Exception):
    """A record that the datasheet needs is missing or can't be read."""


@dataclass
class Entry:
    row: str
    where: str
    corner: str
    sample: int | None
    value: float
    unit: str
    at: str = ""

    @property
    def folder(self):
        """The run folder: the corner, its sample, and each setting of at as _name_value."""
        base = self.corner if self.sample is None else f"{self.corner}_sample_{self.sample}"
        return base + "".join("_" + setting.replace("=", "_") for setting in self.at.split())


def progress(text):
    print(f"datasheet: {text}", file=sys.stderr)


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise DatasheetError(f"{path}: can't be read ({problem.strerror or problem})") from None


# Records of the run
def read_values(path, corners):
    """{row: [Entry]} from signoff's values.csv, failing on any line that it can't take."""
    rows = list(csv.reader(read_text(path).splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the first line is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, fields in enumerate(rows[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields where the header names {len(VALUES_HEADER)}")
        row, where, text, unit, _ = fields
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: the value {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: the value {text!r} is not finite")
        place = WHERE.fullmatch(where)
        if not row or not unit or not place or place["corner"] not in corners:
            raise DatasheetError(f"{path}:{number}: no row, unit or known corner in {','.join(fields)!r}")
        sample = int(place["sample"]) if place["sample"] else None
        found.setdefault(row, []).append(Entry(row, where, place["corner"], sample, value, unit, place["at"]))
    if not found:
        raise DatasheetError(f"{path}: no values")
    return found


def read_printed(path, keys):
    """{key: value} of the 'key = value' lines that a bench printed, failing on a missing or garbled key."""
    printed = {}
    for line in read_text(path).splitlines():
        match = PRINTED.match(line.strip())
        if match:
            printed[match[1]] = match[2]
    found = {}
    for key in keys:
        if key not in printed:
            raise DatasheetError(f"{path}: no {key}")
        try:
            found[key] = float(printed[key])
        except ValueError:
            raise DatasheetError(f"{path}: {key} = {printed[key]!r} is not a number") from None
        if not math.isfinite(found[key]):
            raise DatasheetError(f"{path}: {key} = {printed[key]!r} is not finite")
    return found


def read_trim_log(path):
    """Codes and thresholds (mV) of one sample from the trim bench's command log."""
    figures = read_printed(path, TRIM_KEYS)
    # A run at tt also reads the same part at the other corners, and prints each error and their worst
    for line in read_text(path).splitlines():
        match = TRIM_CORNER.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise DatasheetError(f"{path}: {match[1]} = {match[2]!r} is not a number") from None
    for key in ("rise_code", "fall_code"):
        code = figures[key]
        if code != int(code) or not 0 <= code <= CODE_TOP:
            raise DatasheetError(f"{path}: {key} = {code} is not a code of 0 to {CODE_TOP}")
        figures[key] = int(code)
    return figures


def read_trim(folder, corners):
    """{(corner, sample): figures} of every sample folder of the trim bench."""
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no records of the trim bench")
    found = {}
    for sample in sorted(folder.iterdir()):
        match = re.fullmatch(r"(\w+?)_sample_(\d+)", sample.name)
        if not sample.is_dir() or not match or match[1] not in corners:
            raise DatasheetError(f"{sample}: not a sample folder of a known corner")
        found[(match[1], int(match[2]))] = read_trim_log(sample / "command.log")
    if not found:
        raise DatasheetError(f"{folder}: no sample folders")
    return found


def check_trim(records, values, rows):
    """Fail unless every trim value of values.csv is the one that its sample's log printed."""
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench != "trim":
            continue
        for entry in values.get(row["name"], []):
            record = records.get((entry.corner, entry.sample))
            if record is None:
                raise DatasheetError(f"no trim record for {row['name']} at {entry.where}")
            if abs(record[figure] - entry.value) > RECORD_TOLERANCE:
                raise DatasheetError(f"{row['name']} at {entry.where}: values.csv has {entry.value}, "
                                     f"the command log {record[figure]}")


def read_cells(path):
    """{cell: 'extracted' or 'schematic'} of the cells that signoff wrote for one deck."""
    text = read_text(path)
    extracted = set(re.findall(r"^\* (\S+), extracted by Magic\s*$", text, re.MULTILINE))
    cells = re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE | re.IGNORECASE)
    if not cells:
        raise DatasheetError(f"{path}: no subcircuit")
    return {cell: "extracted" if cell in extracted else "schematic" for cell in cells}


def source(figure, folders):
    """Label ('model', 'schematic' or 'extracted', with the block where it stands alone) and {cell: kind}."""
    if figure.split(".", 1)[0] == MODEL_BENCH:
        return "model", {}
    if not folders:
        raise DatasheetError(f"{figure}: no deck to read the source from")
    labels, kinds = set(), {}
    for folder in folders:
        cells = read_cells(folder / "cells.spice")
        if figure in ALONE:
            block, words = ALONE[figure]
            if block not in cells:
                raise DatasheetError(f"{folder}: the deck of {figure} holds no {block}")
            cells = {block: cells[block]}
            labels.add(f"{cells[block]}, {words} alone")
        elif "frontend" in cells:
            labels.add(cells["frontend"])
        else:
            raise DatasheetError(f"{folder}: the deck of {figure} holds no front end")
        for cell, kind in cells.items():
            if kinds.setdefault(cell, kind) != kind:
                raise DatasheetError(f"{figure}: its decks disagree on whether {cell} is extracted")
    if len(labels) > 1:
        raise DatasheetError(f"{figure}: its decks disagree on the source ({', '.join(sorted(labels))})")
    return labels.pop(), kinds


def join(names):
    names = [NAMES.get(name, name) for name in names]
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def describe(label, kinds):
    """What a source label stands for, as part of a sentence."""
    if label == "model":
        return "the Verilog-A model"
    alone = re.fullmatch(r"(\w+), (.+) alone", label)
    if alone:
        return f"the {alone[2]} alone, simulated from its {'extraction' if alone[1] == 'extracted' else 'schematic'}"
    parts = []
    extracted = [cell for cell, kind in kinds.items() if kind == "extracted"]
    schematic = [cell for cell, kind in kinds.items() if kind == "schematic"]
    if extracted:
        parts.append(f"{join(extracted)} from {'its' if len(extracted) == 1 else 'their'} Magic extraction "
                     "(capacitance only)")
    if schematic:
        parts.append(f"{join(schematic)} from {'its schematic' if len(schematic) == 1 else 'their schematics'}")
    return ", and ".join(parts)


def read_report(path):
    """The report and {row: (status, pending reason or None)} of its spec check, stretch rows included."""
    try:
        report = json.loads(read_text(path))
        spec = report["checks"]["spec"]
        items, notes = spec["items"], spec["notes"]
    except json.JSONDecodeError as problem:
        raise DatasheetError(f"{path}: not JSON ({problem.msg} at line {problem.lineno})") from None
    except (KeyError, TypeError):
        raise DatasheetError(f"{path}: no spec check with items and notes") from None
    found = {}
    for item in items:
        if item.get("status") not in ("pass", "fail", "error"):
            raise DatasheetError(f"{path}: row {item.get('name')} has the status {item.get('status')!r}")
        if item["status"] == "error":
            # Some runs gave no value; keep how many, which the report's text opens with
            runs = re.match(r"(\d+ of \d+ runs gave no value)", item.get("text", ""))
            if not runs:
                raise DatasheetError(f"{path}: row {item['name']} has an error without its count of runs")
            found[item["name"]] = ("error", item.get("pending"), runs[1])
            continue
        found[item["name"]] = (item["status"], item.get("pending"))
    for note in notes:
        match = STRETCH_NOTE.match(note)
        if match:
            found[match[1]] = ("stretch " + match[2], None)
    return report, found


def read_pending(path):
    """[(key, reason)] of the pending list; a missing list has no rows."""
    if not path.exists():
        return []
    rows = []
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise DatasheetError(f"{path}:{number}: a key with no reason")
        rows.append((parts[0], parts[1].strip()))
    return rows


def read_toml(path, key):
    try:
        found = tomllib.loads(read_text(path)).get(key, [])
    except tomllib.TOMLDecodeError as problem:
        raise DatasheetError(f"{path}: {problem}") from None
    return found


def read_corners(path):
    corners = read_toml(path, "corner")
    if not corners:
        raise DatasheetError(f"{path}: no corner")
    return {corner["name"]: corner for corner in corners}


# Minimum, typical and maximum
def summarize(entries, low=None, high=None):
    """Least, typical and greatest of a row's values, and its worst entry against its limit."""
    if not entries:
        raise DatasheetError("a row with no values has no summary")
    least = min(entries, key=lambda entry: entry.value)
    greatest = max(entries, key=lambda entry: entry.value)
    nominal = [entry.value for entry in entries if entry.corner == "tt" and entry.sample is None]
    seeds = [entry.value for entry in entries if entry.corner == "tt" and entry.sample is not None]
    if nominal:
        typical, note = nominal[0], ""
    elif seeds:
        typical, note = statistics.median(seeds), f"median of {len(seeds)}"
    else:
        typical, note = None, ""
    worst = least if low is not None and high is None else greatest
    return {"least": least, "typical": typical, "typical_note": note, "greatest": greatest, "worst": worst}


def conditions(entries, every):
    """Where a row was run: its corners and, for mismatch rows, the seeds at each."""
    corners = list(dict.fromkeys(entry.corner for entry in entries))
    seeds = {corner: sum(entry.corner == corner and entry.sample is not None for entry in entries)
             for corner in corners}
    names = corners[0] if len(corners) == 1 else ", ".join(corners[:-1]) + " and " + corners[-1]
    if not any(seeds.values()):
        return "every corner" if len(corners) == every else names
    counts = set(seeds.values())
    if len(counts) == 1:
        return f"{names}, {counts.pop()} seeds" + (" each" if len(corners) > 1 else "")
    return ", ".join(f"{corner} ({seeds[corner]} seeds)" for corner in corners)


def fmt(value):
    if value is None:
        return ""
    if abs(value) >= 1e4:
        return f"{value:,.0f}"
    return f"{value:.4g}"


def limit_text(row):
    if "max" in row:
        return f"at most {fmt(row['max'])}"
    if "min" in row:
        return f"at least {fmt(row['min'])}"
    return "none"


def status_text(name, statuses, summary):
    """The row's status in the run's report, with the worst place of a miss."""
    if name not in statuses:
        raise DatasheetError(f"the report judges no row {name}")
    status, pending = statuses[name][:2]
    suffix = ", pending" if pending else ""
    if status == "error":
        return f"missed, {statuses[name][2]}{suffix}"
    if status == "pass":
        return "met"
    if status == "fail":
        return f"missed at {summary['worst'].where}{suffix}" if summary else f"not measured{suffix}"
    where = f" at {summary['worst'].where}" if summary else ""
    return {"stretch met": "met, stretch", "stretch missed": f"missed{where}, stretch",
            "stretch measured": "reported", "stretch not measured": "not measured, stretch"}[status]


def judge(row, values, spec, statuses):
    """A row of the table: its values, summary, source and status."""
    entries = values.get(row["name"], [])
    bench = row["figure"].split(".", 1)[0]
    folders = [spec / bench / entry.folder for entry in entries]
    if not entries and bench != MODEL_BENCH:
        if statuses.get(row["name"], ("",))[0] not in ("error", "stretch not measured"):
            raise DatasheetError(f"the run has no value of row {row['name']} ({row['figure']})")
        # A row whose every run gave no value takes its source from the bench's run folders
        folders = sorted(path for path in (spec / bench).glob("*") if path.is_dir())
    for folder in folders:
        if not folder.is_dir():
            raise DatasheetError(f"{folder}: no records of {row['name']}")
    summary = summarize(entries, row.get("min"), row.get("max")) if entries else None
    label, kinds = source(row["figure"], folders)
    return {"row": row, "entries": entries, "summary": summary, "source": label, "kinds": kinds,
            "status": status_text(row["name"], statuses, summary)}


def model_records(folder):
    """None where the model's records are in the run, or the reason why the model figure is not drawn."""
    if not folder.is_dir():
        return f"the run holds no records of the model bench ({folder} does not exist)"
    missing = [name for name, _, _ in MODEL_WAVES.values() if not (folder / MODEL_CORNER / name).is_file()]
    if missing:
        raise DatasheetError(f"{folder / MODEL_CORNER}: the model bench wrote no {', '.join(missing)}")
    return None


# Collected run
def collect(run, run_name):
    """Everything that the table and the figures need, read and checked before anything is written."""
    run = Path(run)
    link, frontend = run / "link", run / "frontend"
    if not link.is_dir():
        raise DatasheetError(f"{run}: no link folder, so this is not the folder of a whole sign-off run")
    corners = read_corners(LIMITS)
    progress(f"reading {link / 'spec' / 'values.csv'}")
    values = read_values(link / "spec" / "values.csv", corners)
    report, statuses = read_report(link / "report.json")
    if "verdict" not in report:
        raise DatasheetError(f"{link / 'report.json'}: no verdict")

    # Summarize every row of the limits, then the project's own
    limits, own = read_toml(LIMITS, "spec"), read_toml(CONFIG, "spec")
    rows = [judge(row, values, link / "spec", statuses) | {"own": False} for row in limits]
    rows += [judge(row, values, link / "spec", statuses) | {"own": True} for row in own]
    progress(f"{len(rows)} rows summarized")

    # Check the trim records against the values
    trim = read_trim(link / "spec" / "trim", corners)
    check_trim(trim, values, limits + own)
    ramps = {corner: read_printed(link / "spec" / "ramp" / corner / "post.log", ["rise_mv", "fall_mv"])
             for corner in corners}
    progress(f"{len(trim)} trim samples and {len(ramps)} ramps read")

    # Judge the front end alone
    progress(f"reading {frontend / 'spec' / 'values.csv'}")
    frontend_values = read_values(frontend / "spec" / "values.csv", corners)
    frontend_report, frontend_statuses = read_report(frontend / "report.json")
    if "verdict" not in frontend_report:
        raise DatasheetError(f"{frontend / 'report.json'}: no verdict")
    frontend_rows = [judge(row, frontend_values, frontend / "spec", frontend_statuses)
                     for row in read_toml(FRONTEND_CONFIG, "spec")]
    checks = frontend_report["checks"]
    area = frontend_report.get("figures", {}).get("frontend.area_um2")
    if area is None or any(name not in checks for name in ("drc", "lvs")):
        raise DatasheetError(f"{frontend / 'report.json'}: no area, DRC or LVS of the front end")

    # Pick the slowest corners and check that their waveforms exist
    slowest = max((entry for entry in values["delay"] if entry.sample is None), key=lambda entry: entry.value).corner
    latest = max((entry for entry in values["enable_time"] if entry.sample is None),
                 key=lambda entry: entry.value).corner
    for path in [link / "spec" / "link" / corner / "link.dat" for corner in ("tt", slowest)]:
        if not path.is_file():
            raise DatasheetError(f"{path}: no such waveform file")
    for corner in ("tt", latest):
        enable_records(link / "spec" / "enable" / corner)

    # Look for the model's records
    model_folder = link / "spec" / MODEL_BENCH
    skipped = model_records(model_folder)
    if skipped:
        progress(f"model figure skipped: {skipped}")

    if not (ROOT / "doc" / LAYOUT_PNG).is_file():
        raise DatasheetError(f"doc/{LAYOUT_PNG} is missing, and make layout-png draws it")

    return {"run": run, "name": run_name, "corners": corners, "values": values, "rows": rows, "trim": trim,
            "ramps": ramps, "frontend_rows": frontend_rows, "frontend_checks": checks, "area": area,
            "slowest": slowest, "latest": latest, "model_skipped": skipped, "model_folder": model_folder,
            "pending": read_pending(PENDING), "verdict": report["verdict"],
            "frontend_verdict": frontend_report["verdict"]}


# Generated document
def rst(text):
    """Text from a record, with the characters that reStructuredText would take as markup escaped."""
    text = re.sub(r"([\\|*`])", r"\\\1", str(text))
    return re.sub(r"(\w)_(?=\W|$)", r"\1\\_", text)


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", "   :widths: " + " ".join(str(width) for width in widths), ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines.append(("   * - " if index == 0 else "     - ") + (str(cell) or ".."))
    return lines + [""]


def part(name, lines):
    """A stretch of the generated file that the datasheet includes by its markers."""
    return [f".. datasheet-part: {name}", ""] + lines + [f".. datasheet-end: {name}", ""]


def row_words(data, name):
    item = next(item for item in data["rows"] if item["row"]["name"] == name)
    return describe(item["source"], item["kinds"])


def characteristics_lines(data):
    lines = [f"The values in this table come from {rst(data['name'])}, ``signoff run`` on signoff/link.toml, "
             f"whose records are in {rst(data['run'])}/link. The run ended SIGNOFF {data['verdict']}. Each value is "
             "read from the run's values.csv and each status from its report. Min and max are taken over every "
             "corner and seed that the row names, and typ is the value at tt, or the median where tt has seeds only.",
             ""]
    header = ["parameter (row)", "conditions", "min", "typ", "max", "unit", "limit", "source", "status"]
    rows = []
    for item in data["rows"]:
        row, summary = item["row"], item["summary"]
        about = rst(row["about"][0].upper() + row["about"][1:])
        label = f"{about} (``{row['name']}``{', own row' if item['own'] else ''})"
        if summary:
            typical = fmt(summary["typical"]) + (f" ({summary['typical_note']})" if summary["typical_note"] else "")
            cells = [conditions(item["entries"], len(data["corners"])), fmt(summary["least"].value), typical,
                     fmt(summary["greatest"].value)]
        else:
            cells = ["", "", "", ""]
        rows.append([label] + cells + [row["unit"], limit_text(row), item["source"], item["status"]])
    lines += list_table(header, rows, [30, 12, 7, 7, 7, 5, 8, 9, 12])

    # Say what each source stands for
    lines += ["The sources stand for these netlists:", ""]
    for label in dict.fromkeys(item["source"] for item in data["rows"]):
        kinds = {}
        for item in data["rows"]:
            if item["source"] == label:
                kinds.update(item["kinds"])
        lines.append(f"- {label}: {describe(label, kinds)}.")
    lines += ["", "The source is read from the cells that signoff wrote for each deck of the run. The run's own "
              "values.csv labels every value schematic, also where the deck simulated the front end's extraction, "
              "which is a known labelling fault of signoff.", ""]
    if data["model_skipped"]:
        lines += [f"**The model rows are not measured and the model figure is not drawn,** because "
                  f"{rst(data['model_skipped'])}.", ""]
    return lines


def frontend_lines(data):
    checks = data["frontend_checks"]
    rows = [["drawn area", fmt(data["area"]), "um2", "none", "drawn layout", "reported"]]
    for item in data["frontend_rows"]:
        row, summary = item["row"], item["summary"]
        rows.append([f"{rst(row['about'].split('.')[0])} (``{row['name']}``)",
                     f"{fmt(summary['least'].value)} to {fmt(summary['greatest'].value)} "
                     f"({conditions(item['entries'], len(data['corners']))})",
                     row["unit"], limit_text(row), item["source"], item["status"]])
    for check in ("drc", "lvs"):
        text = rst("; ".join(entry.get("text", "") for entry in checks[check].get("items", [])))
        rows.append([check.upper(), text, "", "", "drawn layout",
                     "met" if checks[check]["status"] == "pass" else checks[check]["status"]])
    lines = [f"The drawn front end alone was judged by ``signoff run`` on signoff/frontend.toml in "
             f"{rst(data['name'])}, whose records are in {rst(data['run'])}/frontend. That run ended SIGNOFF "
             f"{data['frontend_verdict']}.", ""]
    return lines + list_table(["item", "value", "unit", "limit", "source", "status"], rows, [30, 30, 6, 10, 12, 8])


def pending_lines(data):
    if not data["pending"]:
        return ["The pending list (signoff/pending) is empty.", ""]
    rows = [[f"``{key}``", rst(reason)] for key, reason in data["pending"]]
    return list_table(["item", "figure and reason"], rows, [25, 75])


def write_table(data, captions, path):
    lines = [f".. Generated by {GENERATOR} from the sign-off run in {data['run']} ({data['name']}).",
             ".. Do not edit by hand: run make datasheet on the run to write it again.", ""]
    lines += part("characteristics", characteristics_lines(data))
    lines += part("frontend", frontend_lines(data))
    for name in ("waves", "timing", "enable", "thresholds", "model"):
        if name in captions:
            lines += part(name, [f".. figure:: {PNG[name]}", "   :width: 100%", "", "   " + captions[name], ""])
        elif name == "model" and data["model_skipped"]:
            lines += part(name, [f"**The figure is not drawn,** because {rst(data['model_skipped'])}.", ""])
        else:
            raise DatasheetError(f"no caption for the figure {PNG[name]}")
    lines += part("pending", pending_lines(data))
    path.write_text("\n".join(lines).rstrip() + "\n")
    progress(f"wrote {path}")


# Figures
def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 8, "legend.fontsize": 7, "lines.linewidth": 0.9})
    return plt


def save(plt, figure, path, title, footer, run=None):
    """Write a figure with its footer and metadata in a small palette, and fail if it is too large for a document."""
    from io import BytesIO
    from PIL import Image, PngImagePlugin

    figure.text(0.005, 0.005, "\n".join(textwrap.wrap(footer, 170)), fontsize=6, color="0.35", va="bottom")
    buffer = BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    plt.close(figure)

    # Keep 128 colours, which leaves the lines and text as drawn at a third of the size
    image = Image.open(buffer).convert("RGB").quantize(colors=128)
    metadata = PngImagePlugin.PngInfo()
    metadata.add_text("Title", title)
    metadata.add_text("Software", GENERATOR)
    metadata.add_text("Description", footer)
    if run:
        metadata.add_text("Source", str(run))
    image.save(path, optimize=True, pnginfo=metadata)
    size = path.stat().st_size
    if size > MAX_PNG_BYTES:
        raise DatasheetError(f"{path}: {size} bytes, over the {MAX_PNG_BYTES} that a document picture may take")
    progress(f"wrote {path} ({size // 1024} kB)")


def footer(data, benches, words):
    return f"Generated by {GENERATOR} from {data['name']} ({benches}, {words})."


def corner_words(data, corner):
    settings = data["corners"][corner]
    passives = f", {settings['res']} passives" if "res" in settings else ""
    return f"{corner} ({settings['temp']} C, {settings['vdd']} V{passives})"


def read_waves(path, names):
    try:
        return waves.read(path, names)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None


def read_model_waves(path, names):
    """Text records through measure.waves, the model's binary raw file through measure.raw."""
    try:
        return raw.read(path, names) if path.suffix == ".raw" else waves.read(path, names)
    except MeasureError as problem:
        raise DatasheetError(str(problem)) from None


def nominal(values, row, corner):
    found = [entry.value for entry in values.get(row, []) if entry.corner == corner and entry.sample is None]
    return found[0] if found else None


def plot_blocks(path):
    plt = pyplot()
    from matplotlib.patches import FancyBboxPatch
    figure, axes = plt.subplots(figsize=(7.2, 3.0))
    axes.set_xlim(0, 100)
    axes.set_ylim(0, 44)
    axes.axis("off")

    # Split the two domains
    axes.plot([31, 31], [1, 41], color="0.4", linestyle="--", linewidth=0.8)
    axes.text(15.5, 42, "logic domain (vdd, vss = substrate)", ha="center", fontsize=7, color="0.3")
    axes.text(65, 42, "receive domain (vdd_rx, vss_rx, in a deep n-well)", ha="center", fontsize=7, color="0.3")

    # Draw the blocks
    def box(x, y, width, height, label):
        axes.add_patch(FancyBboxPatch((x, y), width, height, boxstyle="round,pad=0.3", facecolor="#e8eef8",
                                      edgecolor=BLUE, linewidth=1.0))
        axes.text(x + width / 2, y + height / 2, label, ha="center", va="center", fontsize=7.5)

    box(5, 20, 10, 8, "tx\ninverter\nchains")
    box(20, 18, 8, 12, "Cc\nMIM pair")
    box(37, 17, 21, 14, "frontend\ninput network, latching\npre-amplifier, trim DACs")
    box(67, 20, 15, 8, "postamp\nBazes amplifier")
    box(40, 3, 26, 7, "bias\nbeta multiplier, start-up,\nvcm, ready detector")

    # Draw the signal path, the bias lines and the pins
    def arrow(start, end, label="", where=None, **text):
        axes.annotate("", xy=end, xytext=start, arrowprops=dict(arrowstyle="->", color="black", lw=0.9))
        if label:
            x, y = where or ((start[0] + end[0]) / 2, (start[1] + end[1]) / 2 + 1.3)
            axes.text(x, y, label, ha=text.get("ha", "center"), fontsize=6.5)

    arrow((0.5, 24), (4.6, 24), "din")
    arrow((15.4, 24), (19.6, 24), "tx_p\ntx_n", (17.5, 25))
    arrow((28.4, 24), (36.6, 24), "in_p, in_n", (33.8, 25.3))
    arrow((58.4, 24), (66.6, 24), "out_p\nout_n", (62.5, 25))
    arrow((82.4, 24), (97, 24), "dout")
    arrow((47, 10.4), (47, 16.6), "itail, idac,\nvcm, rst", (47.8, 12), ha="left")
    arrow((62, 10.4), (70, 19.6), "ready", (67.5, 13.5), ha="left")
    arrow((97, 6.5), (66.4, 6.5), "pd", (92, 7.2))
    arrow((88, 6.5), (78, 19.6))
    arrow((39, 38), (39, 31.4), "vcm_p, vcm_n", (38.3, 35), ha="right")
    arrow((47, 38), (47, 31.4), "trim_rise[4:0], trim_fall[4:0]", (47, 38.6))
    arrow((56, 38), (56, 31.4), "pd", (56.8, 35), ha="left")
    figure.tight_layout(pad=0.2, rect=(0, 0.04, 1, 1))
    save(plt, figure, path, "Block diagram of the capacitive data link",
         f"A drawing, not a simulation result. Generated by {GENERATOR}.")


def plot_waves(data, path):
    plt = pyplot()
    corners, values = ["tt", data["slowest"]], data["values"]
    figure = plt.figure(figsize=(7.2, 5.4))
    grid = figure.add_gridspec(3, 2, height_ratios=[1, 1, 1.1])
    zooms = [figure.add_subplot(grid[2, 0]), figure.add_subplot(grid[2, 1])]
    records = {}
    for index, corner in enumerate(corners):
        found = read_waves(data["run"] / "link" / "spec" / "link" / corner / "link.dat",
                           ["v(din)", "v(dout,vss_rx)", "v(vdd)", "v(vdd_rx,vss_rx)"])
        records[corner] = found
        time, din, dout = found["time"], found["v(din)"], found["v(dout,vss_rx)"]

        # Show the first bits of the pattern
        axes = figure.add_subplot(grid[index, :])
        keep = (time >= LINK_WINDOW[0]) & (time <= LINK_WINDOW[1])
        axes.plot(time[keep] / NS, din[keep] + 2.3, color=BLUE)
        axes.plot(time[keep] / NS, dout[keep], color=RED)
        axes.set_yticks([0.9, 3.2], ["Dout", "Din"])
        axes.set_ylim(-0.3, 4.4)
        axes.set_title(f"{corner_words(data, corner)}: delay {fmt(nominal(values, 'delay', corner))} ns and "
                       f"distortion {fmt(nominal(values, 'pulse_width_distortion', corner))} ns over the whole "
                       "period", loc="left")
        axes.grid(True, axis="x", color="0.92")
        if index:
            axes.set_xlabel("time (ns), the first 30 bits of PRBS-7 at 50 Mb/s", labelpad=1)

    # Zoom on the first rising and the first falling edge
    for axes, sense, title in zip(zooms, (1, -1), ("first rising edge", "first falling edge")):
        for corner, style in zip(corners, ("-", "--")):
            found = records[corner]
            time = found["time"]
            level = found["v(vdd)"] / 2
            edge = first_crossing(time, found["v(din)"], level, sense, LINK_WINDOW[0])
            keep = (time >= edge - 2 * NS) & (time <= edge + ZOOM)
            shown = (time[keep] - edge) / NS
            axes.plot(shown, found["v(din)"][keep] / found["v(vdd)"][keep], style, color=BLUE,
                      label=f"Din, {corner}")
            axes.plot(shown, found["v(dout,vss_rx)"][keep] / found["v(vdd_rx,vss_rx)"][keep], style, color=RED,
                      label=f"Dout, {corner}")
        axes.set_title(f"Zoom on the {title}", loc="left")
        axes.set_xlabel("time from the Din edge (ns)", labelpad=1)
        axes.set_ylabel("fraction of the supply")
        axes.grid(True, color="0.92")
    zooms[1].legend(loc="center right", frameon=False)
    figure.tight_layout(pad=0.3, rect=(0, 0.04, 1, 1))
    save(plt, figure, path, "Din and Dout on PRBS-7", footer(data, "link bench", row_words(data, "delay")),
         data["run"])


def plot_timing(data, path):
    plt = pyplot()
    corners, values = list(data["corners"]), data["values"]
    limits = {row["name"]: row for row in read_toml(LIMITS, "spec")}
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.6))
    places = np.arange(len(corners))
    for axes, (link_row, idle_row, seed_row, title) in zip(panels, [
            ("delay", "idle_delay", "delay_seeds", "Delay, Din to Dout (ns)"),
            ("pulse_width_distortion", "idle_pulse_width_distortion", "pulse_width_distortion_seeds",
             "Pulse-width distortion (ns)")]):
        axes.bar(places - 0.18, [nominal(values, link_row, corner) for corner in corners], 0.36, color=BLUE,
                 label="link bench, PRBS-7")
        axes.bar(places + 0.18, [nominal(values, idle_row, corner) for corner in corners], 0.36, color="#8fb0de",
                 label="idle bench, pulses after 10 us idle")
        seeds = [entry for entry in values.get(seed_row, []) if entry.sample is not None]
        axes.plot([corners.index(entry.corner) - 0.18 for entry in seeds], [entry.value for entry in seeds], "o",
                  markersize=2.5, color=ORANGE, label="link bench, mismatch seeds at the nominal codes")
        axes.axhline(limits[link_row]["max"], color=RED, linestyle="--", linewidth=0.9,
                     label="the specification's limit")
        axes.set_xticks(places, corners)
        axes.set_title(title, loc="left")
        axes.grid(True, axis="y", color="0.92")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, frameon=False, bbox_to_anchor=(0.5, 0.06))
    figure.tight_layout(pad=0.3, rect=(0, 0.2, 1, 1))
    save(plt, figure, path, "Delay and pulse-width distortion per corner",
         footer(data, "link and idle benches", row_words(data, "delay")), data["run"])


def enable_records(folder):
    """The enable bench's records at the nominal codes, one a Din phase."""
    records = sorted(Path(folder).glob(ENABLE_RECORDS))
    if not records:
        raise DatasheetError(f"{folder}: no enable record")
    return records


def plot_enable(data, path):
    """Draw the enable sequence and return a note on the signals that the bench does not record."""
    plt = pyplot()
    corners = ["tt", data["latest"]]
    figure, panels = plt.subplots(1, len(corners), figsize=(7.2, 3.7), sharey=True)
    for axes, corner in zip(panels, corners):
        traces = []
        for index, record in enumerate(enable_records(data["run"] / "link" / "spec" / "enable" / corner)):
            header = read_text(record).split("\n", 1)[0].split()
            copies = sorted(int(match[1]) for name in header if (match := re.fullmatch(r"v\(din(\d+)\)", name)))
            if not copies:
                raise DatasheetError(f"{record}: no Din copy")
            pd = f"v(pd{copies[0]})" if f"v(pd{copies[0]})" in header else "v(pd)"
            optional = [name for name in header if re.search(r"\b(rst|ready)\)", name)] if index == 0 else []
            names = [pd, "v(vdd)", "v(vdd_rx)"] + optional + \
                [f"v({signal}{copy})" for copy in copies for signal in ("din", "dout")]
            found = read_waves(record, names)
            time = found["time"]
            try:
                released = first_crossing(time, found[pd], found["v(vdd_rx)"] / 2, -1)
            except MeasureError:
                raise DatasheetError(f"{record}: pd is never released") from None

            # Stack every trace, each scaled to its own supply and timed from its own release
            keep = (time >= released + ENABLE_WINDOW[0]) & (time <= released + ENABLE_WINDOW[1])
            shown = (time[keep] - released) / NS
            receive = found["v(vdd_rx)"][keep]
            if index == 0:
                traces += [("pd", shown, found[pd][keep] / receive, "0.3")]
                traces += [(name[2:-1].split(".")[-1], shown, found[name][keep] / receive, "0.3")
                           for name in optional]
            for copy in copies:
                traces += [(f"Din{copy}", shown, found[f"v(din{copy})"][keep] / found["v(vdd)"][keep], BLUE),
                           (f"Dout{copy}", shown, found[f"v(dout{copy})"][keep] / receive, RED)]
        levels = [1.5 * (len(traces) - 1 - index) for index in range(len(traces))]
        for (label, shown, trace, colour), level in zip(traces, levels):
            axes.plot(shown, trace + level, color=colour)
        axes.set_yticks([level + 0.5 for level in levels], [label for label, _, _, _ in traces])

        # Mark the first correct edge of the latest copy
        first = nominal(data["values"], "enable_time", corner)
        axes.axvline(first, color=GREEN, linestyle="--", linewidth=0.9)
        axes.text(first + 2, levels[0] + 1.3, f"first correct edge,\nlatest copy: {fmt(first)} ns", fontsize=6.5,
                  color=GREEN, va="top")
        axes.set_title(corner_words(data, corner), loc="left")
        axes.set_xlabel("time from the release of pd (ns)")
        axes.grid(True, axis="x", color="0.92")
    note = "" if any(label in ("rst", "ready") for label, _, _, _ in traces) else \
        "rst and ready are not recorded by this bench."
    figure.tight_layout(pad=0.3, rect=(0, 0.07, 1, 1))
    save(plt, figure, path, "Enable sequence",
         footer(data, "enable bench", row_words(data, "enable_time")) + (" " + note if note else ""), data["run"])
    return note


def plot_thresholds(data, path):
    plt = pyplot()
    corners, trim, ramps = list(data["corners"]), data["trim"], data["ramps"]
    figure, panels = plt.subplots(1, 2, figsize=(7.2, 3.8))
    for axes, (edge, sense) in zip(panels, [("rise", 1), ("fall", -1)]):
        target = sense * 40
        axes.axhspan(target - 10, target + 10, color="#eaf5ea", label="target within 10 mV")
        axes.axhline(target, color=GREEN, linewidth=0.8)
        for index, corner in enumerate(corners):
            samples = [figures for (name, _), figures in sorted(trim.items()) if name == corner]
            spread = np.linspace(-0.08, 0.08, len(samples))
            axes.plot(index - 0.2 + spread, [figures[f"untrimmed_{edge}_mv"] for figures in samples], "o",
                      markersize=2.8, markerfacecolor="none", color=GREY,
                      label="before trim, nominal codes, each seed" if index == 0 else None)
            axes.plot(index + 0.2 + spread, [figures[f"{edge}_mv"] for figures in samples], "o", markersize=2.8,
                      color=BLUE, label="after trim, codes found at 27 C, tt, 1.8 V" if index == 0 else None)
            axes.plot(index, ramps[corner][f"{edge}_mv"], "x", color="black", markersize=5,
                      label="nominal codes, no mismatch (ramp bench)" if index == 0 else None)
        axes.set_xticks(range(len(corners)), corners)
        axes.set_title(f"{'Rising' if sense > 0 else 'Falling'} threshold (mV)", loc="left")
        axes.grid(True, axis="y", color="0.92")
    handles, labels = panels[0].get_legend_handles_labels()
    figure.legend(handles, labels, loc="lower center", ncol=2, frameon=False, bbox_to_anchor=(0.5, 0.06))
    figure.tight_layout(pad=0.3, rect=(0, 0.2, 1, 1))
    save(plt, figure, path, "Thresholds before and after trim",
         footer(data, f"trim bench with {len(trim)} samples and ramp bench", row_words(data, "threshold_trimmed")),
         data["run"])


def plot_model(data, path):
    plt = pyplot()
    figure = plt.figure(figsize=(7.2, 4.4))
    grid = figure.add_gridspec(2, 2, height_ratios=[1, 1.1])
    overview = figure.add_subplot(grid[0, :])
    zooms = [figure.add_subplot(grid[1, 0]), figure.add_subplot(grid[1, 1])]
    for label, (name, din_vector, dout_vector) in MODEL_WAVES.items():
        found = read_model_waves(data["model_folder"] / MODEL_CORNER / name, [din_vector, dout_vector])
        time, din, dout = found["time"], found[din_vector], found[dout_vector]
        colour, style = (RED, "--") if label == "model" else (BLUE, "-")

        # Show the first bits, then zoom on the first edge of each sense
        keep = (time >= LINK_WINDOW[0]) & (time <= LINK_WINDOW[1])
        if label == "transistors":
            overview.plot(time[keep] / NS, din[keep] + 2.3, color=GREY)
        overview.plot(time[keep] / NS, dout[keep], style, color=colour, label=f"Dout, {label}")
        swing = din.max()
        for axes, sense in zip(zooms, (1, -1)):
            edge = first_crossing(time, din, swing / 2, sense, LINK_WINDOW[0])
            keep = (time >= edge - 2 * NS) & (time <= edge + ZOOM)
            if label == "transistors":
                axes.plot((time[keep] - edge) / NS, din[keep] / swing, color=GREY, label="Din")
            axes.plot((time[keep] - edge) / NS, dout[keep] / swing, style, color=colour, label=f"Dout, {label}")
    overview.set_yticks([0.9, 3.2], ["Dout", "Din"])
    overview.set_xlabel("time (ns)", labelpad=1)
    overview.legend(loc="center right", frameon=False)
    for axes, title in zip(zooms, ("first rising edge", "first falling edge")):
        axes.set_title(f"Zoom on the {title}", loc="left")
        axes.set_xlabel("time from the Din edge (ns)", labelpad=1)
        axes.grid(True, color="0.92")
    figure.tight_layout(pad=0.3, rect=(0, 0.04, 1, 1))
    save(plt, figure, path, "Model against transistors",
         footer(data, f"model bench at {MODEL_CORNER}", "the Verilog-A model and the transistors"), data["run"])


def draw(data, doc):
    """Draw every figure that the run's records allow and return the captions of the drawn ones."""
    name = rst(data["name"])
    plot_blocks(doc / PNG["blocks"])
    captions = {}

    plot_waves(data, doc / PNG["waves"])
    captions["waves"] = (f"Din and Dout on PRBS-7 at 50 Mb/s at tt and at {data['slowest']}, the corner with the "
                         f"largest delay (link bench, {name}, {row_words(data, 'delay')}).")

    plot_timing(data, doc / PNG["timing"])
    captions["timing"] = (f"Delay and pulse-width distortion per corner, with the mismatch seeds of the link bench "
                          f"at the nominal codes (link and idle benches, {name}, {row_words(data, 'delay')}).")

    note = plot_enable(data, doc / PNG["enable"])
    captions["enable"] = (f"Enable sequence at tt and at {data['latest']}, the corner with the latest first correct "
                          f"edge, with Din started at four phases, one run each (enable bench, {name}, "
                          f"{row_words(data, 'enable_time')}). {note}").strip()

    plot_thresholds(data, doc / PNG["thresholds"])
    captions["thresholds"] = (f"Rising and falling thresholds of every mismatch sample of the trim bench at each "
                              f"corner, before trim at the nominal codes and after trim with the codes found at "
                              f"27 C, typical process, 1.8 V ({len(data['trim'])} samples, trim and ramp benches, "
                              f"{name}, {row_words(data, 'threshold_trimmed')}).")

    model = doc / PNG["model"]
    if not data["model_skipped"]:
        plot_model(data, model)
        captions["model"] = (f"Dout of the Verilog-A model and of the transistors on the same Din edges at "
                             f"{MODEL_CORNER} (model bench, {name}).")
    elif model.exists():
        model.unlink()
        progress(f"removed {model}, which an earlier run drew")
    return captions


def main():
    parser = argparse.ArgumentParser(prog=f"python3 {GENERATOR}")
    parser.add_argument("run", nargs="?", default="build/signoff", help="build/signoff folder of a whole run")
    parser.add_argument("--run-name", required=True, help="name of the run, as the datasheet gives it")
    parser.add_argument("--doc", default=str(ROOT / "doc"))
    args = parser.parse_args()
    if not args.run_name.strip():
        parser.error("--run-name must name the run")
    doc = Path(args.doc)
    try:
        data = collect(args.run, args.run_name)
        captions = draw(data, doc)
        write_table(data, captions, doc / TABLE)
    except (DatasheetError, MeasureError) as problem:
        print(f"datasheet: error: {problem}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
