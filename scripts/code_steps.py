#!/usr/bin/env python3
# Cutoff steps over the trim code

import argparse
import math
import re
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from quotl import DataError, acsweep  # noqa: E402

CODES = range(32)
STEP_LIMIT_PCT = 2.5
RUN_FOLDER = re.compile(r"(?P<corner>\w+?)_trim_code_(?P<code>\d+)(\.0)?")


def progress(text):
    print(f"code steps: {text}", flush=True)


def check_sweep(fc_by_code, where="sweep"):
    """Return the cutoffs in code order, after checking that every code is there once."""
    missing = [code for code in CODES if code not in fc_by_code]
    if missing:
        raise DataError(f"{where}: no cutoff at code {', '.join(map(str, missing))}")
    extra = sorted(set(fc_by_code) - set(CODES))
    if extra:
        raise DataError(f"{where}: code {extra[0]} lies outside 0 to {CODES[-1]}")
    fc = [fc_by_code[code] for code in CODES]
    for code, value in zip(CODES, fc):
        if not math.isfinite(value) or value <= 0:
            raise DataError(f"{where}: cutoff {value!r} at code {code}")
    return fc


def steps(fc_by_code, where="sweep"):
    """Relative steps in percent from each code to the next."""
    fc = check_sweep(fc_by_code, where)
    return [100 * (high / low - 1) for low, high in zip(fc, fc[1:])]


def largest_step(fc_by_code, where="sweep"):
    """The step of largest size as (code, step in percent); a fall counts by its size."""
    found = steps(fc_by_code, where)
    code = max(CODES[:-1], key=lambda k: abs(found[k]))
    return code, found[code]


def read_table(path):
    """Cutoffs from a table of lines 'corner code fc_khz'."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    sweeps = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 3:
            raise DataError(f"{path}:{number}: expected corner, code and fc_khz")
        corner, code, fc = fields
        try:
            code, fc = int(code), float(fc)
        except ValueError:
            raise DataError(f"{path}:{number}: unreadable code or cutoff") from None
        sweep = sweeps.setdefault(corner, {})
        if code in sweep:
            raise DataError(f"{path}:{number}: code {code} twice at {corner}")
        sweep[code] = fc
    if not sweeps:
        raise DataError(f"{path}: no cutoffs")
    return sweeps


def read_runs(folder):
    """Cutoffs from the ac runs of one signoff sim, one folder per corner and code."""
    folder = Path(folder)
    bench = folder / "spec" / "ac"
    if not bench.is_dir():
        raise FileNotFoundError(f"{bench}: no such folder")
    sweeps = {}
    for run in sorted(bench.iterdir()):
        match = RUN_FOLDER.fullmatch(run.name)
        if not match:
            continue
        code = int(match["code"])
        figures = acsweep.measure_file(run / "ac.txt")
        sweeps.setdefault(match["corner"], {})[code] = figures["fc_khz"]
    if not sweeps:
        raise DataError(f"{bench}: no run at a trim code")
    return sweeps


def report(sweeps, limit=STEP_LIMIT_PCT):
    """Lines of a markdown table and whether every corner keeps its steps rising and under the limit."""
    corners = sorted(sweeps)
    found = {corner: steps(sweeps[corner], corner) for corner in corners}
    lines = ["| Codes | " + " | ".join(f"fc at {c} (kHz) | step at {c} (%)" for c in corners) + " |",
             "|---|" + "---|---|" * len(corners)]
    lines.append("| 0 | " + " | ".join(f"{sweeps[c][0]:.4f} | " for c in corners) + " |")
    for code in CODES[1:]:
        cells = [f"{sweeps[c][code]:.4f} | {found[c][code - 1]:+.2f}" for c in corners]
        lines.append(f"| {code - 1} to {code} | " + " | ".join(cells) + " |")
    good = True
    lines.append("")
    for corner in corners:
        code, step = largest_step(sweeps[corner], corner)
        rising = all(step > 0 for step in found[corner])
        ok = rising and abs(step) < limit
        good = good and ok
        lines.append(f"{corner}: largest step {step:+.2f} % from code {code} to {code + 1}, "
                     f"{'rising' if rising else 'not monotonic'}, limit {limit} %: {'met' if ok else 'missed'}")
    return lines, good


def main(argv=None):
    parser = argparse.ArgumentParser(description="Steps of the cutoff between adjacent trim codes.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("runs", nargs="?", help="output folder of signoff sim ac --at trim_code=0,...,31")
    source.add_argument("--table", help="table of lines 'corner code fc_khz' instead of runs")
    parser.add_argument("--limit", type=float, default=STEP_LIMIT_PCT, help="largest step allowed, in percent")
    parser.add_argument("--write", help="markdown file for the table")
    args = parser.parse_args(argv)
    try:
        progress(f"reading {args.table or args.runs}")
        sweeps = read_table(args.table) if args.table else read_runs(args.runs)
        lines, good = report(sweeps, args.limit)
    except (OSError, DataError) as error:
        print(f"code steps: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines), flush=True)
    if args.write:
        Path(args.write).parent.mkdir(parents=True, exist_ok=True)
        Path(args.write).write_text("\n".join(lines) + "\n")
        progress(f"wrote {args.write}")
    return 0 if good else 1


if __name__ == "__main__":
    sys.exit(main())
