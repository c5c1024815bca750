#!/usr/bin/env python3
# Trim results for the datasheet

import argparse
import csv
import math
import re
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from quotl import DataError, print_figures, trim  # noqa: E402

DEFAULT_SPEC = REPO / "build" / "signoff" / "quotl" / "spec"
YIELD_ROW = "trim_yield"
FIGURES = ("pass", "code", "gain_code", "trim_fc_khz", "trim_gain_1k_db", "gain_1k_db",
           "untrimmed_gain_1k_db", "offset_na", "g16_pin", "gf_g16")
WHERE = re.compile(r"(?P<corner>\w+), mean of (?P<count>\d+) samples")
FIGURE_LINE = re.compile(r"(?P<name>\w+) = (?P<value>\S+)")


def progress(text):
    print(f"trim summary: {text}", flush=True)


def yield_row(values_csv):
    if not values_csv.is_file():
        raise FileNotFoundError(f"{values_csv}: no such file")
    with values_csv.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{values_csv}: no header with the columns row, where and value")
        rows = [row for row in reader if row["row"] == YIELD_ROW]
    if len(rows) != 1:
        raise DataError(f"{values_csv}: {len(rows)} {YIELD_ROW} rows, expected one")

    row = rows[0]
    match = WHERE.fullmatch(row["where"] or "")
    if not match:
        raise DataError(f"{values_csv}: {YIELD_ROW} is not a mean over samples ({row['where']!r})")
    try:
        share = float(row["value"])
    except (TypeError, ValueError):
        share = math.nan
    if not 0 <= share <= 1:
        raise DataError(f"{values_csv}: {YIELD_ROW} value {row['value']!r} is not a share")
    return match["corner"], int(match["count"]), share


def sample_figures(log):
    if not log.is_file():
        raise FileNotFoundError(f"{log}: no such file")
    figures = {}
    for line in log.read_text().splitlines():
        match = FIGURE_LINE.fullmatch(line.strip())
        if match and match["name"] in FIGURES:
            try:
                figures[match["name"]] = float(match["value"])
            except ValueError:
                raise DataError(f"{log}: {match['name']} = {match['value']!r} is not a number") from None

    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise DataError(f"{log}: no figure {', '.join(missing)}")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise DataError(f"{log}: {name} is not finite")
    for name in ("pass", "code", "gain_code"):
        if figures[name] != int(figures[name]):
            raise DataError(f"{log}: {name} = {figures[name]} is not an integer")
    if figures["pass"] not in (0, 1):
        raise DataError(f"{log}: pass = {figures['pass']:g} is neither 0 nor 1")
    return figures


def summarise(spec):
    spec = Path(spec)
    values_csv = spec / "values.csv"
    progress(f"reading {values_csv}")
    corner, count, share = yield_row(values_csv)
    if count < 2:
        raise DataError(f"{values_csv}: {YIELD_ROW} holds {count} sample, at least 2 needed for a sigma")

    samples = []
    for number in range(1, count + 1):
        log = spec / "trim" / f"{corner}_sample_{number}" / "command.log"
        progress(f"reading {log}")
        samples.append(sample_figures(log))

    # check the logs against the row's own yield
    column = {name: np.array([sample[name] for sample in samples]) for name in FIGURES}
    passed = int(column["pass"].sum())
    if abs(passed / count - share) > 0.5 / count:
        raise DataError(f"{values_csv}: {YIELD_ROW} is {share:g}, but {passed} of the {count} logs passed")

    # count the samples that the production verification would accept at 27 C
    inside = sum(trim.inside(sample["trim_fc_khz"] * 1000) and trim.gain_inside(sample["trim_gain_1k_db"])
                 for sample in samples)

    def spread(name, label, unit):
        values = column[name]
        return {f"{label}_mean_{unit}": float(values.mean()), f"{label}_sigma_{unit}": float(np.std(values, ddof=1)),
                f"{label}_min_{unit}": float(values.min()), f"{label}_max_{unit}": float(values.max())}

    figures = {"samples": count, "passed": passed, "inside_trim_window": inside}
    figures.update(spread("gain_1k_db", "trimmed_gain", "db"))
    figures.update(spread("untrimmed_gain_1k_db", "untrimmed_gain", "db"))
    figures.update(spread("offset_na", "offset", "na"))

    # the generator's g_f at g = 1/16, as a ratio and as its error against g at the pins
    if np.any(column["g16_pin"] <= 0):
        raise DataError("a sample gives g at the pins of zero or less at g = 1/16")
    column["gf_error_g16"] = 100 * (column["gf_g16"] / column["g16_pin"] - 1)
    figures.update(spread("gf_g16", "gf_g16", "ratio"))
    figures.update(spread("gf_error_g16", "gf_error_g16", "pct"))
    figures.update({"code_min": int(column["code"].min()), "code_max": int(column["code"].max()),
                    "gain_code_min": int(column["gain_code"].min()),
                    "gain_code_max": int(column["gain_code"].max())})
    return corner, figures


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 scripts/trim_summary.py",
        description="trim figures over the yield samples of a sign-off run (sigma over samples, N - 1)")
    parser.add_argument("spec", metavar="SPEC_DIR", nargs="?", default=str(DEFAULT_SPEC),
                        help="the run's spec folder, holding values.csv and trim/ (default: %(default)s)")
    arguments = parser.parse_args(argv)

    try:
        corner, figures = summarise(arguments.spec)
        progress(f"{figures['samples']} samples at {corner}")
        print_figures(figures)
    except (OSError, DataError) as error:
        print(f"trim summary: error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
