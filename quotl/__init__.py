# QUOTL measurement package

import math
from pathlib import Path

import numpy as np


class DataError(ValueError):
    """Input data that a measurement cannot use."""


def read_table(path, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    rows = []
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                raise DataError(f"{path}:{number}: empty line")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
            if not all(math.isfinite(value) for value in values):
                raise DataError(f"{path}:{number}: NaN or infinite value")
            if rows and len(values) != len(rows[0]):
                raise DataError(f"{path}:{number}: {len(values)} columns, expected {len(rows[0])}")
            rows.append(values)

    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, at least {min_rows} needed")
    return np.array(rows)


def check_increasing(values, name, source="data"):
    steps = np.diff(values)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise DataError(f"{source}: {name} is not strictly increasing at row {index + 1}")


def check_finite(values, name, source="data"):
    if not np.all(np.isfinite(values)):
        raise DataError(f"{source}: {name} holds NaN or infinite values")


def format_figure(name, value):
    if isinstance(value, (bool, np.bool_)):
        return f"{name} = {int(value)}"
    if isinstance(value, (int, np.integer)):
        return f"{name} = {value}"
    if not math.isfinite(value):
        raise DataError(f"figure {name} is not finite")
    return f"{name} = {value:.6g}"


def print_figures(figures):
    for name, value in figures.items():
        print(format_figure(name, value), flush=True)
