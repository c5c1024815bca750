# AC sweep measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from quotl import DataError
from quotl import acsweep

CASES = Path(__file__).parent / "cases"
G_VALUES = (0.0625, 0.125, 0.25, 0.5, 0.8, 1.0)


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


# Gain over g

def gain_law_db(g):
    return 0.01 + 0.3 * math.log(g) + 0.05 * math.log(g) ** 2


def write_over_g(path, gain_at_one, g_values=G_VALUES, law=gain_law_db):
    # columns as the ac bench writes them: g, g at the pins, C1P, output bias, re, im
    with open(path, "w") as handle:
        for g in g_values:
            magnitude = gain_at_one if g == 1 else 10 ** (law(g) / 20)
            phase = -0.2 - 0.01 / g
            handle.write(f"{g:g} {0.97 * g:.6g} 0.42 {10 / g:.6g} "
                         f"{magnitude * math.cos(phase):.6g} {magnitude * math.sin(phase):.6g}\n")
    return path


def low_g_law_db(g):
    # the sweep at g = 1/16 sets the table's row there, as the ac bench does
    return 20 * math.log10(abs(second_order(np.array([1000.0]), LOW_G_FC, LOW_G_GAIN)[0])) \
        if g == 1 / 16 else gain_law_db(g)


LOW_G_FC = 7300.0
LOW_G_GAIN = 0.87


def bench_folder(tmp_path):
    frequency = log_grid(start=10.0)
    response = second_order(frequency, 8000.0, 10 ** (gain_law_db(1.0) / 20))
    sweep = write_complex(tmp_path / "ac.txt", frequency, response)
    write_over_g(tmp_path / "ac_g.txt", abs(response[80]), law=low_g_law_db)
    write_complex(tmp_path / "ac_g16.txt", frequency, second_order(frequency, LOW_G_FC, LOW_G_GAIN))
    return sweep


def test_gains_over_g(tmp_path):
    path = write_over_g(tmp_path / "ac_g.txt", 10 ** (gain_law_db(1.0) / 20))
    g, g_pin, gain_db = acsweep.read_gain_over_g(path)
    assert list(g) == sorted(G_VALUES)
    assert g_pin == pytest.approx(0.97 * g, rel=1e-5)
    figures = acsweep.analyse_over_g(g, gain_db)

    assert figures["gain_1k_g16_db"] == pytest.approx(gain_law_db(1 / 16), abs=1e-4)
    assert figures["gain_1k_g4_db"] == pytest.approx(gain_law_db(0.25), abs=1e-4)
    assert figures["gain_1k_g0p8_db"] == pytest.approx(gain_law_db(0.8), abs=1e-4)
    assert "gain_1k_g1_db" not in figures

    # the parabola through 0.5, 0.8 and 1 is exact for a law quadratic in ln g
    exact_slope = 0.3 + 2 * 0.05 * math.log(0.8)
    assert figures["gain_slope_g0p8_db"] == pytest.approx(exact_slope, abs=1e-3)


def test_g_tags():
    assert [acsweep.g_tag(g) for g in G_VALUES[:-1]] == ["g16", "g8", "g4", "g2", "g0p8"]


def test_recorded_table_over_g():
    g, _, gain_db = acsweep.read_gain_over_g(CASES / "ac_over_g_tt.txt")
    figures = acsweep.analyse_over_g(g, gain_db)
    assert len(g) == 6
    assert figures["gain_1k_g16_db"] < figures["gain_1k_g4_db"] < figures["gain_1k_g0p8_db"]


def test_command_line(tmp_path, capsys):
    sweep = bench_folder(tmp_path)
    assert acsweep.main([str(sweep)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["fc_khz"]) == pytest.approx(8.0, rel=0.002)
    assert float(printed["gain_1k_g16_db"]) == pytest.approx(low_g_law_db(1 / 16), abs=1e-4)
    assert float(printed["fc_g16_khz"]) == pytest.approx(LOW_G_FC / 1000, rel=0.002)

    # the table for plots, one row a g with g at the pins and the g = 1 row from the sweep
    lines = (tmp_path / "ac_gain.txt").read_text().splitlines()
    assert lines[0] == "# g gain_1k_db"
    rows = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    assert rows.shape == (6, 2)
    assert rows[:, 0] == pytest.approx(0.97 * np.array(G_VALUES), rel=1e-5)
    assert rows[-1, 1] == pytest.approx(float(printed["gain_1k_db"]), abs=1e-6)

    assert acsweep.main([str(tmp_path / "absent.txt")]) != 0


# Tables over g that must fail

def test_missing_table_over_g(tmp_path):
    sweep = bench_folder(tmp_path)
    (tmp_path / "ac_g.txt").unlink()
    assert acsweep.main([str(sweep)]) != 0
    assert not (tmp_path / "ac_gain.txt").exists()
    with pytest.raises(FileNotFoundError):
        acsweep.read_gain_over_g(tmp_path / "ac_g.txt")


def test_garbled_table_over_g():
    with pytest.raises(DataError, match=":4:"):
        acsweep.read_gain_over_g(CASES / "ac_over_g_garbled.txt")


def test_truncated_table_over_g():
    with pytest.raises(DataError, match="columns"):
        acsweep.read_gain_over_g(CASES / "ac_over_g_truncated.txt")


def test_garbled_table_fails_the_command(tmp_path, capsys):
    sweep = bench_folder(tmp_path)
    (tmp_path / "ac_g.txt").write_text((CASES / "ac_over_g_garbled.txt").read_text())
    assert acsweep.main([str(sweep)]) != 0
    assert "ac_g.txt:4:" in capsys.readouterr().err


def test_table_without_g_one(tmp_path):
    path = write_over_g(tmp_path / "ac_g.txt", 1.0, g_values=G_VALUES[:-1])
    with pytest.raises(DataError, match="no row at g = 1"):
        acsweep.read_gain_over_g(path)


def test_repeated_g(tmp_path):
    path = write_over_g(tmp_path / "ac_g.txt", 1.0, g_values=(0.25, 0.25, 1.0))
    with pytest.raises(DataError, match="twice"):
        acsweep.read_gain_over_g(path)


def test_g_out_of_range(tmp_path):
    path = write_over_g(tmp_path / "ac_g.txt", 1.0, g_values=(0.5, 1.0, 2.0))
    with pytest.raises(DataError, match="at most 1"):
        acsweep.read_gain_over_g(path)


def test_table_from_another_run(tmp_path):
    sweep = bench_folder(tmp_path)
    write_over_g(tmp_path / "ac_g.txt", 0.9)
    assert acsweep.main([str(sweep)]) != 0
    g, _, gain_db = acsweep.read_gain_over_g(tmp_path / "ac_g.txt")
    with pytest.raises(DataError, match="different runs"):
        acsweep.analyse_over_g(g, gain_db, sweep_gain_db=gain_law_db(1.0))


def test_slope_needs_bracketing_points():
    log_g = np.log(np.array([0.0625, 0.125, 0.25, 1.0]))
    with pytest.raises(DataError, match="outside"):
        acsweep.slope_at(log_g[:3], np.zeros(3), math.log(0.8))


# Sweep at g = 1/16

def test_low_g_sweep_missing(tmp_path, capsys):
    sweep = bench_folder(tmp_path)
    (tmp_path / "ac_g16.txt").unlink()
    assert acsweep.main([str(sweep)]) != 0
    assert "ac_g16.txt" in capsys.readouterr().err


def test_low_g_sweep_from_another_run(tmp_path, capsys):
    sweep = bench_folder(tmp_path)
    frequency = log_grid(start=10.0)
    write_complex(tmp_path / "ac_g16.txt", frequency, second_order(frequency, LOW_G_FC, 0.5))
    assert acsweep.main([str(sweep)]) != 0
    assert "different runs" in capsys.readouterr().err


def test_low_g_cutoff_both_ways(tmp_path):
    # a lower and a higher cutoff at g = 1/16 are each read as they are
    frequency = log_grid(start=10.0)
    g = np.array([1 / 16, 1.0])
    for fc in (6500.0, 9100.0):
        response = second_order(frequency, fc, 1.0)
        gain_db = np.array([20 * math.log10(abs(response[80])), 0.0])
        figures = acsweep.analyse_low_g(frequency, np.abs(response), g, gain_db)
        assert figures["fc_g16_khz"] == pytest.approx(fc / 1000, rel=0.002)


def test_garbled_low_g_sweep(tmp_path):
    sweep = bench_folder(tmp_path)
    (tmp_path / "ac_g16.txt").write_text((CASES / "trim_sweep_garbled.txt").read_text())
    assert acsweep.main([str(sweep)]) != 0
