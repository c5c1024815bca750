# Code step script tests

import importlib.util
import sys
from pathlib import Path

import pytest

from quotl import DataError

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

spec = importlib.util.spec_from_file_location("code_steps", REPO / "scripts" / "code_steps.py")
code_steps = importlib.util.module_from_spec(spec)
sys.modules["code_steps"] = code_steps
spec.loader.exec_module(code_steps)


@pytest.mark.parametrize("name", ["code_steps_uneven.txt", "code_steps_uneven_reversed.txt"])
def test_largest_step_in_either_row_order(name):
    print("reading", name)
    sweeps = code_steps.read_table(CASES / name)
    code, step = code_steps.largest_step(sweeps["tt"])
    assert code == 15
    assert step == pytest.approx(100 * (1.015 * 1.03 - 1), abs=1e-3)
    code, step = code_steps.largest_step(sweeps["ss_cold"])
    assert code == 7
    assert step == pytest.approx(100 * (1.01 * 0.97 - 1), abs=1e-3)


def test_largest_step_at_either_end():
    rising = {code: 8.0 * (42 + code) / 58 for code in code_steps.CODES}
    assert code_steps.largest_step(rising) == (0, pytest.approx(100 / 42))
    falling_steps = {code: 8.0 * 58 / (73 - code) for code in code_steps.CODES}
    code, step = code_steps.largest_step(falling_steps)
    assert code == 30
    assert step == pytest.approx(100 / 42)


def test_even_sweep_is_met(tmp_path, capsys):
    table = tmp_path / "steps.md"
    status = code_steps.main(["--table", str(CASES / "code_steps_even.txt"), "--write", str(table)])
    out = capsys.readouterr().out
    assert status == 0
    assert "tt: largest step +2.38 % from code 0 to 1, rising, limit 2.5 %: met" in out
    assert "| 15 to 16 | 8.0000 | +1.75 |" in table.read_text()


def test_uneven_sweep_is_missed(capsys):
    status = code_steps.main(["--table", str(CASES / "code_steps_uneven.txt")])
    out = capsys.readouterr().out
    assert status == 1
    assert "ss_cold: largest step -2.03 % from code 7 to 8, not monotonic" in out
    assert "tt: largest step +4.55 % from code 15 to 16, rising, limit 2.5 %: missed" in out


def test_missing_code_fails(capsys):
    with pytest.raises(DataError, match="no cutoff at code 20"):
        code_steps.steps(code_steps.read_table(CASES / "code_steps_missing.txt")["tt"], "tt")
    assert code_steps.main(["--table", str(CASES / "code_steps_missing.txt")]) == 1
    assert "no cutoff at code 20" in capsys.readouterr().err


def test_garbled_table_fails():
    with pytest.raises(DataError, match="unreadable code or cutoff"):
        code_steps.read_table(CASES / "code_steps_garbled.txt")


def test_missing_inputs_fail(tmp_path, capsys):
    assert code_steps.main(["--table", str(tmp_path / "none.txt")]) == 1
    assert code_steps.main([str(tmp_path)]) == 1
    assert "no such" in capsys.readouterr().err


def test_runs_folder_with_a_garbled_sweep_fails(tmp_path):
    run = tmp_path / "spec" / "ac" / "tt_trim_code_3.0"
    run.mkdir(parents=True)
    (run / "ac.txt").write_text("1.0e1 0.5 nan\n")
    with pytest.raises(DataError):
        code_steps.read_runs(tmp_path)
