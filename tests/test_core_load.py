# C-node load bench tests

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("core_load", ROOT / "benches" / "core_load.py")
core_load = importlib.util.module_from_spec(spec)
sys.modules["core_load"] = core_load
spec.loader.exec_module(core_load)


def op(**values):
    table = dict.fromkeys(core_load.PARAMS, 0.0)
    table.update(vds=0.4)
    table.update(values)
    return table


def test_reader_takes_devices_and_wires():
    print("reading the two-node case")
    fets, wires = core_load.read_core(CASES / "core_load_netlist.spice")
    assert sorted(fets) == ["x2", "x3", "x4"]
    assert fets["x4"] == ("sky130_fd_pr__nfet_01v8", {"d": "xs", "g": "d1p", "s": "c1p", "b": "c1p"})
    assert wires == [("c1p", "vss", pytest.approx(10e-15)), ("cg", "vss", pytest.approx(5e-15)),
                     ("c1p", "cg", pytest.approx(2e-15))]


def test_known_loads():
    print("loads of the two-node case")
    fets, wires = core_load.read_core(CASES / "core_load_netlist.spice")
    ops = {"x2": op(cgg=30e-15, cgso=1e-15, cgdo=1e-15),
           "x3": op(cgg=20e-15, cgso=1e-15, cgdo=1e-15),
           "x4": op(css=8e-15, csb=1e-15, cbs=1e-15, cbb=2e-15, cgso=3e-15, capbd=4e-15)}
    loads = core_load.all_loads(fets, wires, ops, nodes=["c1p", "cg"])

    # gate 30 + 1 + 1, source 8 + 1 + 1 + 2 + 3 + 4, wiring 10 + 2
    assert loads["c1p"]["gate"] == pytest.approx(32e-15)
    assert loads["c1p"]["source"] == pytest.approx(19e-15)
    assert loads["c1p"]["wiring"] == pytest.approx(12e-15)
    assert loads["c1p"]["total"] == pytest.approx(63e-15)

    # CG: gate 22, wiring 5 + 2
    assert loads["cg"]["total"] == pytest.approx(29e-15)
    assert loads["c1p"]["difference"] == pytest.approx(34e-15)
    assert loads["c1p"]["percent"] == pytest.approx(0.34)


def test_spread_takes_the_larger_difference_either_way():
    fets, wires = core_load.read_core(CASES / "core_load_netlist.spice")
    for light, heavy in ((10e-15, 90e-15), (90e-15, 10e-15)):
        ops = {"x2": op(cgg=light), "x3": op(cgg=50e-15), "x4": op(css=heavy)}
        loads = core_load.all_loads(fets, wires, ops, nodes=["c1p", "cg"])
        expected = (light + heavy + 12e-15) - (50e-15 + 7e-15)
        assert loads["c1p"]["percent"] == pytest.approx(100 * expected / 10e-12)
    print("spread checked in both orders")


def test_table_names_the_run():
    fets, wires = core_load.read_core(CASES / "core_load_netlist.spice")
    ops = {name: op(cgg=1e-15) for name in fets}
    text = core_load.table(core_load.all_loads(fets, wires, ops, nodes=["c1p", "cg"]), "Loads, ngspice .op at tt.")
    assert text.splitlines()[0] == "Loads, ngspice .op at tt."
    assert "| C1P |" in text and "| CG |" in text


def test_garbled_netlist_fails():
    with pytest.raises(core_load.LoadError, match="unparsed line"):
        core_load.read_core(CASES / "core_load_garbled.spice")


def test_missing_netlist_fails():
    with pytest.raises(core_load.LoadError, match="no such file"):
        core_load.read_core(CASES / "no_such_core.spice")


def test_missing_operating_point_fails():
    fets, wires = core_load.read_core(CASES / "core_load_netlist.spice")
    with pytest.raises(core_load.LoadError, match="no operating point"):
        core_load.all_loads(fets, wires, {"x2": op()}, nodes=["c1p", "cg"])


def test_truncated_raw_fails():
    with pytest.raises(core_load.LoadError, match="3 variables but 2 values"):
        core_load.read_raw(CASES / "core_load_truncated_raw.txt")


def test_reversed_device_takes_the_other_side_of_the_matrix():
    print("a sink whose netlist drain is its source")
    fets = {"x0": ("sky130_fd_pr__nfet_01v8", {"d": "vss", "g": "nio", "s": "c1p", "b": "vss"})}
    values = dict(cdd=30e-15, css=200e-15, capbs=5e-15, capbd=1e-15)
    forward = core_load.node_loads("c1p", fets, [], {"x0": op(**values)})
    backward = core_load.node_loads("c1p", fets, [], {"x0": op(vds=-0.4, **values)})
    assert forward["source"] == pytest.approx(205e-15)
    assert backward["drain"] == pytest.approx(35e-15)
    assert backward["source"] == 0.0
