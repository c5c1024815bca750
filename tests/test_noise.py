# Noise measurement tests

import math
from pathlib import Path

import numpy as np
import pytest

from quotl import DataError
from quotl import noise

CASES = Path(__file__).resolve().parent / "cases"


def log_grid(start=1.3, stop=100e3, per_decade=50):
    count = int(round(math.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def write_density(path, frequency, density):
    with open(path, "w") as handle:
        for f, d in zip(frequency, density):
            handle.write(f" {f:.8e}  {d:.8e} \n")
    return path


# Known densities

def test_differential_is_twice_source_referred():
    assert noise.differential_pa(1.5e-11) == pytest.approx(30.0, rel=1e-12)


def test_white_density(tmp_path):
    frequency = log_grid()
    assert not np.any(np.isclose(frequency, 10.0)) and not np.any(np.isclose(frequency, 8000.0))
    level = 3e-13
    path = write_density(tmp_path / "white.txt", frequency, np.full_like(frequency, level))

    source_rms = level * math.sqrt(8000.0 - 10.0)
    assert noise.band_rms(*noise.read_density(path)) == pytest.approx(source_rms, rel=1e-9)
    assert noise.inoise_pa(path) == pytest.approx(2 * source_rms * 1e12, rel=1e-9)


def test_flicker_density(tmp_path):
    frequency = log_grid(per_decade=200)
    coefficient = 4e-22
    path = write_density(tmp_path / "flicker.txt", frequency, np.sqrt(coefficient / frequency))

    source_rms = math.sqrt(coefficient * math.log(8000.0 / 10.0))
    assert noise.inoise_pa(path) == pytest.approx(2 * source_rms * 1e12, rel=1e-4)


# Inputs that must fail

@pytest.mark.parametrize("start, stop", [(20.0, 100e3), (1.3, 5000.0)])
def test_band_edges_not_covered(tmp_path, start, stop):
    frequency = log_grid(start, stop)
    path = write_density(tmp_path / "short.txt", frequency, np.full_like(frequency, 1e-13))
    with pytest.raises(DataError, match="band needs"):
        noise.inoise_pa(path)


def test_garbled_line(tmp_path):
    frequency = log_grid()
    path = write_density(tmp_path / "white.txt", frequency, np.full_like(frequency, 1e-13))
    lines = path.read_text().splitlines(keepends=True)
    lines[30] = " 4.0e+01  n/a\n"
    path.write_text("".join(lines))
    with pytest.raises(DataError, match=":31:"):
        noise.inoise_pa(path)


def test_nan_density(tmp_path):
    frequency = log_grid()
    density = np.full_like(frequency, 1e-13)
    density[40] = math.nan
    with pytest.raises(DataError, match="NaN"):
        noise.inoise_pa(write_density(tmp_path / "nan.txt", frequency, density))


def test_three_columns(tmp_path):
    path = tmp_path / "wide.txt"
    path.write_text("".join(f" {f:.8e}  1e-13  0.0\n" for f in log_grid()))
    with pytest.raises(DataError, match="columns"):
        noise.inoise_pa(path)


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        noise.inoise_pa(tmp_path / "absent.txt")


# Contributors

def test_largest_contributors(tmp_path):
    path = tmp_path / "contributions.txt"
    path.write_text("xdut.m4 1e-20\nxdut.m1 4e-20\nxdut.m2 2.5e-20\nxdut.m9 0.5e-20\ntotal 1e-19\n")
    contributions, total = noise.read_contributions(path)
    rows = noise.largest_contributors(contributions, total, count=3)
    assert [name for name, _, _ in rows] == ["xdut.m1", "xdut.m2", "xdut.m4"]
    assert [share for _, _, share in rows] == pytest.approx([40.0, 25.0, 10.0])


@pytest.mark.parametrize("text, message", [
    ("xdut.m1 4e-20\n", "total"),
    ("xdut.m1 4e-20\ntotal\n", "name value"),
    ("xdut.m1 lots\ntotal 1e-19\n", "not a number"),
    ("xdut.m1 4e-20\n\ntotal 1e-19\n", "name value"),
    ("xdut.m1 4e-20\nxdut.m1 1e-20\ntotal 1e-19\n", "twice"),
])
def test_bad_contributions(tmp_path, text, message):
    path = tmp_path / "contributions.txt"
    path.write_text(text)
    with pytest.raises(DataError, match=message):
        noise.read_contributions(path)


# Command line

def test_command_line(tmp_path, capsys):
    frequency = log_grid()
    path = write_density(tmp_path / "white.txt", frequency, np.full_like(frequency, 1e-13))
    assert noise.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["inoise_pa"]) == pytest.approx(2 * 1e-13 * math.sqrt(7990.0) * 1e12, rel=1e-5)
    assert noise.main([str(tmp_path / "absent.txt")]) != 0


def test_command_contributors(tmp_path, capsys):
    path = tmp_path / "contributions.txt"
    path.write_text("xdut.m4 1e-20\nxdut.m1 4e-20\ntotal 1e-19\n")
    assert noise.main(["--contributors", str(path)]) == 0
    out = capsys.readouterr().out
    assert "xdut.m1" in out and "40.00 %" in out
    assert " = " not in out


# Device shares from ngspice's integrated noise plot

def test_ngspice_contributors_known_shares():
    contributions, total = noise.read_ngspice_contributions(CASES / "noise_contributors.txt")
    assert total == pytest.approx(25e-12)
    assert set(contributions) == {"xdut.xcomp.xm1_p", "xdut.xexp.xpi_n", "rinp"}
    rows = noise.largest_contributors(contributions, total, count=2)
    assert [row[0] for row in rows] == ["xdut.xexp.xpi_n", "xdut.xcomp.xm1_p"]
    assert rows[0][2] == pytest.approx(64.0)
    assert rows[1][2] == pytest.approx(36.0)


def test_ngspice_contributors_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text((CASES / "noise_contributors.txt").read_text() + "onoise_total.m.xdut = \n")
    with pytest.raises(DataError):
        noise.read_ngspice_contributions(path)


def test_ngspice_contributors_without_total_fails(tmp_path):
    path = tmp_path / "no_total.txt"
    text = (CASES / "noise_contributors.txt").read_text().replace("onoise_total = 5.0e-06\n", "")
    path.write_text(text)
    with pytest.raises(DataError, match="onoise_total"):
        noise.read_ngspice_contributions(path)
