# IMD measurement tests

import math

import numpy as np
import pytest

from quotl import DataError, read_table
from quotl import imd

AMPLITUDE = 5e-9
T_START = 2e-3


def write_columns(path, columns):
    with open(path, "w") as handle:
        for row in zip(*columns):
            handle.write(" " + "  ".join(f"{value:.8e}" for value in row) + " \n")


def uniform_time(t_stop=8.25e-3, step=0.5e-6):
    return np.arange(round(t_stop / step) + 1) * step


def ragged_time(t_stop=8.25e-3, seed=7):
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2e-6, 1.0e-6, size=int(t_stop / 0.2e-6))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < t_stop]
    return np.append(time, t_stop)


def output_current(time, diff_dbc, sum_dbc):
    phase = 2 * math.pi * (time - T_START)
    return (
        AMPLITUDE * np.sin(phase * 5600 + 0.3)
        + AMPLITUDE * 10 ** (diff_dbc / 20) * np.sin(phase * 480 + 1.1)
        + AMPLITUDE * 10 ** (sum_dbc / 20) * np.cos(phase * 10720 - 0.7)
        + 2e-10
    )


def gf_signal(time, depth=0.148, phase_deg=30.0):
    phase = 2 * math.pi * 5120 * (time - T_START) + math.radians(phase_deg)
    return 8e-9 * (1 + depth * np.cos(phase))


def synth_file(path, diff_dbc=-40.0, sum_dbc=-30.0, time=None, gf=False):
    time = uniform_time() if time is None else time
    columns = [time, output_current(time, diff_dbc, sum_dbc)]
    if gf:
        columns += [time, gf_signal(time)]
    write_columns(path, columns)
    return path


# Known products

def test_products_at_known_levels(tmp_path):
    figures = imd.measure_file(synth_file(tmp_path / "tone.txt", -40.0, -30.0))
    assert figures["imd_diff_dbc"] == pytest.approx(-40.0, abs=0.1)
    assert figures["imd_sum_dbc"] == pytest.approx(-30.0, abs=0.1)
    assert figures["fundamental_db"] == pytest.approx(20 * math.log10(5.0), abs=0.01)
    assert "gf_depth_pct" not in figures


def test_worst_follows_larger_product_in_both_orders(tmp_path):
    sum_larger = imd.measure_file(synth_file(tmp_path / "a.txt", -44.0, -31.0))
    diff_larger = imd.measure_file(synth_file(tmp_path / "b.txt", -31.0, -44.0))

    assert sum_larger["imd_worst_dbc"] == pytest.approx(-31.0, abs=0.1)
    assert sum_larger["imd_worst_dbc"] == sum_larger["imd_sum_dbc"]
    assert diff_larger["imd_worst_dbc"] == pytest.approx(-31.0, abs=0.1)
    assert diff_larger["imd_worst_dbc"] == diff_larger["imd_diff_dbc"]
    assert diff_larger["imd_sum_dbc"] == pytest.approx(-44.0, abs=0.1)


def test_ragged_time_grid(tmp_path):
    time = ragged_time()
    assert np.ptp(np.diff(time)) > 0.5e-6
    figures = imd.measure_file(synth_file(tmp_path / "ragged.txt", -38.0, -47.0, time=time))
    assert figures["imd_diff_dbc"] == pytest.approx(-38.0, abs=0.1)
    assert figures["imd_sum_dbc"] == pytest.approx(-47.0, abs=0.1)


def test_gf_modulation_depth(tmp_path):
    figures = imd.measure_file(synth_file(tmp_path / "gf.txt", gf=True))
    assert figures["gf_depth_pct"] == pytest.approx(14.8, abs=0.01)
    assert figures["gf_phase_deg"] == pytest.approx(30.0, abs=0.1)


def test_compare_improvement(tmp_path):
    macro = synth_file(tmp_path / "macro.txt", -45.0, -41.0)
    reference = synth_file(tmp_path / "reference.txt", -23.0, -29.0)
    figures = imd.compare(macro, reference)
    assert figures["improvement_db"] == pytest.approx(18.0, abs=0.1)
    assert figures["fundamental_delta_db"] == pytest.approx(0.0, abs=0.01)


# Inputs that must fail

def test_file_too_short_for_window(tmp_path):
    path = synth_file(tmp_path / "short.txt", time=uniform_time(t_stop=8.0e-3))
    with pytest.raises(DataError, match="window"):
        imd.measure_file(path)


def test_window_start_before_data(tmp_path):
    with pytest.raises(DataError, match="window"):
        imd.measure_file(synth_file(tmp_path / "tone.txt"), t_start=-1e-3)


def test_too_few_points(tmp_path):
    path = synth_file(tmp_path / "coarse.txt", time=uniform_time(step=25e-6))
    with pytest.raises(DataError, match="points inside the window"):
        imd.measure_file(path)


def test_garbled_line(tmp_path):
    path = synth_file(tmp_path / "tone.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines[4000] = " 1.00000000e-03  1.2e-09x \n"
    path.write_text("".join(lines))
    with pytest.raises(DataError, match=":4001:"):
        imd.measure_file(path)


def test_empty_line(tmp_path):
    path = synth_file(tmp_path / "tone.txt")
    lines = path.read_text().splitlines(keepends=True)
    lines.insert(10, "\n")
    path.write_text("".join(lines))
    with pytest.raises(DataError, match="empty line"):
        imd.measure_file(path)


def test_nan_value(tmp_path):
    time = uniform_time()
    current = output_current(time, -40.0, -30.0)
    current[100] = math.nan
    write_columns(tmp_path / "nan.txt", [time, current])
    with pytest.raises(DataError, match="NaN"):
        imd.measure_file(tmp_path / "nan.txt")


def test_time_going_backwards(tmp_path):
    time = uniform_time()
    time[500], time[501] = time[501], time[500]
    write_columns(tmp_path / "back.txt", [time, output_current(time, -40.0, -30.0)])
    with pytest.raises(DataError, match="increasing"):
        imd.measure_file(tmp_path / "back.txt")


def test_odd_column_count(tmp_path):
    time = uniform_time()
    write_columns(tmp_path / "odd.txt", [time, output_current(time, -40.0, -30.0), time])
    with pytest.raises(DataError, match="pairs"):
        imd.measure_file(tmp_path / "odd.txt")


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        imd.measure_file(tmp_path / "absent.txt")


def test_tone_off_bin(tmp_path):
    with pytest.raises(DataError, match="bin"):
        imd.measure_file(synth_file(tmp_path / "tone.txt"), tone=5610.0)


# Command line

def test_command_prints_figures(tmp_path, capsys):
    assert imd.main([str(synth_file(tmp_path / "tone.txt", gf=True))]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in lines if " = " in line]
    assert names == ["imd_diff_dbc", "imd_sum_dbc", "imd_worst_dbc", "fundamental_db",
                     "gf_depth_pct", "gf_phase_deg"]


def test_command_compare(tmp_path, capsys):
    macro = synth_file(tmp_path / "macro.txt", -45.0, -41.0)
    reference = synth_file(tmp_path / "reference.txt", -23.0, -29.0)
    assert imd.main(["--compare", str(macro), str(reference)]) == 0
    assert "improvement_db = 18" in capsys.readouterr().out


def test_command_fails_on_missing_file(tmp_path, capsys):
    assert imd.main([str(tmp_path / "absent.txt")]) != 0
    assert "error" in capsys.readouterr().err


def test_compare_refuses_reference_that_lost_its_signal(tmp_path):
    macro = synth_file(tmp_path / "macro.txt", -45.0, -41.0)
    reference = synth_file(tmp_path / "reference.txt", -23.0, -29.0)
    table = read_table(reference)
    write_columns(reference, [table[:, 0], 0.5 * table[:, 1]])

    figures = imd.compare(macro, reference)
    assert figures["fundamental_delta_db"] == pytest.approx(-6.02, abs=0.05)
    with pytest.raises(DataError, match="fundamental"):
        imd.compare(macro, reference, max_fundamental_delta=1.0)
    assert imd.compare(macro, macro, max_fundamental_delta=1.0)["improvement_db"] == pytest.approx(0.0, abs=1e-9)
