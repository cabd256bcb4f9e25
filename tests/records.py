"""Small waveform records for the tests."""

import numpy as np


def write(path, columns):
    """Write a wrdata-style file from {name: array}, time first."""
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
