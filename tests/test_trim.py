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


# gain trim: the DAC scales the gain by 0.58 + code·1.14/127, and this sample needs code 50.3
GAIN_STEP = 1.14 / 127
GAIN_SCALE = 1 / (0.58 + 50.3 * GAIN_STEP)


def linear_gain_db(gain_code):
    return 20 * math.log10(GAIN_SCALE * (0.58 + gain_code * GAIN_STEP))


def both_with_overrides(fc_overrides=None, gain_overrides=None):
    def measure(code, gain_code):
        fc = (fc_overrides or {}).get(code, linear_fc(code))
        return fc, (gain_overrides or {}).get(gain_code, linear_gain_db(gain_code))
    return measure


def write_sweep(path, fc, columns=3, gain_db=0.0):
    frequency = 10.0 * 10 ** (np.arange(161) / 40)
    ratio = frequency / fc
    response = 10 ** (gain_db / 20) / (1 - ratio ** 2 + 1j * math.sqrt(2) * ratio)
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


# Gain code prediction

def test_predicts_nearest_gain_code():
    # a line in dB through the same readings would give 53
    assert trim.predict_gain_code(24, linear_gain_db(24), 72, linear_gain_db(72)) == 50


def test_predicts_same_gain_code_in_swapped_order():
    assert trim.predict_gain_code(72, linear_gain_db(72), 24, linear_gain_db(24)) == 50


def test_gain_prediction_is_clamped():
    assert trim.predict_gain_code(24, 3.0, 72, 6.0) == 0
    assert trim.predict_gain_code(24, -9.0, 72, -8.0) == 127


@pytest.mark.parametrize("arguments, message", [
    ((24, -1.0, 24, 1.0), "different gain codes"),
    ((24, 1.0, 72, -1.0), "does not rise"),
    ((24, math.nan, 72, 1.0), "finite number"),
    ((24, "garbage", 72, 1.0), "finite number"),
    ((24, -1.0, 128, 1.0), "gain code"),
    ((-1, -1.0, 72, 1.0), "gain code"),
])
def test_gain_prediction_rejects(arguments, message):
    with pytest.raises(DataError, match=message):
        trim.predict_gain_code(*arguments)


# Search of both codes

def test_search_both_finds_both_codes():
    result = trim.search_both(both_with_overrides())
    assert (result.code, result.gain_code, result.inside) == (12, 50, True)
    assert result.gain_db == pytest.approx(linear_gain_db(50))
    assert sorted(result.measured) == [(8, 24), (12, 50), (24, 72)]


def test_search_both_swapped_first_codes():
    result = trim.search_both(both_with_overrides(), first_codes=(24, 8), gain_first_codes=(72, 24))
    assert (result.code, result.gain_code, result.inside) == (12, 50, True)


def test_gain_miss_steps_the_gain_code_alone():
    result = trim.search_both(both_with_overrides(gain_overrides={50: -0.3, 51: -0.05}))
    assert (result.code, result.gain_code, result.inside) == (12, 51, True)
    assert sorted(result.measured) == [(8, 24), (12, 50), (12, 51), (24, 72)]


def test_high_gain_steps_down():
    result = trim.search_both(both_with_overrides(gain_overrides={50: 0.25, 49: 0.02}))
    assert (result.code, result.gain_code, result.inside) == (12, 49, True)


def test_both_misses_step_together():
    result = trim.search_both(both_with_overrides({12: 7840.0, 13: 8010.0}, {50: -0.3, 51: 0.0}))
    assert (result.code, result.gain_code, result.inside) == (13, 51, True)


def test_gain_stepping_stops_after_two_codes():
    result = trim.search_both(both_with_overrides(gain_overrides={50: -0.5, 51: -0.4, 52: -0.3, 53: 0.0}))
    assert (result.code, result.gain_code, result.inside) == (12, 52, False)


@pytest.mark.parametrize("reading", [None, 8000.0, (8000.0,), (8000.0, math.nan), (math.nan, 0.0)])
def test_garbled_point_fails(reading):
    with pytest.raises(DataError):
        trim.search_both(lambda code, gain_code: reading)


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


def test_point_from_sweep_file(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", 7900.0, gain_db=-0.42)
    fc, gain_db = trim.point_from_sweep_file(path)
    assert fc == pytest.approx(7900.0, rel=0.002)
    assert gain_db == pytest.approx(-0.42, abs=0.005)


def test_garbled_point_file_fails():
    with pytest.raises(DataError, match=":6:"):
        trim.point_from_sweep_file(CASES / "trim_sweep_garbled.txt")


def test_command_line_over_both_codes(tmp_path, capsys):
    for code in (8, 12, 24):
        for gain_code in (24, 50, 72):
            write_sweep(tmp_path / f"code{code:02d}_gain{gain_code:03d}.txt", linear_fc(code),
                        gain_db=linear_gain_db(gain_code))
    assert trim.main([str(tmp_path / "code{code:02d}_gain{gain_code:03d}.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert (printed["code"], printed["gain_code"], printed["pass"]) == ("12", "50", "1")
    assert float(printed["gain_1k_db"]) == pytest.approx(linear_gain_db(50), abs=0.005)


# Rows that a held point must meet

def test_meets_rows_inside_and_at_the_edges():
    assert trim.meets_rows(8.0, 0.0)
    assert trim.meets_rows(7.6, -0.7)
    assert trim.meets_rows(8.4, 0.7)


def test_meets_rows_each_limit_alone():
    # each figure out alone fails, on either side, whichever figure it is
    assert not trim.meets_rows(7.59, 0.0)
    assert not trim.meets_rows(8.41, 0.0)
    assert not trim.meets_rows(8.0, 0.71)
    assert not trim.meets_rows(8.0, -0.71)
    # a cutoff written in Hz, a factor of 1000, fails
    assert not trim.meets_rows(8000.0, 0.0)


def test_meets_rows_refuses_nan():
    with pytest.raises(DataError):
        trim.meets_rows(math.nan, 0.0)
    with pytest.raises(DataError):
        trim.meets_rows(8.0, None)
