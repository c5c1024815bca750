# Datasheet plot script tests

import importlib.util
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

from quotl import DataError, model

REPO = Path(__file__).resolve().parent.parent
CASES = REPO / "tests" / "cases"

spec = importlib.util.spec_from_file_location("plots", REPO / "scripts" / "plots.py")
plots = importlib.util.module_from_spec(spec)
sys.modules["plots"] = plots
spec.loader.exec_module(plots)


def imd_transient(path, diff_dbc=-42.0, sum_dbc=-50.0):
    time = np.arange(16501) * 0.5e-6
    phase = 2 * math.pi * (time - 2e-3)
    output = 5e-9 * (np.sin(phase * 5600) + 10 ** (diff_dbc / 20) * np.sin(phase * 480)
                     + 10 ** (sum_dbc / 20) * np.sin(phase * 10720))
    gf = 0.8 * (1 + 0.2 * np.sin(phase * 5120))
    with open(path, "w") as handle:
        for row in zip(time, output, time, gf):
            handle.write(" " + "  ".join(f"{value:.10e}" for value in row) + " \n")
    return path


def fill_runs(root, gain=True, codes=plots.TRIM_CODES):
    cells = CASES / "plots_cells_extracted.spice"
    for code in codes:
        run = plots.trim_folder(root) / f"tt_trim_code_{float(code)}"
        run.mkdir(parents=True)
        shutil.copy(CASES / "plots_ac.txt", run / "ac.txt")
        shutil.copy(cells, run / "cells.spice")
        if gain:
            shutil.copy(CASES / "plots_ac_gain.txt", run / "ac_gain.txt")
    for bench in ("imd", "noise"):
        plots.bench_folder(root, bench).mkdir(parents=True)
        shutil.copy(cells, plots.bench_folder(root, bench) / "cells.spice")
    imd_transient(plots.bench_folder(root, "imd") / "imd.txt")
    shutil.copy(CASES / "plots_noise.txt", plots.bench_folder(root, "noise") / "noise.txt")
    folder = root / "model/spec/model" / plots.CORNER
    folder.mkdir(parents=True)
    model.write_parameters(model.ideal(), folder / "parameters.json")
    return root


@pytest.fixture(autouse=True)
def quick_model(monkeypatch):
    # stand the model's products in with a fixed pair, since each run of the state equations takes seconds
    def products(parameters, drive):
        return {"imd_diff_dbc": -40.0 - drive.depth, "imd_sum_dbc": -50.0, "imd_worst_dbc": -40.0}
    monkeypatch.setattr(plots.model, "intermodulation", products)


# Trim runs

def test_trim_runs_found_by_code(tmp_path):
    print("reading trim runs")
    fill_runs(tmp_path)
    responses = plots.read_trim_responses(plots.trim_runs(plots.trim_folder(tmp_path)))
    assert list(responses) == list(plots.TRIM_CODES)
    frequency, magnitude = responses[16]
    assert len(frequency) == 61
    assert magnitude[0] == pytest.approx(1.0, abs=1e-5)


def test_trim_run_missing(tmp_path):
    fill_runs(tmp_path, codes=(0, 8, 24, 31))
    with pytest.raises(DataError, match="no run for trim code 16"):
        plots.trim_runs(plots.trim_folder(tmp_path))


def test_trim_run_not_asked_for(tmp_path):
    fill_runs(tmp_path, codes=plots.TRIM_CODES + (4,))
    with pytest.raises(DataError, match="not asked for"):
        plots.trim_runs(plots.trim_folder(tmp_path))


def test_trim_folder_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.trim_runs(plots.trim_folder(tmp_path))


def test_trim_ac_file_missing(tmp_path):
    fill_runs(tmp_path)
    (plots.trim_folder(tmp_path) / "tt_trim_code_8.0" / "ac.txt").unlink()
    with pytest.raises(FileNotFoundError, match="ac.txt"):
        plots.read_trim_responses(plots.trim_runs(plots.trim_folder(tmp_path)))


def test_trim_ac_file_garbled(tmp_path):
    fill_runs(tmp_path)
    shutil.copy(CASES / "plots_ac_garbled.txt", plots.trim_folder(tmp_path) / "tt_trim_code_8.0" / "ac.txt")
    with pytest.raises(DataError, match=":9: 2 columns"):
        plots.read_trim_responses(plots.trim_runs(plots.trim_folder(tmp_path)))


def test_makefile_sweeps_the_script_codes():
    makefile = (REPO / "Makefile").read_text()
    target = makefile[makefile.index("datasheet-plots:"):]
    sweep = re.search(r"--at trim_code=([\d,]+)", target)
    assert sweep is not None
    assert tuple(int(code) for code in sweep[1].split(",")) == plots.TRIM_CODES


# Gain against g

def test_gain_case():
    print("reading", "plots_ac_gain.txt")
    g, gain = plots.read_gain(CASES / "plots_ac_gain.txt")
    assert g.tolist() == [0.0625, 0.125, 0.25, 0.5, 0.8, 1.0]
    assert gain.tolist() == [-0.12, -0.08, -0.05, -0.02, 0.0, 0.01]


def test_gain_rows_sorted_by_g(tmp_path):
    path = tmp_path / "ac_gain.txt"
    path.write_text("# g gain_1k_db\n1 0.01\n0.0625 -0.12\n0.5 -0.02\n")
    g, gain = plots.read_gain(path)
    assert g.tolist() == [0.0625, 0.5, 1.0]
    assert gain.tolist() == [-0.12, -0.02, 0.01]


def test_gain_missing(tmp_path):
    with pytest.raises(FileNotFoundError, match="sweep of g has not run"):
        plots.read_gain(tmp_path / "ac_gain.txt")


def test_gain_garbled():
    with pytest.raises(DataError, match=":4: not a row of numbers"):
        plots.read_gain(CASES / "plots_ac_gain_garbled.txt")


@pytest.mark.parametrize("text, message", [
    ("0.0625 -0.12\n1 0.01\n", "header"),
    ("# gain_1k_db g\n0.0625 -0.12\n1 0.01\n", "header"),
    ("# g gain_1k_db\n0.0625 -0.12\n", "at least 2"),
    ("# g gain_1k_db\n0.0625 -0.12 3\n1 0.01\n", "expected 'g gain_1k_db'"),
    ("# g gain_1k_db\n0 -0.12\n1 0.01\n", "positive"),
    ("# g gain_1k_db\n0.5 -0.12\n0.5 0.01\n", "twice"),
    ("# g gain_1k_db\n0.5 nan\n1 0.01\n", "NaN"),
])
def test_gain_refused(tmp_path, text, message):
    path = tmp_path / "ac_gain.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        plots.read_gain(path)


def test_gain_labels():
    assert [plots.g_label(g) for g in (0.0625, 0.125, 0.25, 0.5, 0.8, 1.0)] == \
        ["1/16", "1/8", "1/4", "1/2", "0.8", "1"]


def test_gain_figure_drawn(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    shutil.copy(CASES / "plots_cells_extracted.spice", run / "cells.spice")
    figure = plots.gain_figure(CASES / "plots_ac_gain.txt", run)
    figure.savefig(tmp_path / "gain_g.png")
    assert 0 < (tmp_path / "gain_g.png").stat().st_size < 100e3


# IMD and noise readers

def test_imd_products_in_spectrum(tmp_path):
    frequency, dbc, figures = plots.imd_spectrum(imd_transient(tmp_path / "imd.txt"))
    assert dbc[np.argmin(abs(frequency - 5600))] == pytest.approx(0.0, abs=1e-9)
    assert dbc[np.argmin(abs(frequency - 480))] == pytest.approx(-42.0, abs=0.05)
    assert figures["imd_sum_dbc"] == pytest.approx(-50.0, abs=0.05)


def test_imd_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.imd_spectrum(tmp_path / "imd.txt")


def test_imd_garbled():
    with pytest.raises(DataError, match="columns"):
        plots.imd_spectrum(CASES / "plots_imd_garbled.txt")


def test_noise_doubled_to_differential():
    frequency, density = plots.noise_density_pa(CASES / "plots_noise.txt")
    assert frequency[0] == pytest.approx(10.0)
    assert density == pytest.approx(np.full(31, 2.0))


def test_noise_missing(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.noise_density_pa(tmp_path / "noise.txt")


def test_noise_garbled():
    with pytest.raises(DataError, match=":13: 3 columns"):
        plots.noise_density_pa(CASES / "plots_noise_garbled.txt")


def test_noise_negative(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" 10 1e-12\n 100 -1e-12\n 1000 1e-12\n")
    with pytest.raises(DataError, match="negative"):
        plots.noise_density_pa(path)


# Core netlist of a run

def test_core_extracted_or_schematic(tmp_path):
    for case, words in (("plots_cells_extracted.spice", "extracted core"),
                        ("plots_cells_schematic.spice", "schematic core")):
        shutil.copy(CASES / case, tmp_path / "cells.spice")
        assert plots.core_source(tmp_path) == words


def test_core_netlist_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        plots.core_source(tmp_path)
    (tmp_path / "cells.spice").write_text("* The cells of bench ac\n.subckt quotl_dac VDD VSS\n.ends\n")
    with pytest.raises(DataError, match="no quotl_core"):
        plots.core_source(tmp_path)


# Whole script

def test_every_picture_drawn(tmp_path, capsys):
    runs = fill_runs(tmp_path / "runs")
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 0
    for name, _ in plots.PLOTS:
        assert 0 < (out / name).stat().st_size < 100e3, name
    assert f"{len(plots.PLOTS)} pictures written" in capsys.readouterr().out


def test_missing_gain_fails_after_the_others(tmp_path, capsys):
    runs = fill_runs(tmp_path / "runs", gain=False)
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    drawn = sorted(path.name for path in out.iterdir())
    assert drawn == sorted(name for name, _ in plots.PLOTS if name != "gain_g.png")
    error = capsys.readouterr().err
    assert "gain_g.png not drawn" in error and "ac_gain.txt" in error


def test_model_curves_need_the_parameters(tmp_path, capsys):
    runs = fill_runs(tmp_path / "runs")
    (runs / "model/spec/model" / plots.CORNER / "parameters.json").unlink()
    out = tmp_path / "doc"
    out.mkdir()
    assert plots.main(["--runs", str(runs), "--out", str(out)]) == 1
    error = capsys.readouterr().err
    assert "imd_model_modulation.png not drawn" in error and "parameters.json" in error
