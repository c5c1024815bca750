# Budget script tests

import importlib.util
import math
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
CASE = REPO / "tests" / "cases" / "budgets_netlist.spice"

spec = importlib.util.spec_from_file_location("budgets", REPO / "scripts" / "budgets.py")
budgets = importlib.util.module_from_spec(spec)
sys.modules["budgets"] = budgets
spec.loader.exec_module(budgets)


def flat_case(path=CASE):
    subckts = budgets.read_spice(path)
    return budgets.flatten(subckts, "top", "xdut", ["vdd", "vss", "in", "out"])


# SPICE reader

def test_reader_flattens_the_case():
    print("reading", CASE.name)
    devices, capacitors = flat_case()
    by_path = {d.path: d for d in devices}
    assert sorted(by_path) == sorted(f"xdut.{side}.{name}" for side in ("xleft", "xright")
                                     for name in ("xm1", "xm2", "xp1"))

    # continued line and port mapping
    left = by_path["xdut.xleft.xm1"]
    assert left.kind == "nfet" and left.block == "xleft"
    assert left.nets == {"d": "in", "g": "in", "s": "vss", "b": "vss"}
    assert (left.w, left.l) == (4.0, 2.0)
    assert by_path["xdut.xright.xm2"].nets["d"] == "out"
    assert by_path["xdut.xright.xm1"].nets["g"] == "xdut.mid"
    assert by_path["xdut.xleft.xp1"].kind == "pfet"

    # plain capacitors only, the MIM unit is left out
    values = {c.path: (c.nets, c.value) for c in capacitors}
    assert values["xdut.cj_mid"] == (["xdut.mid", "vdd"], pytest.approx(11e-15))
    assert values["xdut.xright.cw_in"] == (["xdut.mid", "vss"], pytest.approx(5e-15))
    assert len(capacitors) == 3


@pytest.mark.parametrize("garbled", [
    "xm3 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2x",
    "rw_in IN VSS 1k",
    "xm3 OUT IN VSS sky130_fd_pr__nfet_01v8 w=4 l=2",
    "cw_out OUT VSS",
    ".param unit=4",
])
def test_reader_fails_on_a_garbled_line(tmp_path, garbled):
    print("garbled line:", garbled)
    lines = CASE.read_text().splitlines()
    lines.insert(lines.index(".ends pair"), garbled)
    path = tmp_path / "garbled.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(budgets.BudgetError):
        flat_case(path)


def test_reader_fails_on_an_unknown_subcircuit(tmp_path):
    path = tmp_path / "unknown.spice"
    path.write_text(CASE.read_text().replace("MID pair", "MID nokit_pair"))
    with pytest.raises(budgets.BudgetError, match="unknown subcircuit"):
        flat_case(path)


# moving-pole product

def test_product_of_a_known_node():
    # 100 fF at 4 nA, n = 1.5, 27 C: 0.074 * 2pi*5.6k * 1e-13 * 1.5 * 25.865 mV / 4 nA
    ut = budgets.thermal_voltage(27.0)
    assert ut == pytest.approx(0.025865, rel=1e-4)
    product = budgets.product_dbc(100e-15, 1.5, ut, 4e-9)
    print(f"product {product:.2f} dBc")
    assert product == pytest.approx(-51.95, abs=0.05)
    assert budgets.product_dbc(200e-15, 1.5, ut, 4e-9) == pytest.approx(product + 6.02, abs=0.01)


def test_products_sum_as_power_and_amplitude():
    power, amplitude = budgets.sum_products([-50.0, -50.0])
    assert power == pytest.approx(-50.0 + 10 * math.log10(2), abs=1e-9)
    assert amplitude == pytest.approx(-50.0 + 20 * math.log10(2), abs=1e-9)


# gain sigma tally

@pytest.mark.parametrize("entries", [
    [("P", 0.03), ("N", 0.04)],
    [("N", 0.04), ("P", 0.03)],
])
def test_sigma_of_two_devices(entries):
    tally = budgets.sigma_tally(entries)
    print("tally", tally)
    assert tally["P"] == pytest.approx(0.03)
    assert tally["N"] == pytest.approx(0.04)
    assert tally["differential"] == pytest.approx(0.025)


def test_sigma_of_a_shared_device_adds_in_full():
    tally = budgets.sigma_tally([("shared", 0.02), ("P", 0.02), ("N", 0.02)])
    assert tally["differential"] == pytest.approx(math.sqrt(0.02 ** 2 / 2 + 0.02 ** 2))
    with pytest.raises(budgets.BudgetError):
        budgets.sigma_tally([("Q", 0.01)])
