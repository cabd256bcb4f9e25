"""Waveform files written by ngspice."""

from pathlib import Path

import numpy as np

from . import MeasureError


def read(path, names):
    """Read a wrdata file (single scale, vector names on) and return {name: array} with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such waveform file")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if not header or header[0] != "time":
        raise MeasureError(f"{path}: the first line names no time column")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != len(header):
            raise MeasureError(f"{path}:{number}: {len(words)} values where the header names {len(header)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: a value is not a number") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")

    # Pick the asked vectors
    found = {"time": data[:, 0]}
    for name in names:
        if name.lower() not in [word.lower() for word in header]:
            raise MeasureError(f"{path}: no vector {name}")
        found[name] = data[:, [word.lower() for word in header].index(name.lower())]
    return found
