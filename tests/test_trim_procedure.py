# Trim procedure tests on sweep files

import math
import re
import shutil
from itertools import product
from pathlib import Path

import numpy as np
import pytest

from quotl import DataError
from quotl import trim

CASES = Path(__file__).parent / "cases"
PATTERN = "code{code:02d}_gain{gain_code:03d}.txt"
CUTOFF_PATTERN = "code{code:02d}.txt"

# the trim bench's sweep, ac dec 40 10 100k
FREQUENCY = 10.0 * 10 ** (np.arange(161) / 40)


def cutoff_hz(code, known_code):
    # Io(code) = Io_mid·(0.75 + code/62), scaled so that the known code gives exactly 8 kHz
    return trim.TARGET_HZ * (0.75 + code / 62) / (0.75 + known_code / 62)


def dac_ratio(gain_code, known_gain_code):
    # the gain DAC's x = (65 + code)/112, scaled so that the known gain code gives exactly 0 dB at DC
    return (65 + gain_code) / (65 + known_gain_code)


def macro_response(fc, gain):
    # core H = w0²/(s² + 2·w0·s + 2·w0²), fc = √2·w0/2π, DC gain 1/2; the expander restores the 6 dB
    w0 = 2 * math.pi * fc / math.sqrt(2)
    s = 2j * math.pi * FREQUENCY
    return gain * 2 * w0 ** 2 / (s ** 2 + 2 * w0 * s + 2 * w0 ** 2)


def write_sweep(path, response):
    # write the three columns of ngspice's wrdata
    with open(path, "w") as handle:
        for f, h in zip(FREQUENCY, response):
            handle.write(f"{f: .10e} {h.real: .10e} {h.imag: .10e} \n")
    return path


def write_part(folder, known_code, known_gain_code):
    gain_codes = set(trim.GAIN_FIRST_CODES) | set(range(known_gain_code - 2, known_gain_code + 3))
    for code, gain_code in product(range(trim.CODE_MIN, trim.CODE_MAX + 1), sorted(gain_codes)):
        response = macro_response(cutoff_hz(code, known_code), dac_ratio(gain_code, known_gain_code))
        write_sweep(folder / PATTERN.format(code=code, gain_code=gain_code), response)
    for code in range(trim.CODE_MIN, trim.CODE_MAX + 1):
        write_sweep(folder / CUTOFF_PATTERN.format(code=code), macro_response(cutoff_hz(code, known_code), 1.0))
    print(f"wrote the sweeps of a part whose codes are {known_code} and {known_gain_code} in {folder}")
    return folder


@pytest.fixture(scope="module")
def parts(tmp_path_factory):
    folders = {}

    # write each part's sweeps once, for every test that only reads them
    def folder(known_code, known_gain_code):
        key = (known_code, known_gain_code)
        if key not in folders:
            folders[key] = write_part(tmp_path_factory.mktemp(f"part{known_code}_{known_gain_code}"), *key)
        return folders[key]
    return folder


def printed(out):
    figures = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    reads = [Path(line.split("trim: reading ")[1]).name for line in out.splitlines()
             if line.startswith("trim: reading ")]
    return figures, reads


def exact_gain_1k_db(fc):
    return -10 * math.log10(1 + (1000 / fc) ** 4)


KNOWN_PARTS = [(19, 45), (5, 110)]


# Synthetic part with known codes

def test_synthetic_response_reads_as_the_macro(tmp_path):
    path = write_sweep(tmp_path / "part.txt", macro_response(8000.0, 1.0))
    fc, gain_db = trim.point_from_sweep_file(path)
    assert fc == pytest.approx(8000.0, rel=0.002)
    assert gain_db == pytest.approx(exact_gain_1k_db(8000.0), abs=0.002)


@pytest.mark.parametrize("known_code, known_gain_code", KNOWN_PARTS)
def test_program_finds_known_codes(parts, capsys, known_code, known_gain_code):
    folder = parts(known_code, known_gain_code)
    assert trim.main([str(folder / PATTERN)]) == 0
    figures, reads = printed(capsys.readouterr().out)

    # the prediction lands on both codes, so no step follows
    assert reads == [PATTERN.format(code=8, gain_code=24), PATTERN.format(code=24, gain_code=72),
                     PATTERN.format(code=known_code, gain_code=known_gain_code)]
    assert (figures["code"], figures["gain_code"], figures["pass"]) == (str(known_code), str(known_gain_code), "1")
    assert float(figures["fc_khz"]) == pytest.approx(8.0, rel=0.002)
    assert float(figures["gain_1k_db"]) == pytest.approx(exact_gain_1k_db(8000.0), abs=0.002)


@pytest.mark.parametrize("known_code, known_gain_code", KNOWN_PARTS)
def test_program_finds_known_cutoff_code(parts, capsys, known_code, known_gain_code):
    folder = parts(known_code, known_gain_code)
    assert trim.main([str(folder / CUTOFF_PATTERN)]) == 0
    figures, reads = printed(capsys.readouterr().out)
    assert reads == [CUTOFF_PATTERN.format(code=code) for code in (8, 24, known_code)]
    assert (figures["code"], figures["pass"]) == (str(known_code), "1")
    assert float(figures["fc_khz"]) == pytest.approx(8.0, rel=0.002)


# First sweeps in swapped order

@pytest.mark.parametrize("known_code, known_gain_code", KNOWN_PARTS)
def test_swapped_first_sweeps_give_same_codes(parts, known_code, known_gain_code):
    folder = parts(known_code, known_gain_code)

    def measure(code, gain_code):
        return trim.point_from_sweep_file(folder / PATTERN.format(code=code, gain_code=gain_code))

    results = [trim.search_both(measure, first_codes=codes, gain_first_codes=gain_codes)
               for codes, gain_codes in [((8, 24), (24, 72)), ((24, 8), (72, 24))]]
    for result in results:
        assert (result.code, result.gain_code, result.inside) == (known_code, known_gain_code, True)
        assert sorted(result.measured) == sorted([(8, 24), (24, 72), (known_code, known_gain_code)])
    assert results[0].fc_hz == results[1].fc_hz
    assert results[0].gain_db == results[1].gain_db


@pytest.mark.parametrize("known_code, known_gain_code", KNOWN_PARTS)
def test_swapped_first_cutoff_sweeps_give_same_code(parts, known_code, known_gain_code):
    folder = parts(known_code, known_gain_code)

    def measure(code):
        return trim.measure_from_sweep_file(folder / CUTOFF_PATTERN.format(code=code))

    for codes in [(8, 24), (24, 8)]:
        result = trim.search(measure, first_codes=codes)
        assert (result.code, result.inside) == (known_code, True)
        assert sorted(result.measured) == sorted([8, 24, known_code])


# Garbled sweep files

GARBLED = [
    ("trim_sweep_garbled.txt", r":6: not a row of numbers"),
    ("trim_sweep_truncated.txt", r":6: 2 columns, expected 3"),
    ("trim_sweep_nan.txt", r":6: NaN or infinite value"),
    ("trim_sweep_decreasing.txt", r": frequency is not strictly increasing at row 6"),
]


@pytest.mark.parametrize("case, message", GARBLED)
def test_program_names_garbled_sweep(parts, tmp_path, capsys, case, message):
    shutil.copytree(parts(19, 45), tmp_path, dirs_exist_ok=True)
    garbled = tmp_path / PATTERN.format(code=24, gain_code=72)
    shutil.copyfile(CASES / case, garbled)

    assert trim.main([str(tmp_path / PATTERN)]) == 1
    captured = capsys.readouterr()
    assert "code = " not in captured.out
    error = captured.err.strip()
    assert error.startswith(f"trim: error: {garbled}")
    assert re.search(message, error)


@pytest.mark.parametrize("case, message", GARBLED)
def test_reader_names_garbled_sweep(case, message):
    path = CASES / case
    with pytest.raises(DataError, match=re.escape(str(path)) + message):
        trim.point_from_sweep_file(path)
    with pytest.raises(DataError, match=re.escape(str(path)) + message):
        trim.measure_from_sweep_file(path)


@pytest.mark.parametrize("rows, message", [(100, "never falls"), (78, "outside the sweep"), (4, "4 rows")])
def test_sweep_cut_short_names_file(parts, tmp_path, capsys, rows, message):
    shutil.copytree(parts(19, 45), tmp_path, dirs_exist_ok=True)
    short = tmp_path / PATTERN.format(code=24, gain_code=72)
    short.write_text("".join(short.read_text().splitlines(keepends=True)[:rows]))

    assert trim.main([str(tmp_path / PATTERN)]) == 1
    error = capsys.readouterr().err
    assert f"trim: error: {short}" in error
    assert message in error
