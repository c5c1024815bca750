# ngspice .op results in an ascii raw file

import math
import re
from pathlib import Path

from quotl import DataError


def read_op_raw(path):
    """Values of a one-point ascii raw file by lower-case name.

    Device parameters, which ngspice writes as i(@m...[id]) or v(@m...[vgs]),
    are unwrapped to @m...[id] and @m...[vgs].
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"ngspice wrote no {path}")
    lines = path.read_text().splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.startswith("Variables:"))
        values_at = next(i for i, line in enumerate(lines) if line.startswith("Values:"))
    except StopIteration:
        raise DataError(f"{path}: not an ascii raw file") from None
    names = [re.sub(r"^[iv]\((@.*)\)$", r"\1", lines[i].split()[1].lower())
             for i in range(start + 1, values_at)]
    numbers = " ".join(lines[values_at + 1:]).split()[1:]
    if len(numbers) != len(names):
        raise DataError(f"{path}: {len(names)} variables but {len(numbers)} values")
    try:
        values = dict(zip(names, map(float, numbers)))
    except ValueError:
        raise DataError(f"{path}: a value is not a number") from None
    bad = [name for name, value in values.items() if not math.isfinite(value)]
    if bad:
        raise DataError(f"{path}: non-finite values, first {bad[0]}")
    return values
