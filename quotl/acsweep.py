# Gain and cutoff from an .ac sweep

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from quotl import DataError, check_finite, check_increasing, print_figures, read_table

HALF_POWER_DB = 10 * math.log10(2)
MIN_POINTS = 5

# table over g that the ac bench writes beside its sweep
OVER_G_FILE = "ac_g.txt"
OVER_G_COLUMNS = ("g", "g at the pins", "C1P", "output bias", "re", "im")
GAIN_TABLE_FILE = "ac_gain.txt"
# whole sweep at g = 1/16 that the ac bench writes beside its sweep at g = 1
LOW_G_FILE = "ac_g16.txt"
LOW_G = 0.0625
SLOPE_G = 0.8
MATCH_DB = 1e-3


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


def read_gain_over_g(path):
    table = read_table(path, min_rows=2)
    if table.shape[1] != len(OVER_G_COLUMNS):
        raise DataError(f"{path}: {table.shape[1]} columns, expected {len(OVER_G_COLUMNS)} "
                        f"({', '.join(OVER_G_COLUMNS)})")
    g, g_pin, _, _, real, imaginary = table.T

    if np.any(g <= 0) or np.any(g > 1) or np.any(g_pin <= 0):
        raise DataError(f"{path}: g must lie above 0 and at most 1")
    if len(np.unique(g)) != len(g):
        raise DataError(f"{path}: a value of g appears twice")
    if not np.any(g == 1):
        raise DataError(f"{path}: no row at g = 1")
    magnitude = np.hypot(real, imaginary)
    if np.any(magnitude <= 0):
        raise DataError(f"{path}: zero gain")

    order = np.argsort(g)
    return g[order], g_pin[order], 20 * np.log10(magnitude[order])


def g_tag(g):
    inverse = 1 / g
    if abs(inverse - round(inverse)) < 1e-9 and round(inverse) > 1:
        return f"g{round(inverse)}"
    return "g" + f"{g:g}".replace(".", "p")


def slope_at(log_g, gain_db, target):
    # derivative of the parabola through the three points nearest the target
    if len(log_g) < 3:
        raise DataError("a slope needs gains at three values of g")
    nearest = np.sort(np.argsort(np.abs(log_g - target))[:3])
    x, y = log_g[nearest], gain_db[nearest]
    if not x[0] <= target <= x[2]:
        raise DataError(f"g = {math.exp(target):g} lies outside the three points {np.exp(x)}")
    a, b, _ = np.polyfit(x, y, 2)
    return float(2 * a * target + b)


def analyse_over_g(g, gain_db, sweep_gain_db=None):
    if sweep_gain_db is not None:
        at_one = float(gain_db[g == 1][0])
        if abs(at_one - sweep_gain_db) > MATCH_DB:
            raise DataError(f"the table's gain at g = 1 ({at_one:.6g} dB) differs from the sweep's "
                            f"({sweep_gain_db:.6g} dB), so the two files come from different runs")

    figures = {f"gain_1k_{g_tag(value)}_db": float(gain) for value, gain in zip(g, gain_db) if value != 1}
    if np.any(np.isclose(g, SLOPE_G)):
        figures[f"gain_slope_{g_tag(SLOPE_G)}_db"] = slope_at(np.log(g), gain_db, math.log(SLOPE_G))
    return figures


def analyse_low_g(frequency, magnitude, g, gain_db):
    figures = analyse(frequency, magnitude)

    # the sweep's 1 kHz point must be the table's row at g = 1/16
    rows = np.isclose(g, LOW_G)
    if not np.any(rows):
        raise DataError(f"the table over g has no row at g = {LOW_G:g}")
    at_low = float(gain_db[rows][0])
    if abs(at_low - figures["gain_1k_db"]) > MATCH_DB:
        raise DataError(f"the table's gain at g = {LOW_G:g} ({at_low:.6g} dB) differs from the "
                        f"sweep's ({figures['gain_1k_db']:.6g} dB), so the two files come from different runs")
    return {"fc_g16_khz": figures["fc_khz"], "peaking_g16_db": figures["peaking_db"]}


def write_gain_table(path, g, gain_db):
    with open(path, "w") as handle:
        handle.write("# g gain_1k_db\n")
        for value, gain in zip(g, gain_db):
            handle.write(f"{value:.6g} {gain:.6f}\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quotl.acsweep",
                                     description="gain and cutoff from an ngspice wrdata .ac sweep, "
                                                 "and the 1 kHz gain over g from the table beside it")
    parser.add_argument("file", metavar="FILE")
    parser.add_argument("--over-g", metavar="TABLE",
                        help=f"1 kHz gain over g, as the ac bench writes it (default: {OVER_G_FILE} beside FILE)")
    parser.add_argument("--low-g", metavar="SWEEP",
                        help=f"whole sweep at g = 1/16 (default: {LOW_G_FILE} beside FILE)")
    parser.add_argument("--write", metavar="TABLE",
                        help=f"g and gain in dB for plots (default: {GAIN_TABLE_FILE} beside FILE)")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.file).parent
    over_g = Path(arguments.over_g) if arguments.over_g else folder / OVER_G_FILE
    table = Path(arguments.write) if arguments.write else folder / GAIN_TABLE_FILE
    low_g = Path(arguments.low_g) if arguments.low_g else folder / LOW_G_FILE

    try:
        print(f"acsweep: reading {arguments.file}", flush=True)
        figures = measure_file(arguments.file)
        print(f"acsweep: reading {over_g}", flush=True)
        g, g_pin, gain_db = read_gain_over_g(over_g)
        figures.update(analyse_over_g(g, gain_db, figures["gain_1k_db"]))
        print(f"acsweep: reading {low_g}", flush=True)
        low_frequency, low_magnitude = read_response(low_g)
        try:
            figures.update(analyse_low_g(low_frequency, low_magnitude, g, gain_db))
        except DataError as error:
            raise DataError(f"{low_g}: {error}") from None

        # the plotted point at g = 1 is the row's own figure, not its rounded copy
        gain_db[g == 1] = figures["gain_1k_db"]
        write_gain_table(table, g_pin, gain_db)
        print(f"acsweep: wrote {table}", flush=True)
        print_figures(figures)
    except (OSError, DataError) as error:
        print(f"acsweep: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
