# Gain and cutoff from an .ac sweep

import argparse
import math
import sys

import numpy as np

from quotl import DataError, check_finite, check_increasing, print_figures, read_table

HALF_POWER_DB = 10 * math.log10(2)
MIN_POINTS = 5


def read_response(path):
    table = read_table(path, min_rows=MIN_POINTS)
    columns = table.shape[1]
    frequency = table[:, 0]
    if columns == 3:
        magnitude = np.hypot(table[:, 1], table[:, 2])
    elif columns == 2:
        magnitude = table[:, 1]
        if np.any(magnitude < 0):
            raise DataError(f"{path}: negative magnitude in a two-column sweep")
    else:
        raise DataError(f"{path}: {columns} columns, expected frequency re im or frequency |H|")
    check_response(frequency, magnitude, path)
    return frequency, magnitude


def check_response(frequency, magnitude, source="data"):
    check_finite(frequency, "frequency", source)
    check_finite(magnitude, "magnitude", source)
    if len(frequency) != len(magnitude):
        raise DataError(f"{source}: frequency and magnitude differ in length")
    if len(frequency) < MIN_POINTS:
        raise DataError(f"{source}: {len(frequency)} points, at least {MIN_POINTS} needed")
    if frequency[0] <= 0:
        raise DataError(f"{source}: frequencies must be positive")
    check_increasing(frequency, "frequency", source)
    if np.any(magnitude <= 0):
        raise DataError(f"{source}: zero magnitude")


def gain_at(frequency, magnitude, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise DataError(f"{target} Hz lies outside the sweep ({frequency[0]:.6g} to {frequency[-1]:.6g} Hz)")
    decibels = 20 * np.log10(magnitude)
    return float(np.interp(math.log10(target), np.log10(frequency), decibels))


def cutoff(frequency, magnitude, drop_db=HALF_POWER_DB):
    decibels = 20 * np.log10(magnitude)
    level = decibels[0] - drop_db
    below = np.nonzero(decibels <= level)[0]
    if len(below) == 0:
        raise DataError(f"the response never falls {drop_db:.3g} dB below its low-frequency value")
    index = below[0]

    # interpolate in log frequency between the bracketing points
    low, high = np.log10(frequency[index - 1]), np.log10(frequency[index])
    share = (decibels[index - 1] - level) / (decibels[index - 1] - decibels[index])
    return 10 ** (low + share * (high - low))


def analyse(frequency, magnitude, reference_hz=1000.0):
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.asarray(magnitude, dtype=float)
    check_response(frequency, magnitude)

    low_db = 20 * math.log10(magnitude[0])
    return {
        "gain_1k_db": gain_at(frequency, magnitude, reference_hz),
        "dc_gain_db": low_db,
        "fc_khz": cutoff(frequency, magnitude) / 1000,
        "peaking_db": float(np.max(20 * np.log10(magnitude))) - low_db,
    }


def measure_file(path):
    frequency, magnitude = read_response(path)

    # name the file in what the analysis refuses
    try:
        return analyse(frequency, magnitude)
    except DataError as error:
        raise DataError(f"{path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quotl.acsweep",
                                     description="gain and cutoff from an ngspice wrdata .ac sweep")
    parser.add_argument("file", metavar="FILE")
    arguments = parser.parse_args(argv)

    try:
        print(f"acsweep: reading {arguments.file}", flush=True)
        print_figures(measure_file(arguments.file))
    except (OSError, DataError) as error:
        print(f"acsweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
