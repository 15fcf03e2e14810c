# ============================================================================
# spdata.py   readers for ngspice wrdata tables
# ============================================================================

from pathlib import Path

import numpy as np


class BenchDataError(RuntimeError):
    pass


def read_table(path, columns=None):
    """Numeric table written by ngspice wrdata, one row a point."""
    path = Path(path)
    if not path.is_file():
        raise BenchDataError(f"missing data file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        try:
            rows.append([float(word) for word in text.split()])
        except ValueError:
            raise BenchDataError(f"{path}:{number}: not a number row: {text[:60]}")
    if not rows:
        raise BenchDataError(f"{path} holds no data")
    width = len(rows[0])
    if any(len(row) != width for row in rows):
        raise BenchDataError(f"{path}: rows of unequal length")
    if columns is not None and width != columns:
        raise BenchDataError(f"{path}: {width} columns where {columns} were written")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise BenchDataError(f"{path}: holds nan or inf")
    return table


def read_complex(path, count):
    """Frequency and count complex vectors, wrdata's (scale, re, im) triples."""
    table = read_table(path, 3 * count)
    frequency = table[:, 0]
    for index in range(1, count):
        if not np.allclose(table[:, 3 * index], frequency):
            raise BenchDataError(f"{path}: vectors on different frequency grids")
    values = table[:, 1::3] + 1j * table[:, 2::3]
    return frequency, values


def read_real(path, count):
    """Scale and count real vectors, wrdata's (scale, value) pairs."""
    table = read_table(path, 2 * count)
    return table[:, 0], table[:, 1::2]
