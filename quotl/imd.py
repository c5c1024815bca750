# Intermodulation from a transient

import argparse
import math
import sys

import numpy as np

from quotl import DataError, check_finite, check_increasing, print_figures, read_table

TONE_HZ = 5600.0
MODULATION_HZ = 5120.0
T_START = 2e-3
PERIOD = 6.25e-3
POINTS = 12500


def read_transient(path):
    table = read_table(path)
    columns = table.shape[1]
    if columns % 2 or columns < 2:
        raise DataError(f"{path}: {columns} columns, expected pairs of time and value")

    # check every pair shares one time scale
    time = table[:, 0]
    for index in range(2, columns, 2):
        if not np.array_equal(table[:, index], time):
            raise DataError(f"{path}: time column {index + 1} differs from column 1")
    check_increasing(time, "time", path)

    output = table[:, 1]
    gf = table[:, 3] if columns >= 4 else None
    return time, output, gf


def _bin(frequency, period, points):
    cycles = frequency * period
    index = round(cycles)
    if abs(cycles - index) > 1e-6:
        raise DataError(f"{frequency} Hz does not fall on a bin of a {period} s window")
    if not 0 < index < points // 2:
        raise DataError(f"{frequency} Hz lies outside the spectrum of {points} points")
    return index


def _spectrum(time, values, t_start, period, points):
    t_stop = t_start + period
    slack = 1e-9 * period
    if time[0] > t_start + slack or time[-1] < t_stop - slack:
        raise DataError(
            f"data span {time[0]:.6g} to {time[-1]:.6g} s, window needs {t_start:.6g} to {t_stop:.6g} s"
        )
    check_finite(values, "signal")

    # resample onto the uniform grid
    grid = t_start + np.arange(points) * (period / points)
    uniform = np.interp(grid, time, values)

    return np.fft.rfft(uniform) / points


def _line(spectrum, index):
    return 2 * abs(spectrum[index]), math.degrees(np.angle(spectrum[index]))


def analyse(time, output, gf=None, t_start=T_START, period=PERIOD, points=POINTS,
            tone=TONE_HZ, modulation=MODULATION_HZ):
    time = np.asarray(time, dtype=float)
    check_finite(time, "time")
    check_increasing(time, "time")

    tone_bin = _bin(tone, period, points)
    modulation_bin = _bin(modulation, period, points)
    difference_bin = _bin(abs(tone - modulation), period, points)
    sum_bin = _bin(tone + modulation, period, points)

    # require four raw points a cycle of the highest product
    inside = np.count_nonzero((time >= t_start) & (time <= t_start + period))
    needed = 4 * sum_bin
    if inside < needed:
        raise DataError(f"{inside} points inside the window, at least {needed} needed")

    spectrum = _spectrum(time, np.asarray(output, dtype=float), t_start, period, points)
    fundamental, _ = _line(spectrum, tone_bin)
    if fundamental <= 0:
        raise DataError("no fundamental in the output")
    difference, _ = _line(spectrum, difference_bin)
    upper, _ = _line(spectrum, sum_bin)

    # floor empty products to keep the logarithm finite
    floor = fundamental * 1e-15
    figures = {
        "imd_diff_dbc": 20 * math.log10(max(difference, floor) / fundamental),
        "imd_sum_dbc": 20 * math.log10(max(upper, floor) / fundamental),
    }
    figures["imd_worst_dbc"] = max(figures["imd_diff_dbc"], figures["imd_sum_dbc"])
    figures["fundamental_db"] = 20 * math.log10(fundamental / 1e-9)

    if gf is not None:
        gf_spectrum = _spectrum(time, np.asarray(gf, dtype=float), t_start, period, points)
        mean = gf_spectrum[0].real
        if mean == 0:
            raise DataError("g_f has no DC value")
        depth, phase = _line(gf_spectrum, modulation_bin)
        figures["gf_depth_pct"] = 100 * depth / abs(mean)
        figures["gf_phase_deg"] = phase
    return figures


def measure_file(path, **window):
    time, output, gf = read_transient(path)
    return analyse(time, output, gf, **window)


def compare(macro_path, reference_path, max_fundamental_delta=None, **window):
    macro = measure_file(macro_path, **window)
    reference = measure_file(reference_path, **window)
    figures = {
        "macro_worst_dbc": macro["imd_worst_dbc"],
        "reference_worst_dbc": reference["imd_worst_dbc"],
        "macro_fundamental_db": macro["fundamental_db"],
        "reference_fundamental_db": reference["fundamental_db"],
        "improvement_db": reference["imd_worst_dbc"] - macro["imd_worst_dbc"],
        "fundamental_delta_db": reference["fundamental_db"] - macro["fundamental_db"],
    }

    # refuse a reference that lost its signal, as one without Io would
    if max_fundamental_delta is not None and abs(figures["fundamental_delta_db"]) > max_fundamental_delta:
        raise DataError(f"the reference's fundamental is {figures['fundamental_delta_db']:+.2f} dB from the macro's, "
                        f"more than {max_fundamental_delta} dB, so it is not the same filter")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m quotl.imd",
                                     description="IMD products from an ngspice wrdata transient")
    parser.add_argument("files", nargs="+", metavar="FILE")
    parser.add_argument("--compare", action="store_true",
                        help="take MACRO_FILE REFERENCE_FILE and print the improvement")
    parser.add_argument("--max-fundamental-delta", type=float, default=None, metavar="DB",
                        help="with --compare, fail when the two fundamentals differ by more than DB")
    parser.add_argument("--t-start", type=float, default=T_START)
    parser.add_argument("--period", type=float, default=PERIOD)
    parser.add_argument("--points", type=int, default=POINTS)
    parser.add_argument("--tone", type=float, default=TONE_HZ)
    parser.add_argument("--modulation", type=float, default=MODULATION_HZ)
    arguments = parser.parse_args(argv)

    window = {"t_start": arguments.t_start, "period": arguments.period, "points": arguments.points,
              "tone": arguments.tone, "modulation": arguments.modulation}
    try:
        if arguments.compare:
            if len(arguments.files) != 2:
                parser.error("--compare takes MACRO_FILE REFERENCE_FILE")
            print(f"imd: comparing {arguments.files[0]} against {arguments.files[1]}", flush=True)
            figures = compare(*arguments.files, max_fundamental_delta=arguments.max_fundamental_delta, **window)
        else:
            if len(arguments.files) != 1:
                parser.error("give one FILE, or --compare MACRO_FILE REFERENCE_FILE")
            print(f"imd: reading {arguments.files[0]}", flush=True)
            figures = measure_file(arguments.files[0], **window)
        print_figures(figures)
    except (OSError, DataError) as error:
        print(f"imd: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
