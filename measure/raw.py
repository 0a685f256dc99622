"""ngspice ASCII raw files."""
from pathlib import Path

import numpy as np

from measure.waves import MeasureError


def read_raw(path):
    """Variables of the first plot in an ASCII raw file, as name -> real array."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    numbers = []
    for line in lines[values_at:]:
        fields = line.split()
        if not fields:
            continue
        numbers.append(fields[-1])
    if len(numbers) != count * points:
        raise MeasureError(f"{path}: {len(numbers)} values for {count} variables and {points} points")
    try:
        data = np.array(numbers, dtype=float).reshape(points, count)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    return {name: data[:, index] for index, name in enumerate(names)}
