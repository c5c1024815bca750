# Tests of the .op raw-file reader

from pathlib import Path

import pytest

from quotl import DataError
from quotl.opraw import read_op_raw

CASES = Path(__file__).parent / "cases"


def test_known_values_and_unwrapped_device_names():
    values = read_op_raw(CASES / "op_point_raw.txt")
    assert values["v(xdut.xcore.c1p)"] == pytest.approx(0.418)
    assert values["i(vdd)"] == pytest.approx(-7.2e-7)
    assert values["@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[id]"] == pytest.approx(1.5e-8)
    assert values["@m.xdut.xcore.x2.msky130_fd_pr__nfet_01v8[vgs]"] == pytest.approx(0.416)
    assert len(values) == 4


def test_truncated_file_fails():
    with pytest.raises(DataError, match="3 variables but 2 values"):
        read_op_raw(CASES / "core_load_truncated_raw.txt")


def test_non_finite_value_fails():
    with pytest.raises(DataError, match="non-finite"):
        read_op_raw(CASES / "op_point_nan_raw.txt")


def test_file_without_sections_fails():
    with pytest.raises(DataError, match="not an ascii raw file"):
        read_op_raw(CASES / "noise_contributors.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="ngspice wrote no"):
        read_op_raw(tmp_path / "op.raw")
