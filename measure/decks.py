"""Bench decks written and run by the command benches."""

import os
import re
import subprocess
from pathlib import Path

from . import MeasureError

ROOT = Path(__file__).resolve().parent.parent
LINK = ROOT / "cells" / "link.spice"
BITS = 5
NOMINAL = 9
FAILURE = re.compile(r"\berror\b|abort|timestep too small|not parsed", re.IGNORECASE)
PIN = re.compile(r"^(r([rf])([0-4]))\s+(\S+)\s+(low|high)\s+1k\s*$", re.IGNORECASE)
TIMEOUT = 1800


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; run this from signoff")
    return value


def levels(code, bits=BITS):
    """Pin levels (0 or 1) of a code, most significant bit first."""
    if not 0 <= code < 2**bits:
        raise MeasureError(f"code {code} does not fit in {bits} bits")
    return [(code >> bit) & 1 for bit in reversed(range(bits))]


def is_sample(header):
    """Whether signoff's header switches mismatch on, which makes the run a sample."""
    try:
        text = Path(header).read_text()
    except OSError as problem:
        raise MeasureError(f"the header can't be read: {problem}") from None
    found = re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE)
    if len(found) != 1 or found[0] not in ("0", "1"):
        raise MeasureError(f"{header} does not set MC_MM_SWITCH to 0 or 1 exactly once")
    return found[0] == "1"


def parse_codes(text):
    """(rise, fall) from 'R,F'."""
    try:
        rise, fall = (int(word) for word in text.split(","))
    except ValueError:
        raise MeasureError(f"codes {text!r} are not two integers as R,F") from None
    levels(rise), levels(fall)
    return rise, fall


def check_output(lines):
    """Fail on any line in which ngspice reports an error."""
    for line in lines:
        if FAILURE.search(line):
            raise MeasureError(f"ngspice: {line.strip()}")


def deck_head(title, header, netlist, link):
    """Title, signoff's models and cells, and the link without the cells that it includes."""
    lines = [title, f".include {header}", f".include {netlist}"]
    return lines + [line for line in link.splitlines() if not line.lower().startswith(".include")]


def with_codes(text, rise, fall):
    """A bench deck whose trim pin resistors tie each bit of the rising and falling code low or high."""
    wanted = {"r": levels(rise), "f": levels(fall)}
    lines, found = [], 0
    for line in text.splitlines():
        match = PIN.match(line)
        if match:
            level = wanted[match[2].lower()][BITS - 1 - int(match[3])]
            line = f"{match[1]} {match[4]} {'high' if level else 'low'} 1k"
            found += 1
        lines.append(line)
    if found != 2 * BITS:
        raise MeasureError(f"the deck ties {found} trim pins through 1 kOhm, not {2 * BITS}")
    return "\n".join(lines) + "\n"


def compose(bench, header, netlist, title, link=None):
    """A plain bench deck on signoff's models and cells, its own parameters and the link's includes dropped."""
    link = LINK.read_text() if link is None else link
    lines = deck_head(title, header, netlist, link)
    for line in bench.splitlines()[1:]:
        words = line.split()
        word = words[0].lower() if words else ""
        if word in (".param", ".end"):
            continue
        if word == ".include":
            target = (ROOT / "benches" / words[1]).resolve()
            if target == LINK.resolve():
                continue
            line = f".include {target}"
        lines.append(line)
    return "\n".join(lines + [".end", ""])


def batch(folder, name, deck, data):
    """Run ngspice on a deck in folder, fail on any reported error, and return the path of its data file."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    (folder / data).unlink(missing_ok=True)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as problem:
        raise MeasureError(f"ngspice does not finish: {problem}") from None
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    check_output((done.stdout + done.stderr).splitlines())
    if done.returncode:
        raise MeasureError(f"ngspice exits with {done.returncode}")
    return folder / data
