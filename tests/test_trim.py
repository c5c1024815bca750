# Trim search tests

import math
from pathlib import Path

import numpy as np
import pytest

from quotl import DataError
from quotl import trim

CASES = Path(__file__).parent / "cases"


def linear_fc(code):
    # fc is 6.4 kHz at code 0, so the exact code is 11.625 and 12 gives 8051.6 Hz
    return 6400.0 * (0.75 + code / 62) / 0.75


def with_overrides(overrides):
    def measure(code):
        return overrides.get(code, linear_fc(code))
    return measure


def write_sweep(path, fc, columns=3):
    frequency = 10.0 * 10 ** (np.arange(161) / 40)
    ratio = frequency / fc
    response = 1 / (1 - ratio ** 2 + 1j * math.sqrt(2) * ratio)
    with open(path, "w") as handle:
        for f, h in zip(frequency, response):
            if columns == 3:
                handle.write(f" {f:.8e}  {h.real:.8e}  {h.imag:.8e} \n")
            else:
                handle.write(f" {f:.8e}  {abs(h):.8e} \n")
    return path


# Prediction

def test_predicts_nearest_code():
    assert trim.predict_code(8, linear_fc(8), 24, linear_fc(24)) == 12


def test_predicts_same_code_in_swapped_order():
    assert trim.predict_code(24, linear_fc(24), 8, linear_fc(8)) == 12


def test_prediction_is_clamped():
    assert trim.predict_code(8, 12000.0, 24, 14000.0) == 0
    assert trim.predict_code(8, 4000.0, 24, 4500.0) == 31


@pytest.mark.parametrize("arguments, message", [
    ((8, 7000.0, 8, 9000.0), "different codes"),
    ((8, 9000.0, 24, 7000.0), "does not rise"),
    ((8, math.nan, 24, 9000.0), "positive frequency"),
    ((8, 7000.0, 32, 9000.0), "trim code"),
])
def test_prediction_rejects(arguments, message):
    with pytest.raises(DataError, match=message):
        trim.predict_code(*arguments)


# Search

def test_search_finds_exact_code():
    result = trim.search(linear_fc)
    assert result.code == 12
    assert result.fc_hz == pytest.approx(linear_fc(12))
    assert result.inside
    assert sorted(result.measured) == [8, 12, 24]


def test_search_swapped_first_codes():
    result = trim.search(linear_fc, first_codes=(24, 8))
    assert (result.code, result.inside) == (12, True)


def test_low_verify_steps_up():
    result = trim.search(with_overrides({12: 7840.0, 13: 8010.0}))
    assert (result.code, result.inside) == (13, True)
    assert result.fc_hz == 8010.0


def test_high_verify_steps_down():
    result = trim.search(with_overrides({12: 8200.0, 11: 7990.0}))
    assert (result.code, result.inside) == (11, True)


def test_stepping_stops_after_two_codes():
    measure = with_overrides({12: 7500.0, 13: 7600.0, 14: 7700.0, 15: 7990.0})
    result = trim.search(measure)
    assert (result.code, result.inside) == (14, False)
    assert sorted(result.measured) == [8, 12, 13, 14, 24]


def test_nan_measurement_fails():
    with pytest.raises(DataError, match="positive frequency"):
        trim.search(with_overrides({12: math.nan}))
    with pytest.raises(DataError, match="positive frequency"):
        trim.search(lambda code: None)


# Sweep files

@pytest.mark.parametrize("columns", [3, 2])
def test_fc_from_sweep_file(tmp_path, columns):
    path = write_sweep(tmp_path / "sweep.txt", 7900.0, columns)
    assert trim.measure_from_sweep_file(path) == pytest.approx(7900.0, rel=0.002)


def test_garbled_sweep_file_fails():
    with pytest.raises(DataError, match=":6:"):
        trim.measure_from_sweep_file(CASES / "trim_sweep_garbled.txt")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        trim.measure_from_sweep_file(tmp_path / "absent.txt")


def test_command_line_over_sweep_files(tmp_path, capsys):
    for code in range(32):
        write_sweep(tmp_path / f"code{code:02d}.txt", linear_fc(code))
    assert trim.main([str(tmp_path / "code{code:02d}.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["code"] == "12"
    assert printed["pass"] == "1"
    assert float(printed["fc_khz"]) == pytest.approx(linear_fc(12) / 1000, rel=0.002)


def test_command_line_missing_code_file(tmp_path):
    write_sweep(tmp_path / "code08.txt", linear_fc(8))
    assert trim.main([str(tmp_path / "code{code:02d}.txt")]) != 0
