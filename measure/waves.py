"""Reading what the benches write, and printing figures."""
import math
import os
from pathlib import Path

import numpy as np


class MeasureError(RuntimeError):
    pass


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_table(path, columns):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")
    header, rows = lines[0], lines[1:]
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    table = {}
    for name in columns:
        if name not in header:
            raise MeasureError(f"{path}: no column {name!r} (has {', '.join(header)})")
        table[name] = data[:, header.index(name)]
    return table


def complex_column(table, name):
    return table[f"real({name})"] + 1j * table[f"imag({name})"]


def figure(name, value):
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{name} is not a finite number")
    print(f"{name} = {value:.6g}")


def interpolate_log(x, y, target):
    """x where y first crosses target, interpolated on log x; None if it never does."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y >= target
    for index in range(1, len(y)):
        if above[index] != above[index - 1]:
            lx0, lx1 = math.log(x[index - 1]), math.log(x[index])
            share = (target - y[index - 1]) / (y[index] - y[index - 1])
            return math.exp(lx0 + share * (lx1 - lx0))
    return None


def value_at(x, y, target):
    """y at x = target, interpolated on log x; target must lie inside the sweep."""
    x = np.asarray(x, dtype=float)
    if not x[0] <= target <= x[-1]:
        raise MeasureError(f"{target:g} lies outside the sweep {x[0]:g} to {x[-1]:g}")
    return float(np.interp(math.log(target), np.log(x), np.asarray(y, dtype=float)))
