# AC sweep measurement tests

import math

import numpy as np
import pytest

from quotl import DataError
from quotl import acsweep


def log_grid(start=12.0, stop=100e3, per_decade=40):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def second_order(frequency, fc, gain, quality=1 / math.sqrt(2)):
    ratio = frequency / fc
    return gain / (1 - ratio ** 2 + 1j * ratio / quality)


def first_order(frequency, fc, gain):
    return gain / (1 + 1j * frequency / fc)


def write_complex(path, frequency, response):
    with open(path, "w") as handle:
        for f, h in zip(frequency, response):
            handle.write(f" {f:.8e}  {h.real:.8e}  {h.imag:.8e} \n")
    return path


# Known responses

def test_butterworth_cutoff_and_gain(tmp_path):
    frequency = log_grid()
    assert not np.any(np.isclose(frequency, 1000.0))
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 0.93))
    figures = acsweep.measure_file(path)

    exact_1k = 20 * math.log10(0.93 / math.sqrt(1 + (1000 / 8000) ** 4))
    assert figures["fc_khz"] == pytest.approx(8.0, rel=0.002)
    assert figures["gain_1k_db"] == pytest.approx(exact_1k, abs=0.01)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(0.93), abs=1e-6)
    assert figures["peaking_db"] == pytest.approx(0.0, abs=1e-6)


def test_half_cutoff_is_seen(tmp_path):
    frequency = log_grid()
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 4000.0, 1.0))
    figures = acsweep.measure_file(path)
    assert figures["fc_khz"] == pytest.approx(4.0, rel=0.002)
    assert abs(figures["fc_khz"] - 8.0) > 1.0


def test_first_order_corner(tmp_path):
    frequency = log_grid(start=10.0)
    path = write_complex(tmp_path / "ac.txt", frequency, first_order(frequency, 3000.0, 2.0))
    figures = acsweep.measure_file(path)
    assert figures["fc_khz"] == pytest.approx(3.0, rel=0.002)
    assert figures["dc_gain_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-4)


def test_peaking_of_high_q_section(tmp_path):
    frequency = log_grid(per_decade=400)
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0, quality=1.0))
    exact = 20 * math.log10(1 / math.sqrt(1 - 1 / 4))
    assert acsweep.measure_file(path)["peaking_db"] == pytest.approx(exact, abs=0.01)


def test_magnitude_columns(tmp_path):
    frequency = log_grid()
    magnitude = np.abs(second_order(frequency, 7700.0, 1.0))
    path = tmp_path / "mag.txt"
    path.write_text("".join(f" {f:.8e}  {m:.8e}\n" for f, m in zip(frequency, magnitude)))
    assert acsweep.measure_file(path)["fc_khz"] == pytest.approx(7.7, rel=0.002)


# Inputs that must fail

def test_reverse_frequency_order(tmp_path):
    frequency = log_grid()[::-1]
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0))
    with pytest.raises(DataError, match="increasing"):
        acsweep.measure_file(path)


def test_never_falls(tmp_path):
    frequency = log_grid(stop=2000.0)
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0))
    with pytest.raises(DataError, match="never falls"):
        acsweep.measure_file(path)


def test_reference_frequency_outside_sweep(tmp_path):
    frequency = log_grid(start=2000.0)
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0))
    with pytest.raises(DataError, match="outside the sweep"):
        acsweep.measure_file(path)


def test_garbled_line(tmp_path):
    frequency = log_grid()
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0))
    lines = path.read_text().splitlines(keepends=True)
    lines[20] = " 1.0e+02  9.9e-01 -1.2e-02 extra\n"
    path.write_text("".join(lines))
    with pytest.raises(DataError, match=":21:"):
        acsweep.measure_file(path)


def test_wrong_column_count(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text("".join(f" {f:.8e}  1.0  0.0  {f:.8e}\n" for f in log_grid()))
    with pytest.raises(DataError, match="columns"):
        acsweep.measure_file(path)


def test_too_few_points(tmp_path):
    frequency = np.array([10.0, 1e3, 1e4, 1e5])
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0))
    with pytest.raises(DataError, match="rows"):
        acsweep.measure_file(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        acsweep.measure_file(tmp_path / "absent.txt")


def test_command_line(tmp_path, capsys):
    frequency = log_grid()
    path = write_complex(tmp_path / "ac.txt", frequency, second_order(frequency, 8000.0, 1.0))
    assert acsweep.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fc_khz"]) == pytest.approx(8.0, rel=0.002)
    assert acsweep.main([str(tmp_path / "absent.txt")]) != 0
