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


# split C-node sinks, the fold and series pairs

def nfet(path, d, g, s, w=4.0, l=2.0, kind="nfet"):
    block = path.split(".")[1]
    return budgets.Device(path, kind, block, {"d": d, "g": g, "s": s, "b": "vss"}, w, l)


def op(current, vds=0.4, gm_id=25.0):
    values = {name: 0.0 for name in budgets.OP_PARAMS}
    values.update(id=current, gm=gm_id * current, vds=vds, vgs=0.4, vdsat=0.1)
    return values


def sink_case(xs_currents):
    devices, ops = [], {}
    for half, xs in zip(("1p", "1n", "2p", "2n"), xs_currents):
        node = f"xdut.xcore.c{half}"
        for device, current in ((nfet(f"xdut.xdac.xpd_{half}", f"xdut.d{half}", "xdut.ios", "vdd",
                                      16.0, 4.0, "pfet"), 15e-9),
                                (nfet(f"xdut.xcore.xs_{half}", node, "xdut.nio", "vss", 10.74, 8.0), xs),
                                (nfet(f"xdut.xcore.xf_{half}", node, "xdut.xcore.nf", "vss", 1.0, 2.0), 15e-9 - xs)):
            devices.append(device)
            ops[device.path] = op(current)
    for device, current in ((nfet("xdut.xcore.xnf", "xdut.xcore.nf", "xdut.xcore.nf", "vss", 1.0, 2.0), 5e-9),
                            (nfet("xdut.xdac.xnn", "xdut.nio", "xdut.nio", "vss", 16.0, 8.0), 15e-9),
                            (nfet("xdut.xcore.xm4a_2p", "xdut.a1p", "xdut.xcore.c2p", "xdut.xcore.s4_2p"), 7.5e-9),
                            (nfet("xdut.xcore.xm4c_2p", "xdut.xcore.s4_2p", "xdut.xcore.c2p", "vss"), 7.5e-9)):
        devices.append(device)
        ops[device.path] = op(current)
    return devices, {"ops": ops, "run": budgets.Run("ss", 1.5, 0.0)}


def weights(devices, result):
    avt = {"nfet": 4e-3, "pfet": 6e-3}
    lines, _ = budgets.sigma_section(result, devices, avt)
    rows = {}
    for line in lines:
        cells = [c.strip() for c in line.strip("|").split("|")]
        if len(cells) == 10 and cells[0].startswith("x"):
            rows[cells[0]] = (cells[1], float(cells[7]), float(cells[8]))
    return rows


@pytest.mark.parametrize("xs_currents", [
    (10e-9, 10e-9, 10e-9, 9e-9),
    (9e-9, 10e-9, 10e-9, 10e-9),
])
def test_sink_parts_and_fold_take_their_share_of_io(xs_currents):
    print("C-node sink DC parts:", xs_currents)
    rows = weights(*sink_case(xs_currents))

    # each sink part counts by its part of its own C node's sink
    assert rows["xcore.xs_1n"] == ("N", 0.5, pytest.approx(10 / 15, abs=0.005))
    assert rows["xcore.xf_1n"] == ("N", 0.5, pytest.approx(5 / 15, abs=0.005))

    # the NF diode counts Ib/Io on the shared line, the NIO line Io less the largest DC part
    assert rows["xcore.xnf"] == ("shared", 1.0, pytest.approx(1 / 3, abs=0.005))
    assert rows["xdac.xnn"] == ("shared", 1.0, pytest.approx(1 / 3, abs=0.005))

    # a unit of a composite counts half of its parallel pair's share
    assert rows["xcore.xm4a_2p"][2] == pytest.approx(0.5)
    assert rows["xcore.xm4c_2p"][2] == pytest.approx(0.5)


def test_sink_tally_needs_four_sinks():
    devices, result = sink_case((10e-9, 10e-9, 10e-9, 10e-9))
    devices = [d for d in devices if not d.path.endswith("_2n")]
    with pytest.raises(budgets.BudgetError, match="four C-node sinks"):
        budgets.sigma_section(result, devices, {"nfet": 4e-3, "pfet": 6e-3})


def test_series_pair_shows_its_whole_vds():
    upper = nfet("xdut.xcore.xm5a_2p", "xdut.xcore.k2p", "xdut.xcore.c2p", "xdut.xcore.s5_2p")
    lower = nfet("xdut.xcore.xm5c_2p", "xdut.xcore.s5_2p", "xdut.xcore.c2p", "vss")
    result = {"ops": {upper.path: op(7e-9, vds=0.30), lower.path: op(7e-9, vds=0.02)}}
    rows = {r["device"].path: r for r in budgets.headroom_rows(result, [upper, lower])}
    print("series pair:", {p: round(r["vds"], 3) for p, r in rows.items()})
    assert rows[upper.path]["vds"] == pytest.approx(0.32)
    assert rows[upper.path]["margin"] == pytest.approx(0.20)
    assert rows[lower.path]["dummy"] and not rows[lower.path]["linear"]


@pytest.mark.parametrize("vds3, vds2", [(0.45, 0.42), (0.42, 0.45)])
def test_holder_table_gives_m3_against_its_diode(vds3, vds2):
    m2 = nfet("xdut.xcore.xm2_1p", "xdut.d1p", "xdut.d1p", "xdut.a1p")
    m3 = nfet("xdut.xcore.xm3_1p", "xdut.xs", "xdut.d1p", "xdut.xcore.c1p")
    result = {"ops": {m2.path: op(15e-9, vds=vds2), m3.path: op(15e-9, vds=vds3)}}
    rows = budgets.holder_rows(result, [m2, m3])
    print("holder rows:", rows)
    assert rows == [["xcore.xm3_1p", "xcore.xm2_1p", f"{vds3:.3f}", f"{vds2:.3f}",
                     f"{1e3 * (vds3 - vds2):.0f}"]]
    with pytest.raises(budgets.BudgetError, match="stacked diode"):
        budgets.holder_rows(result, [m3])


# Tables from slower runs

def test_sensitivity_section_keeps_order_and_sign(tmp_path):
    path = tmp_path / "sensitivity.csv"
    path.write_text("# made by: test; imd bench at tt, baseline -44.000\n"
                    "cell,node,net,imd_worst_dbc,change_db\n"
                    "quotl_core,D1P,D1P,-43.500,+0.500\n"
                    "quotl_core,CG,quotl_core.CG,-44.400,-0.400\n")
    lines = budgets.sensitivity_section(path)
    rows = [line for line in lines if line.startswith("| D1P") or line.startswith("| quotl_core.CG")]
    assert rows == ["| D1P | quotl_core | -43.50 | +0.50 |", "| quotl_core.CG | quotl_core | -44.40 | -0.40 |"]
    assert any("baseline -44.000" in line for line in lines)


@pytest.mark.parametrize("text", [
    "cell,node,net,imd_worst_dbc,change_db\nquotl_core,D1P,D1P,-43.5,+0.5\n",
    "# made by: test; x\ncell,node,net,imd_worst_dbc,change_db\nquotl_core,D1P,D1P,garbage,+0.5\n",
    "# made by: test; x\ncell,node,net,imd_worst_dbc,change_db\n",
])
def test_sensitivity_section_rejects(tmp_path, text):
    path = tmp_path / "sensitivity.csv"
    path.write_text(text)
    with pytest.raises(budgets.BudgetError):
        budgets.sensitivity_section(path)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(budgets.BudgetError, match="make core-load"):
        budgets.extracted_load_section(tmp_path / "core_load.md")
    with pytest.raises(budgets.BudgetError, match="make sensitivity"):
        budgets.sensitivity_section(tmp_path / "absent.csv")


def test_extracted_table_needs_cg(tmp_path):
    path = tmp_path / "core_load.md"
    path.write_text("| Node | Total (fF) |\n|---|---|\n| C1P | 644.4 |\n")
    with pytest.raises(budgets.BudgetError, match="CG"):
        budgets.extracted_load_section(path)


# Headroom over g and weak inversion

def test_inversion_coefficient_known_points():
    # gm·UT/ID at 2/(1 + sqrt(1 + 4·IC)) of its weak-inversion value
    for ic in (0.0, 0.1, 0.3, 2.0):
        ratio = 2 / (1 + math.sqrt(1 + 4 * ic))
        assert budgets.inversion_coefficient(ratio) == pytest.approx(ic, abs=1e-9)
    # half the weak-inversion slope is IC = 2, not 1 or 4
    assert budgets.inversion_coefficient(0.5) == pytest.approx(2.0)


@pytest.mark.parametrize("ratio", [0.0, -0.3, 1.2, math.nan])
def test_inversion_coefficient_refuses(ratio):
    with pytest.raises(budgets.BudgetError):
        budgets.inversion_coefficient(ratio)


@pytest.mark.parametrize("order", [(0.30, 0.15), (0.15, 0.30)])
def test_merged_headroom_takes_the_worse_state(order):
    device = nfet("xdut.xcomp.xm1_p", "xdut.xcomp.n1p", "inp", "xdut.xcomp.vlc")
    results = []
    for peak, vds in zip((0.0, 0.945), order):
        run = budgets.Run("ss", 1.5, 0.0, 1 / 16, peak)
        results.append({"run": run, "ops": {device.path: op(20e-9, vds=vds)}})
    rows = budgets.merged_headroom_rows(results, [device])
    print("merged:", rows[0]["state"], rows[0]["vds"])
    assert rows[0]["vds"] == pytest.approx(0.15)
    assert rows[0]["state"] == ("peak" if order[1] < order[0] else "rest")


def test_merged_headroom_skips_a_state_where_the_device_is_off():
    device = nfet("xdut.xexp.xm4_n", "outn", "xdut.xexp.den", "xdut.xexp.vle")
    rest = {"run": budgets.Run("ff", 1.98, 70.0), "ops": {device.path: op(10e-9, vds=0.35)}}
    peak = {"run": budgets.Run("ff", 1.98, 70.0, 1.0, 0.945), "ops": {device.path: op(1e-13, vds=0.01)}}
    for results in ([rest, peak], [peak, rest]):
        row = budgets.merged_headroom_rows(results, [device])[0]
        assert (row["state"], row["off"]) == ("rest", False)
        assert row["vds"] == pytest.approx(0.35)


def test_weak_inversion_groups_parallel_fingers():
    fingers = [nfet(f"xdut.xcomp.xm1{f}_p", "xdut.xcomp.n1p", "inp", "xdut.xcomp.vlc", w=8.0, l=4.0)
               for f in "ab"]
    output = nfet("xdut.xexp.xm4_p", "outp", "xdut.xexp.dep", "xdut.xexp.vle", w=8.0, l=4.0)
    groups = budgets.weak_inversion_groups(fingers + [output])
    sizes = sorted(len(group) for group in groups.values())
    assert sizes == [1, 2]
    with pytest.raises(budgets.BudgetError, match="expander output"):
        budgets.weak_inversion_groups(fingers)
