# Trim summary script tests

import importlib.util
import shutil
import statistics
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASE = REPO / "tests" / "cases" / "trim_summary"

spec = importlib.util.spec_from_file_location("trim_summary", REPO / "scripts" / "trim_summary.py")
trim_summary = importlib.util.module_from_spec(spec)
sys.modules["trim_summary"] = trim_summary
spec.loader.exec_module(trim_summary)

# the three yield samples of the case, in sample order
TRIMMED_DB = [-0.0931772, 0.254117, 0.0602174]
UNTRIMMED_DB = [-1.98922, 3.0734, 0.498871]
OFFSET_NA = [-2.10589, 3.12553, 0.448834]
GF_G16 = [0.0612, 0.0831, 0.0475]
GF_ERROR_PCT = [100 * (gf / 0.0590 - 1) for gf in GF_G16]


def run(spec_dir, capsys):
    status = trim_summary.main([str(spec_dir)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines() if " = " in line)
    return status, figures, captured.err


def copy_case(tmp_path):
    return Path(shutil.copytree(CASE, tmp_path / "spec"))


def test_summary_of_case(capsys):
    status, figures, _ = run(CASE, capsys)
    assert status == 0

    # counts and code ranges
    assert (figures["samples"], figures["passed"], figures["inside_trim_window"]) == ("3", "2", "1")
    assert (figures["code_min"], figures["code_max"]) == ("15", "31")
    assert (figures["gain_code_min"], figures["gain_code_max"]) == ("6", "66")

    # spreads over the samples, none from the held corner points
    for label, unit, values in [("trimmed_gain", "db", TRIMMED_DB), ("untrimmed_gain", "db", UNTRIMMED_DB),
                                ("offset", "na", OFFSET_NA), ("gf_g16", "ratio", GF_G16),
                                ("gf_error_g16", "pct", GF_ERROR_PCT)]:
        assert float(figures[f"{label}_mean_{unit}"]) == pytest.approx(statistics.mean(values), rel=1e-5)
        assert float(figures[f"{label}_sigma_{unit}"]) == pytest.approx(statistics.stdev(values), rel=1e-5)
        assert float(figures[f"{label}_min_{unit}"]) == pytest.approx(min(values), rel=1e-5)
        assert float(figures[f"{label}_max_{unit}"]) == pytest.approx(max(values), rel=1e-5)


@pytest.mark.parametrize("name", ["values.csv", "trim/ss_cold_sample_2/command.log"])
def test_missing_file_is_named(tmp_path, capsys, name):
    spec_dir = copy_case(tmp_path)
    (spec_dir / name).unlink()
    status, figures, error = run(spec_dir, capsys)
    assert status == 1
    assert not figures
    assert f"{spec_dir / name}: no such file" in error


@pytest.mark.parametrize("figure", ["offset_na", "untrimmed_gain_1k_db", "gain_1k_db", "pass", "gain_code",
                                    "gf_g16", "g16_pin"])
def test_missing_figure_is_named(tmp_path, capsys, figure):
    spec_dir = copy_case(tmp_path)
    log = spec_dir / "trim" / "ss_cold_sample_3" / "command.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True)
                           if not line.startswith(f"{figure} = ")))
    status, _, error = run(spec_dir, capsys)
    assert status == 1
    assert f"{log}: no figure {figure}" in error


@pytest.mark.parametrize("line, message", [
    ("offset_na = nan\n", "offset_na is not finite"),
    ("offset_na = 2.1nA\n", "is not a number"),
    ("code = 15.5\n", "code = 15.5 is not an integer"),
    ("pass = 2\n", "pass = 2 is neither 0 nor 1"),
])
def test_garbled_figure_fails(tmp_path, capsys, line, message):
    spec_dir = copy_case(tmp_path)
    log = spec_dir / "trim" / "ss_cold_sample_1" / "command.log"
    name = line.split(" = ")[0]
    log.write_text("".join(line if old.startswith(f"{name} = ") else old
                           for old in log.read_text().splitlines(keepends=True)))
    status, _, error = run(spec_dir, capsys)
    assert status == 1
    assert str(log) in error and message in error


@pytest.mark.parametrize("row, message", [
    (None, "0 trim_yield rows"),
    ('trim_yield,"ss_cold, mean of 3 samples",1.0,,schematic\n', "but 2 of the 3 logs passed"),
    ('trim_yield,"ss_cold, mean of 1 samples",1.0,,schematic\n', "at least 2 needed"),
    ('trim_yield,"ss_cold, mean of 4 samples",0.5,,schematic\n', "ss_cold_sample_4/command.log: no such file"),
    ("trim_yield,ss_cold,1.0,,schematic\n", "is not a mean over samples"),
])
def test_yield_row_is_checked(tmp_path, capsys, row, message):
    spec_dir = copy_case(tmp_path)
    values = spec_dir / "values.csv"
    lines = [line for line in values.read_text().splitlines(keepends=True) if not line.startswith("trim_yield")]
    values.write_text("".join(lines + ([row] if row else [])))
    status, _, error = run(spec_dir, capsys)
    assert status == 1
    assert message in error
