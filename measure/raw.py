"""Binary raw files written by ngspice."""

from pathlib import Path

import numpy as np

from . import MeasureError

HEADER_LIMIT = 1 << 16


def read(path, names):
    """Read a binary raw file of real vectors and return {name: array} with 'time'."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such raw file")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n", 0, HEADER_LIMIT)
    if marker < 0:
        raise MeasureError(f"{path}: no binary section")
    header = data[:marker].decode("ascii", "replace").split("\n")

    # Read the counts and the variable list
    fields = {}
    for line in header:
        key, _, value = line.partition(":")
        fields.setdefault(key.strip().lower(), value.strip())
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex vectors are not read")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: the header gives no variable or point count") from None
    start = [index for index, line in enumerate(header) if line.strip().lower() == "variables:"]
    if not start or len(header) < start[0] + 1 + count:
        raise MeasureError(f"{path}: the header lists fewer than {count} variables")
    variables = [line.split()[1].lower() for line in header[start[0] + 1:start[0] + 1 + count]]

    # Take the values
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise MeasureError(f"{path}: {len(body)} bytes of values where {count} vectors of {points} points need "
                           f"{8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if points < 2:
        raise MeasureError(f"{path}: fewer than two time points")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    if variables[0] != "time" or np.any(np.diff(values[:, 0]) < 0):
        raise MeasureError(f"{path}: the first vector is not a rising time")

    # Pick the asked vectors
    found = {"time": values[:, 0]}
    for name in names:
        if name.lower() not in variables:
            raise MeasureError(f"{path}: no vector {name}")
        found[name] = values[:, variables.index(name.lower())]
    return found
