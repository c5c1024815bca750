# Input-referred noise on Ip - In

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

from quotl import DataError, check_finite, check_increasing, print_figures, read_table

F_LOW = 10.0
F_HIGH = 8000.0


def differential_pa(source_rms):
    # The bench drives Ip = +Is and In = -Is from one floating source, so Ip - In = 2 Is.
    if not math.isfinite(source_rms) or source_rms < 0:
        raise DataError(f"source-referred rms {source_rms!r} is not a noise figure")
    return 2 * source_rms * 1e12


def read_density(path):
    table = read_table(path)
    if table.shape[1] != 2:
        raise DataError(f"{path}: {table.shape[1]} columns, expected frequency and density")
    return table[:, 0], table[:, 1]


def band_rms(frequency, density, f_low=F_LOW, f_high=F_HIGH):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    check_finite(frequency, "frequency")
    check_finite(density, "density")
    check_increasing(frequency, "frequency")
    if np.any(density < 0):
        raise DataError("negative noise density")
    if not f_low < f_high:
        raise DataError(f"band {f_low} to {f_high} Hz is empty")
    if frequency[0] > f_low or frequency[-1] < f_high:
        raise DataError(
            f"data span {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, band needs {f_low:.6g} to {f_high:.6g} Hz"
        )

    # add the band edges by interpolating the power density
    power = density ** 2
    inner = (frequency > f_low) & (frequency < f_high)
    points = np.concatenate(([f_low], frequency[inner], [f_high]))
    values = np.interp(points, frequency, power)

    return math.sqrt(np.trapezoid(values, points))


def inoise_pa(path, f_low=F_LOW, f_high=F_HIGH):
    frequency, density = read_density(path)
    return differential_pa(band_rms(frequency, density, f_low, f_high))


def read_contributions(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    contributions = {}
    total = None
    with path.open() as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if len(fields) != 2:
                raise DataError(f"{path}:{number}: expected 'name value': {line.strip()!r}")
            name, text = fields
            try:
                value = float(text)
            except ValueError:
                raise DataError(f"{path}:{number}: {text!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise DataError(f"{path}:{number}: {value} is not a noise power")
            if name in contributions or (name == "total" and total is not None):
                raise DataError(f"{path}:{number}: {name} given twice")
            if name == "total":
                total = value
            else:
                contributions[name] = value

    if total is None:
        raise DataError(f"{path}: no 'total' line")
    if not contributions:
        raise DataError(f"{path}: no contributions")
    return contributions, total


def read_ngspice_contributions(path):
    """Device shares of the output noise from ngspice's 'print all' of an integrated noise plot."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")

    contributions = {}
    total = None
    device = re.compile(r"^onoise_total\.m\.(\S+?)\.msky130_fd_pr__[np]fet_01v8(\.\w+)?\s*=\s*(\S+)$")
    element = re.compile(r"^onoise_total_(\w+?)(_1overf|_thermal)?\s*=\s*(\S+)$")
    whole = re.compile(r"^onoise_total\s*=\s*(\S+)$")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line.startswith("onoise_total"):
            continue

        # sort the line: the total, a device or element, or one of its parts
        if match := whole.match(line):
            name, part, text = None, None, match[1]
        elif match := device.match(line) or element.match(line):
            name, part, text = match[1], match[2], match[3]
        else:
            raise DataError(f"{path}:{number}: cannot read {line!r}")
        try:
            rms = float(text)
        except ValueError:
            raise DataError(f"{path}:{number}: {text!r} is not a number") from None
        if not math.isfinite(rms) or rms < 0:
            raise DataError(f"{path}:{number}: {rms} is not a noise figure")
        if part:
            continue
        if name is None:
            total = rms * rms
        else:
            contributions[name] = rms * rms

    if total is None:
        raise DataError(f"{path}: no onoise_total line")
    if not contributions:
        raise DataError(f"{path}: no device contributions")
    return contributions, total


def largest_contributors(contributions, total, count=5):
    if not total > 0:
        raise DataError("total noise power must be positive")
    ranked = sorted(contributions.items(), key=lambda item: item[1], reverse=True)
    return [(name, power, 100 * power / total) for name, power in ranked[:count]]


def print_contributors(rows):
    width = max(len("contributor"), *(len(name) for name, _, _ in rows))
    print(f"{'contributor':<{width}}  {'power':>11}  {'share':>7}", flush=True)
    for name, power, share in rows:
        print(f"{name:<{width}}  {power:11.4e}  {share:6.2f} %", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quotl.noise",
                                     description="input-referred noise on Ip - In from ngspice .noise output")
    parser.add_argument("file", metavar="FILE",
                        help="wrdata of inoise_spectrum, or with --contributors lines 'name value'")
    parser.add_argument("--contributors", action="store_true",
                        help="rank the device contributions in FILE against its 'total' line")
    parser.add_argument("--ngspice-contributors", action="store_true",
                        help="rank the devices in FILE, ngspice's 'print all' of an integrated noise plot")
    parser.add_argument("--count", type=int, default=12)
    parser.add_argument("--f-low", type=float, default=F_LOW)
    parser.add_argument("--f-high", type=float, default=F_HIGH)
    arguments = parser.parse_args(argv)

    try:
        print(f"noise: reading {arguments.file}", flush=True)
        if arguments.contributors or arguments.ngspice_contributors:
            reader = read_ngspice_contributions if arguments.ngspice_contributors else read_contributions
            contributions, total = reader(arguments.file)
            print_contributors(largest_contributors(contributions, total, arguments.count))
        else:
            print_figures({"inoise_pa": inoise_pa(arguments.file, arguments.f_low, arguments.f_high)})
    except (OSError, DataError) as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
