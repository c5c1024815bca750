#!/usr/bin/env python3
# QUOTL budget tables

from __future__ import annotations

import argparse
import csv
import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(REPO))

from quotl import DataError  # noqa: E402
from quotl.opraw import read_op_raw  # noqa: E402

TOP_DECK = REPO / "circuits" / "quotl.spice"
OUTPUT = REPO / "doc" / "budgets.md"
TABLES = REPO / "tables"
COMMAND = "python3 scripts/budgets.py"

K_BOLTZMANN = 1.380649e-23
Q_ELECTRON = 1.602176634e-19
C_UNIT = 10e-12
VDS_KNEE = 0.12
SPARE = 0.08
OMEGA_S = 2 * math.pi * 5.6e3
GF_DEPTH = 0.074
SIGMA_TARGET = 0.025
TIMEOUT_S = 300

KIT = {
    "sky130_fd_pr__nfet_01v8": "nfet",
    "sky130_fd_pr__pfet_01v8": "pfet",
    "sky130_fd_pr__cap_mim_m3_1": "mim",
}
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
          "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}

MATRIX = [f"c{i}{j}" for i in "gdsb" for j in "gdsb"]
OVERLAP = {("g", "s"): "cgso", ("g", "d"): "cgdo", ("g", "b"): "cgbo"}
JUNCTION = {("d", "b"): "capbd", ("s", "b"): "capbs"}
OP_PARAMS = ["id", "gm", "vgs", "vds", "vdsat"] + MATRIX + list(OVERLAP.values()) + list(JUNCTION.values())

BLOCK_NAMES = {"xbias": "bias", "xdac": "DAC", "xcomp": "compressor", "xcore": "core",
               "xloop": "loop mirror", "xexp": "expander", "xgdac": "gain DAC"}

C_NODES = ["xcore.c1p", "xcore.c1n", "xcore.c2p", "xcore.c2n", "cg"]
REFERENCE_NODE = "cg"

# g-scaled nodes and the diode or translinear device that sets each
# A setter written a+b is the parallel top pair of a composite of two units in
# series, which counts as one device of their summed W and twice their L.
POLE_NODES = [
    ("a1p", "xcore.xm1_1p"), ("a1n", "xcore.xm1_1n"),
    ("a2p", "xcore.xm1a_2p+xcore.xm1b_2p"), ("a2n", "xcore.xm1a_2n+xcore.xm1b_2n"),
    ("xcomp.ocp", "xcomp.xpo_p"), ("xcomp.ocn", "xcomp.xpo_n"),
    ("l1p", "xloop.xpm_p"), ("l1n", "xloop.xpm_n"),
    ("x2p", "xexp.xpi_p"), ("x2n", "xexp.xpi_n"),
    ("xexp.aep", "xexp.xm1_p"), ("xexp.aen", "xexp.xm1_n"),
    ("ep", "xexp.xm2a_p"), ("en", "xexp.xm2a_n"),
    ("gep", "xexp.xkg_p"), ("gen", "xexp.xkg_n"),
    ("xexp.kgp", "xexp.xpg_p"), ("xexp.kgn", "xexp.xpg_n"),
    ("gmc", "xcomp.xpg"),
    ("f", "xcore.xcg"), ("xcore.nf", "xcore.xnf"),
]

# gain sensitivity by device
SENSITIVITY = [
    (r"xcomp\.xm[123][a-d]?_[pn]", 1.0),
    (r"xcomp\.xm4[abc]_[pn]", 1.0),
    (r"xcomp\.xr[a-d]_[pn]", 1.0),
    (r"xcomp\.xp[om]_[pn]", 1.0),
    (r"xcomp\.xpg([ab]_[pn])?", 1.0),
    (r"xexp\.xm[1-4][ab]?_[pn]", 1.0),
    (r"xexp\.xpic?_[pn]", 1.0),
    (r"xexp\.xp[gf]_[pn]", 1.0),
    (r"xcore\.xm([4-9]|1[0-4])_g", 1.0),
    (r"xcore\.xm5[a-d]?_2[pn]", 1.0),
    (r"xcore\.xm[1-4][a-d]?_[12][pn]", 0.5),
    (r"xloop\.xpmo?_[pn]", 0.5),
    (r"xdac\.x(pd|na)_[12][pn]", 0.5),
    (r"xcore\.x[sf]_[12][pn]", 0.5),
    (r"xdac\.x(pf|pn|nn)|xcore\.x(s_g|nf)", 1.0),
]
SHARED = {"xcomp.xpg", "xcore.xm4_g", "xdac.xpf", "xdac.xpn", "xdac.xnn", "xcore.xs_g", "xcore.xnf"}

# Each C-node sink is xs (Io - Ib from NIO) plus xf (Ib - IC from the fold).
# The fold's source xpf, the C_G sink xs_g and the NF diode xnf move all four
# sinks together by their current over Io; the NIO line (xpn, xnn) moves the
# xs parts and xs_g against each other, which leaves Ib/Io of its error.
C_SINK = re.compile(r"xcore\.x[sf]_[12][pn]")
FOLD = {"xdac.xpf", "xcore.xs_g", "xcore.xnf"}
NIO_LINE = {"xdac.xpn", "xdac.xnn"}
# a device with its source or drain on one of these is half of a series pair
SERIES_MIDDLE = re.compile(r"xdut\.xcore\.s\d_\w+|xdut\.xdac\.sx")
SIDE_BY_DRAIN = {"gap": "P", "gep": "P", "gan": "N", "gen": "N"}


class BudgetError(Exception):
    pass


# SPICE reader

@dataclass
class Instance:
    name: str
    nodes: list[str]
    target: str
    params: dict[str, float]
    where: str


@dataclass
class Capacitor:
    name: str
    nodes: list[str]
    value: float
    where: str


@dataclass
class Subckt:
    name: str
    ports: list[str]
    instances: list[Instance] = field(default_factory=list)
    capacitors: list[Capacitor] = field(default_factory=list)


@dataclass
class Device:
    path: str
    kind: str
    block: str
    nets: dict[str, str]
    w: float
    l: float


@dataclass
class FlatCap:
    path: str
    block: str
    nets: list[str]
    value: float


def parse_value(text: str, where: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.lower())
    if not match:
        raise BudgetError(f"{where}: not a value: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2) or "", 1.0)


def logical_lines(path: Path):
    pending = None
    with open(path) as handle:
        for number, raw in enumerate(handle, start=1):
            line = raw.strip()
            if not line or line.startswith("*"):
                continue
            where = f"{path}:{number}"
            if line.startswith("+"):
                if pending is None:
                    raise BudgetError(f"{where}: continuation line with nothing to continue")
                pending = (pending[0] + " " + line[1:].strip(), pending[1])
                continue
            if pending is not None:
                yield pending
            pending = (line, where)
    if pending is not None:
        yield pending


def read_spice(path: Path, subckts: dict[str, Subckt] | None = None) -> dict[str, Subckt]:
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"netlist not found: {path}")
    subckts = {} if subckts is None else subckts
    current = None
    for line, where in logical_lines(path):
        tokens = line.split()
        head = tokens[0].lower()

        # dot commands
        if head == ".include":
            if current is not None or len(tokens) != 2:
                raise BudgetError(f"{where}: misplaced .include: {line!r}")
            read_spice(path.parent / tokens[1].strip("\"'"), subckts)
        elif head == ".subckt":
            if current is not None or len(tokens) < 2:
                raise BudgetError(f"{where}: misplaced .subckt: {line!r}")
            name = tokens[1].lower()
            if name in subckts:
                raise BudgetError(f"{where}: subcircuit {name} defined twice")
            current = Subckt(name, [t.lower() for t in tokens[2:]])
            subckts[name] = current
        elif head == ".ends":
            if current is None or (len(tokens) > 1 and tokens[1].lower() != current.name):
                raise BudgetError(f"{where}: .ends without its .subckt: {line!r}")
            current = None
        elif head.startswith("."):
            raise BudgetError(f"{where}: unknown command: {line!r}")

        # elements
        elif current is None:
            raise BudgetError(f"{where}: element outside a subcircuit: {line!r}")
        elif head.startswith("x"):
            params, rest = {}, []
            for token in tokens[1:]:
                if "=" in token:
                    key, _, value = token.partition("=")
                    if not key or not value:
                        raise BudgetError(f"{where}: bad parameter {token!r}")
                    params[key.lower()] = parse_value(value, where)
                elif params:
                    raise BudgetError(f"{where}: node after a parameter: {line!r}")
                else:
                    rest.append(token.lower())
            if len(rest) < 2:
                raise BudgetError(f"{where}: instance without nodes or subcircuit: {line!r}")
            current.instances.append(Instance(head, rest[:-1], rest[-1], params, where))
        elif head.startswith("c"):
            if len(tokens) != 4:
                raise BudgetError(f"{where}: capacitor needs two nodes and a value: {line!r}")
            current.capacitors.append(Capacitor(head, [t.lower() for t in tokens[1:3]],
                                                parse_value(tokens[3], where), where))
        else:
            raise BudgetError(f"{where}: unparsed line: {line!r}")
    if current is not None:
        raise BudgetError(f"{path}: .subckt {current.name} has no .ends")
    return subckts


def flatten(subckts: dict[str, Subckt], top: str, instance: str, nets: list[str]):
    devices, capacitors = [], []

    def walk(name, prefix, mapping, block):
        cell = subckts[name]
        def net(node):
            return mapping.get(node, f"{prefix}.{node}")

        for inst in cell.instances:
            path = f"{prefix}.{inst.name}"
            here = block or inst.name
            if inst.target in KIT:
                kind = KIT[inst.target]
                count = 2 if kind == "mim" else 4
                if len(inst.nodes) != count:
                    raise BudgetError(f"{inst.where}: {inst.target} takes {count} nodes, got {len(inst.nodes)}")
                if kind == "mim":
                    continue
                if "w" not in inst.params or "l" not in inst.params:
                    raise BudgetError(f"{inst.where}: {inst.name} has no w or l")
                devices.append(Device(path, kind, here, dict(zip("dgsb", map(net, inst.nodes))),
                                      inst.params["w"], inst.params["l"]))
            elif inst.target in subckts:
                child = subckts[inst.target]
                if len(inst.nodes) != len(child.ports):
                    raise BudgetError(f"{inst.where}: {inst.target} has {len(child.ports)} ports, "
                                      f"{inst.name} connects {len(inst.nodes)}")
                walk(inst.target, path, dict(zip(child.ports, map(net, inst.nodes))), here)
            else:
                raise BudgetError(f"{inst.where}: unknown subcircuit {inst.target}")
        for cap in cell.capacitors:
            capacitors.append(FlatCap(f"{prefix}.{cap.name}", block or "top",
                                      [net(n) for n in cap.nodes], cap.value))

    if top not in subckts:
        raise BudgetError(f"no subcircuit {top}")
    if len(nets) != len(subckts[top].ports):
        raise BudgetError(f"{top} has {len(subckts[top].ports)} ports, {len(nets)} given")
    walk(top, instance, dict(zip(subckts[top].ports, [n.lower() for n in nets])), None)
    return devices, capacitors


# bench deck

BENCH = """\
* supply, trim code 16 and gain code 39
vdd VDD 0 {vdd}
vss VSS 0 0
vt4 T4 0 {vdd}
vt3 T3 0 0
vt2 T2 0 0
vt1 T1 0 0
vt0 T0 0 0
rt4 T4 TRIM4 1k
rt3 T3 TRIM3 1k
rt2 T2 TRIM2 1k
rt1 T1 TRIM1 1k
rt0 T0 TRIM0 1k
.param gain_code=39
.func gbit(n) {floor(gain_code/2**n) - 2*floor(gain_code/2**(n+1))}
vgt6 GT6 0 {vdd*gbit(6)}
vgt5 GT5 0 {vdd*gbit(5)}
vgt4 GT4 0 {vdd*gbit(4)}
vgt3 GT3 0 {vdd*gbit(3)}
vgt2 GT2 0 {vdd*gbit(2)}
vgt1 GT1 0 {vdd*gbit(1)}
vgt0 GT0 0 {vdd*gbit(0)}
rgt6 GT6 GTRIM6 1k
rgt5 GT5 GTRIM5 1k
rgt4 GT4 GTRIM4 1k
rgt3 GT3 GTRIM3 1k
rgt2 GT2 GTRIM2 1k
rgt1 GT1 GTRIM1 1k
rgt0 GT0 GTRIM0 1k

* input bias 10 nA/g per side, the differential peak added on P and taken from N
iinp 0 INP {bias*(1 + peak)}
rinp INP 0 10g
cinp INP 0 0.5p
iinn 0 INN {bias*(1 - peak)}
rinn INN 0 10g
cinn INN 0 0.5p

* PTAT reference, and g = gfrac
bref 0 IREF i = 10n*(temper+273.15)/300.15
rref IREF 0 10g
cref IREF 0 0.5p
bg 0 IG i = gfrac*10n*(temper+273.15)/300.15
rg IG 0 10g
cg IG 0 0.5p

* outputs held at 0.6 V
vop OUTPS 0 0.6
rop OUTP OUTPS 100k
cop OUTP 0 1p
von OUTNS 0 0.6
ron OUTN OUTNS 100k
con OUTN 0 1p

xdut VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 quotl
"""
TRIM_NETS = {f"trim{bit}" for bit in range(5)} | {f"gtrim{bit}" for bit in range(7)}
INPUT_BIAS = 10e-9

# Headroom over g: the extreme corners at both ends of g, at rest and with the input at the
# peak of the dynamic-range point (151 nA on 160 nA at g = 1/16, 9.45 nA on 10 nA at g = 1).
HEADROOM_CORNERS = (("ss_cold", "ss", 1.5, 0.0), ("ff_hot", "ff", 1.98, 70.0))
HEADROOM_G = (1.0, 1 / 16)
PEAK = 0.945

# Devices that must stay in weak inversion at the largest input, 320 nA at g = 1/16: the
# compressor's input diodes and the expander's output devices. Inversion coefficient 0.1 is
# the usual edge of weak inversion, where gm·UT/ID has fallen to 2/(1 + sqrt(1.4)) of its
# weak-inversion value.
WEAK_INVERSION = (("compressor input", re.compile(r"xdut\.xcomp\.xm1[a-z]?_[pn]")),
                  ("expander output", re.compile(r"xdut\.xexp\.xm4[a-z]?_[pn]")))
WEAK_INVERSION_CURRENT = 320e-9
# pins whose voltage the pin table gives over g, and the corner that adds tt to the headroom runs
PIN_NAMES = ("INP", "INN", "IREF", "IG")
PIN_CORNER = ("tt", "tt", 1.8, 27.0)
WEAK_INVERSION_REFERENCE = 1e-9
IC_WEAK = 0.1
TOP_NETS = ("VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 "
            "GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0").split()


@dataclass
class Run:
    section: str
    vdd: float
    temp: float
    g: float = 1.0
    # differential input as a share of the bias, added on side P and taken from side N
    peak: float = 0.0

    @property
    def name(self):
        state = f"_peak{self.peak:g}" if self.peak else ""
        return f"{self.section}_{self.vdd:g}v_{self.temp:g}c_g{self.g:g}{state}"

    @property
    def g_text(self):
        return "1" if self.g == 1 else f"1/{round(1 / self.g)}"

    @property
    def caption(self):
        text = f"ngspice .op at {self.section}, {self.vdd:g} V, {self.temp:g} C, g = {self.g_text}"
        if self.peak:
            text += f", input at ±{100 * self.peak:g} % of its bias"
        return text


def vector(device: Device, param: str) -> str:
    return f"@m.{device.path}.m{MODEL[device.kind]}[{param}]"


def make_deck(run: Run, devices: list[Device], library: Path) -> str:
    saves = [vector(d, p) for d in devices for p in OP_PARAMS]
    lines = [f"QUOTL budgets, {run.caption}",
             f".lib {library} {run.section}",
             f".param vdd={run.vdd:g}",
             f".param gfrac={run.g:.6g} bias={INPUT_BIAS / run.g:.6e} peak={run.peak:.6g}",
             f".temp {run.temp:g}",
             f".include {TOP_DECK}",
             "", BENCH,
             ".options abstol=1e-15 reltol=1e-4",
             ".save all"]
    lines += [f".save {s}" for s in saves]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op",
              "write op.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_raw(path: Path) -> dict[str, float]:
    try:
        return read_op_raw(path)
    except DataError as error:
        raise BudgetError(str(error)) from None


def run_deck(folder: Path, name: str):
    """Run deck.cir in folder with ngspice in batch mode, its output in ngspice.log."""
    with open(folder / "ngspice.log", "w") as log:
        try:
            return subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except FileNotFoundError:
            raise BudgetError("ngspice not found on PATH") from None
        except subprocess.TimeoutExpired:
            raise BudgetError(f"{name}: ngspice timed out; see {folder}/ngspice.log") from None


def simulate(run: Run, devices: list[Device], work: Path, library: Path) -> dict:
    folder = work / run.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "deck.cir").write_text(make_deck(run, devices, library))

    # run ngspice
    started = time.monotonic()
    proc = run_deck(folder, run.name)
    seconds = time.monotonic() - started
    text = (folder / "ngspice.log").read_text(errors="replace")
    if proc.returncode != 0:
        raise BudgetError(f"{run.name}: ngspice exit {proc.returncode}; see {folder}/ngspice.log")
    # gmin stepping may fail on the way to a good point; a failed source step or a transient
    # operating point voids the run
    trouble = next((line for line in text.splitlines()
                    if re.search(r"error|failed|singular|too small|transient op", line, re.I)
                    and not re.search(r"gmin stepping failed", line, re.I)), None)
    if trouble:
        raise BudgetError(f"{run.name}: ngspice reported {trouble.strip()!r}; "
                          f"see {folder}/ngspice.log")

    # collect the operating point
    raw = read_raw(folder / "op.raw")
    ops = {}
    for device in devices:
        values = {}
        for param in OP_PARAMS:
            key = vector(device, param).lower()
            if key not in raw:
                raise BudgetError(f"{run.name}: {key} missing from the .op output")
            values[param] = raw[key]
        ops[device.path] = values
    for key in ("v(xdut.xcore.c1p)", "i(vdd)"):
        if key not in raw:
            raise BudgetError(f"{run.name}: {key} missing from the .op output")
    c1p = raw["v(xdut.xcore.c1p)"]
    if not 0.25 < c1p < 0.7:
        raise BudgetError(f"{run.name}: C1P at {c1p:.3f} V, the operating point is off its bias")
    pins = {}
    for pin in PIN_NAMES:
        key = f"v({pin.lower()})"
        if key not in raw:
            raise BudgetError(f"{run.name}: {key} missing from the .op output")
        pins[pin] = raw[key]
    return {"run": run, "ops": ops, "idd": -raw["i(vdd)"], "c1p": c1p, "pins": pins, "seconds": seconds}


# budget arithmetic

def thermal_voltage(temp_c: float) -> float:
    return K_BOLTZMANN * (temp_c + 273.15) / Q_ELECTRON


def product_dbc(cx: float, n: float, ut: float, current: float, omega=OMEGA_S) -> float:
    return 20 * math.log10(GF_DEPTH * omega * cx * n * ut / current)


def sum_products(products_dbc: list[float]) -> tuple[float, float]:
    power = 10 * math.log10(sum(10 ** (p / 10) for p in products_dbc))
    amplitude = 20 * math.log10(sum(10 ** (p / 20) for p in products_dbc))
    return power, amplitude


def sigma_tally(entries) -> dict:
    # entries: (side, weighted sigma) with side P, N or shared
    squares = {"P": 0.0, "N": 0.0, "shared": 0.0}
    for side, sigma in entries:
        if side not in squares:
            raise BudgetError(f"unknown side {side!r}")
        squares[side] += sigma ** 2
    total = math.sqrt((squares["P"] + squares["N"]) / 4 + squares["shared"])
    return {side: math.sqrt(value) for side, value in squares.items()} | {"differential": total}


def terminal_capacitance(op: dict, on: set[str]) -> float:
    total = sum(op[f"c{i}{j}"] for i in on for j in on)
    for pairs in (OVERLAP, JUNCTION):
        for (a, b), name in pairs.items():
            if (a in on) != (b in on):
                total += op[name]
    return total


def node_load(net: str, devices, capacitors, ops) -> dict:
    load = {"gate": 0.0, "source": 0.0, "drain": 0.0, "plain": 0.0, "parts": []}
    for device in devices:
        on = {t for t, n in device.nets.items() if n == net}
        if not on or on == {"b"}:
            continue
        if on == set("dgsb"):
            continue
        c = terminal_capacitance(ops[device.path], on)
        kind = "gate" if "g" in on and not ({"d", "s"} & on) else ("source" if "s" in on else "drain")
        load[kind] += c
        load["parts"].append((device.path, "".join(sorted(on)), c))
    for cap in capacitors:
        if net in cap.nets and cap.nets[0] != cap.nets[1]:
            load["plain"] += cap.value
            load["parts"].append((cap.path, "cap", cap.value))
    load["total"] = load["gate"] + load["source"] + load["drain"] + load["plain"]
    return load


def sensitivity(device: Device) -> float:
    name = short(device.path)
    for pattern, factor in SENSITIVITY:
        if re.fullmatch(pattern, name):
            return factor
    return 0.0


def side_of(device: Device) -> str:
    name = short(device.path)
    if name in SHARED:
        return "shared"
    if name.endswith("_g"):
        side = SIDE_BY_DRAIN.get(short(device.nets["d"]))
        if side is None:
            raise BudgetError(f"cannot place {name} on a side (drain {device.nets['d']})")
        return side
    if name.endswith("p"):
        return "P"
    if name.endswith("n"):
        return "N"
    raise BudgetError(f"cannot place {name} on a side")


def short(path: str) -> str:
    return path.removeprefix("xdut.")


def load_gmid_lookup():
    spec = importlib.util.spec_from_file_location("gmid_lookup", REPO / "scripts" / "gmid_lookup.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_avt(path: Path) -> dict[str, float]:
    if not path.is_file():
        raise BudgetError(f"mismatch table not found: {path}")
    with open(path) as handle:
        rows = [line.strip().split(",") for line in handle if line.strip() and not line.startswith("#")]
    header, rows = rows[0], rows[1:]
    if "device" not in header or "avt_fit_mv_um" not in header:
        raise BudgetError(f"{path}: no device or avt_fit_mv_um column")
    avt = {}
    for row in rows:
        kind = row[header.index("device")].removesuffix("_01v8")
        value = float(row[header.index("avt_fit_mv_um")]) * 1e-3
        if avt.setdefault(kind, value) != value:
            raise BudgetError(f"{path}: two A_VT fits for {kind}")
    for kind in ("nfet", "pfet"):
        if kind not in avt:
            raise BudgetError(f"{path}: no A_VT for {kind}")
    return avt


# tables

def fmt(value, digits=1):
    return f"{value:.{digits}f}"


def table(header: list[str], rows: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    out += ["| " + " | ".join(str(c) for c in row) + " |" for row in rows]
    return out


def supply_section(tt, devices) -> list[str]:
    rows, subtotals, total = [], {}, 0.0
    for device in devices:
        feeds = device.nets["s"] if device.kind == "pfet" else device.nets["d"]
        if feeds != "vdd":
            continue
        current = tt["ops"][device.path]["id"] * 1e9
        block = BLOCK_NAMES[device.block]
        subtotals[block] = subtotals.get(block, 0.0) + current
        total += current
        rows.append([block, short(device.path), device.kind, fmt(current)])
    if not rows:
        raise BudgetError("no device draws from VDD")
    summary = [[block, fmt(value)] for block, value in subtotals.items()]
    holder = sum(tt["ops"][d.path]["id"] for d in devices if short(d.path) == "xcore.xh") * 1e9
    tuning = subtotals.get("DAC", 0.0) + subtotals.get("loop mirror", 0.0) + holder
    summary += [["sum of the branches", fmt(total)], ["I(VDD), same .op", fmt(tt["idd"] * 1e9)]]
    return [
        "## Supply current",
        "",
        "Every device whose source (pfet) or drain (nfet) sits on VDD is one branch of the supply "
        "current. The block subtotals and their sum are compared with I(VDD) of the same operating "
        "point. The design target is 750 nA and the specification allows 1000 nA.",
        "",
        f"Supply current by branch, {tt['run'].caption}, made by scripts/budgets.py.",
        "",
        *table(["Block", "Device", "Type", "Current (nA)"], rows),
        "",
        f"Supply current by block, {tt['run'].caption}, made by scripts/budgets.py.",
        "",
        *table(["Block", "Current (nA)"], summary),
        "",
        "The supply-current row is judged on the transient of the idd bench, not on this .op.",
        "",
        f"The DAC, the loop mirror and the XS holder xh of the core draw {tuning:.1f} nA together "
        f"against their budget of 330 nA. Of that, xh passes {holder:.1f} nA, which is the M3 "
        "currents of the core, the compressor and the expander and nothing else.",
        "",
    ]


def gate_load_section(tt, devices, capacitors) -> tuple[list[str], dict]:
    loads = {net: node_load(f"xdut.{net}", devices, capacitors, tt["ops"]) for net in C_NODES}
    reference = loads[REFERENCE_NODE]["total"]
    rows = []
    for net, load in loads.items():
        delta = load["total"] - reference
        rows.append([short(net), fmt(load["gate"] * 1e15), fmt(load["source"] * 1e15),
                     fmt(load["drain"] * 1e15), fmt(load["plain"] * 1e15),
                     fmt(load["total"] * 1e15), fmt(delta * 1e15),
                     fmt(100 * delta / C_UNIT, 2)])
    worst = max(abs(load["total"] - reference) for load in loads.values())
    lines = [
        "## Gate load on the C nodes",
        "",
        "Every integrating node must carry the same load as CG to within 1 % of C (100 fF), "
        "because the generator's IC is scaled by C_G. The four unit MIM capacitors of each node "
        "(10 pF) are equal on every node and are left out.",
        "",
        "The load of a device on a node is the small-signal capacitance of the set S of its "
        "terminals on that node, with every other terminal held at AC ground. It is the sum of "
        "the intrinsic charge matrix over S (ngspice parameters cgg, cgd, cgs, cgb, cdg, cdd, "
        "cds, cdb, csg, csd, css, csb, cbg, cbd, cbs, cbb), plus each overlap capacitance "
        "(cgso, cgdo, cgbo) and junction capacitance (capbd, capbs) that has exactly one of its "
        "two terminals in S. The gate column holds devices with only their gate on the node, the "
        "source column holds the M3 followers (source and body on the node), and the drain "
        "column holds the C-node sinks. Plain capacitors on the node go in the plain column; "
        "the core's schematic holds none, since its wiring and well junctions come from the "
        "extraction (next table).",
        "",
        f"Load per C node, {tt['run'].caption}, made by scripts/budgets.py.",
        "",
        *table(["Node", "Gates (fF)", "Source (fF)", "Drain (fF)", "Plain C (fF)", "Total (fF)",
                "Minus CG (fF)", "Minus CG (% of C)"], rows),
        "",
        f"The largest difference from CG is {worst * 1e15:.1f} fF, "
        f"{100 * worst / C_UNIT:.2f} % of C, against the limit of 1 %.",
        "",
    ]
    return lines, {"worst": worst, "loads": loads}


def pole_section(tt, devices, capacitors, lookup_module) -> tuple[list[str], dict]:
    by_path = {short(d.path): d for d in devices}
    ut = thermal_voltage(tt["run"].temp)
    rows, products = [], []
    for net, setter in POLE_NODES:
        tops = [by_path.get(name) for name in setter.split("+")]
        flat = f"xdut.{net}"
        if None in tops:
            raise BudgetError(f"no device {setter} for node {net}")
        device = tops[0]
        if any(flat not in (top.nets["g"], top.nets["s"]) for top in tops):
            raise BudgetError(f"{setter} has neither gate nor source on {net}")
        load = node_load(flat, devices, capacitors, tt["ops"])
        current = sum(tt["ops"][top.path]["id"] for top in tops)
        if current <= 0:
            raise BudgetError(f"{setter} carries no current ({current:g} A)")
        width = sum(top.w for top in tops)
        length = device.l * (2 if len(tops) > 1 else 1)
        try:
            point = lookup_module.lookup(lookup_module.table_path(device.kind, TABLES),
                                         tt["run"].section, tt["run"].temp, length,
                                         current, width / length)
        except lookup_module.GmidLookupError as error:
            raise BudgetError(f"{setter}: {error}") from None
        n = point["n"]
        pole_khz = current / (load["total"] * n * ut) / (2 * math.pi) / 1e3
        product = product_dbc(load["total"], n, ut, current)
        products.append(product)
        rows.append([short(net), short(setter), fmt(load["total"] * 1e15), fmt(current * 1e9, 2),
                     f"{n:.3f}", fmt(pole_khz, 0), fmt(product)])
    power, amplitude = sum_products(products)
    lines = [
        "## Moving poles",
        "",
        "A node that carries a g-scaled current I through a capacitance Cx has a pole at "
        "I/(Cx·n·UT), which moves with g. Its lag at the IMD tones adds a product of about "
        "20·log10(0.074·ωs·Cx·n·UT/I) dBc at ωs = 2π·5.6 kHz. The plan allows −46 dBc for the "
        "sum.",
        "",
        "Cx is found as for the C nodes, with every device terminal and plain capacitor on the "
        "node. I is the current of the diode or translinear device that sets the node, and n is "
        "read from the gm/ID tables (tt, 27 C, at the device's own length and current per W/L) "
        "through the lookup function of scripts/gmid_lookup.py.",
        "",
        f"Moving poles, {tt['run'].caption}, made by scripts/budgets.py.",
        "",
        *table(["Node", "Set by", "Cx (fF)", "I (nA)", "n", "Pole (kHz)", "Product (dBc)"], rows),
        "",
        f"The products sum to {power:.1f} dBc as power and {amplitude:.1f} dBc as amplitude "
        "(worst case).",
        "",
    ]
    return lines, {"power": power, "amplitude": amplitude, "products": products}


def headroom_rows(result, devices):
    # a series pair counts as one device: the upper takes the lower's VDS too
    below = {d.nets["d"]: result["ops"][d.path]["vds"] for d in devices
             if SERIES_MIDDLE.fullmatch(d.nets["d"])}
    rows = []
    for device in devices:
        op = result["ops"][device.path]
        dummy = len(set(device.nets[t] for t in "dsb")) == 1
        lower = SERIES_MIDDLE.fullmatch(device.nets["d"]) is not None
        vds = op["vds"] + below.get(device.nets["s"], 0.0)
        off = op["id"] < 1e-12
        switch = device.nets["g"] in TRIM_NETS
        rows.append({"device": device, "vgs": op["vgs"], "vds": vds,
                     "margin": vds - VDS_KNEE, "linear": op["vds"] < op["vdsat"] and not lower,
                     "vdsat": op["vdsat"], "dummy": dummy or lower, "off": off, "switch": switch,
                     "id": op["id"]})
    return rows


def holder_rows(result, devices):
    # every M3 on XS against the stacked diode M2 on its gate
    rows = []
    for m3 in devices:
        if m3.nets["d"] != "xdut.xs" or m3.kind != "nfet":
            continue
        diodes = [d for d in devices if d.nets["d"] == m3.nets["g"] and d.nets["g"] == m3.nets["g"]]
        if not diodes:
            raise BudgetError(f"no stacked diode on the gate of {short(m3.path)}")
        vds3 = result["ops"][m3.path]["vds"]
        vds2 = result["ops"][diodes[0].path]["vds"] + below_vds(result, devices, diodes[0])
        rows.append([short(m3.path), short(diodes[0].path), fmt(vds3, 3), fmt(vds2, 3),
                     fmt(1e3 * (vds3 - vds2), 0)])
    if not rows:
        raise BudgetError("no M3 device on XS")
    return rows


def below_vds(result, devices, upper):
    lowers = [d for d in devices if d.nets["d"] == upper.nets["s"] and SERIES_MIDDLE.fullmatch(d.nets["d"])]
    return result["ops"][lowers[0].path]["vds"] if lowers else 0.0


def merged_headroom_rows(results, devices):
    """Each device's least margin over several states of one corner and g, with its state."""
    merged = {}
    for result in results:
        state = "peak" if result["run"].peak else "rest"
        for row in headroom_rows(result, devices):
            row = dict(row, state=state)
            path = row["device"].path
            if path not in merged:
                merged[path] = row
                continue
            # a device off in one state is judged where it conducts
            kept = merged[path]
            if kept["off"] and not row["off"]:
                merged[path] = row
            elif row["off"] == kept["off"] and row["margin"] < kept["margin"]:
                merged[path] = row
    return [merged[d.path] for d in devices]


def headroom_part(all_rows, caption) -> tuple[list[str], dict]:
    rows = [r for r in all_rows if not r["dummy"]]
    dummies = len(all_rows) - len(rows)
    low = sorted((r for r in rows if r["margin"] < SPARE and not r["off"] and not r["switch"]),
                 key=lambda r: r["margin"])

    def note(r):
        parts = ["trim switch"] if r["switch"] else []
        if r["off"]:
            parts.append("off")
        if r["linear"]:
            parts.append("linear")
        return ", ".join(parts) or "saturated"

    low_rows = [[BLOCK_NAMES[r["device"].block], short(r["device"].path), r["device"].kind,
                 fmt(r["id"] * 1e9, 2), fmt(r["vgs"], 3), fmt(r["vds"], 3), fmt(r["margin"], 3),
                 r.get("state", "rest"), note(r)] for r in low]
    blocks = {}
    for r in rows:
        if r["off"] or r["switch"]:
            continue
        block = BLOCK_NAMES[r["device"].block]
        if block not in blocks or r["margin"] < blocks[block]["margin"]:
            blocks[block] = r
    block_rows = [[block, short(r["device"].path), fmt(r["vgs"], 3), fmt(r["vds"], 3),
                   fmt(r["margin"], 3)] for block, r in blocks.items()]
    linear = [r for r in rows if r["linear"] and not r["off"] and not r["switch"]]
    switches = [r for r in rows if r["switch"] and not r["off"]]
    off_linear = [r for r in rows if r["linear"] and r["off"]]
    vgs_max = {kind: max((r for r in rows if r["device"].kind == kind
                          and not r["off"] and not r["switch"]),
                         key=lambda r: r["vgs"]) for kind in ("nfet", "pfet")}

    # state the linear region plainly
    if linear:
        names = ", ".join(short(r["device"].path) for r in linear)
        verdict = (f"{len(linear)} conducting signal or bias device(s) are in the "
                   f"linear region (VDS below the model's vdsat): {names}.")
    else:
        verdict = "No conducting signal or bias device is in the linear region."
    knee = [r for r in rows if r["margin"] < 0 and not r["off"] and not r["switch"]]
    if knee:
        verdict += (f" {len(knee)} conducting device(s) sit below the {VDS_KNEE:.2f} V knee: "
                    + ", ".join(short(r["device"].path) for r in knee) + ".")
    if switches:
        verdict += (" The closed trim switches conduct in the linear region, as a switch must.")
    if off_linear:
        verdict += (" The unit devices of the open trim bits ("
                    + ", ".join(short(r["device"].path) for r in off_linear)
                    + ") carry no current and sit at VDS near zero.")
    if low:
        short_of = f"{len(low)} conducting device(s) keep less than {SPARE * 1e3:.0f} mV of margin."
    else:
        short_of = f"Every conducting device keeps {SPARE * 1e3:.0f} mV of margin or more."
    lines = [
        f"Devices under {SPARE * 1e3:.0f} mV of margin, {caption}, made by scripts/budgets.py. "
        "The state is the one that gave the least margin.",
        "",
        *table(["Block", "Device", "Type", "I (nA)", "VGS (V)", "VDS (V)", "Margin (V)", "State", "Region"],
               low_rows),
        "",
        f"Least margin by block, {caption}, made by scripts/budgets.py (conducting devices).",
        "",
        *table(["Block", "Device", "VGS (V)", "VDS (V)", "Margin (V)"], block_rows),
        "",
        short_of + " " + verdict + f" The {dummies} dummy gates (drain, source and body on one net) and lower "
        "halves of series pairs are left out; the upper half of a pair shows the pair's VDS. "
        f"Outside the switches, the largest VGS is {vgs_max['nfet']['vgs']:.3f} V (nfet, "
        f"{short(vgs_max['nfet']['device'].path)}) and the largest VSG is "
        f"{vgs_max['pfet']['vgs']:.3f} V (pfet, {short(vgs_max['pfet']['device'].path)}).",
        "",
    ]
    return lines, {"low": low, "linear": linear, "knee": knee, "blocks": blocks, "off_linear": off_linear,
                   "vgs_max": vgs_max}


def inversion_coefficient(ratio):
    """Inversion coefficient from gm·UT/ID over its weak-inversion value, 2/(1 + sqrt(1 + 4·IC))."""
    if not 0 < ratio <= 1.0 + 1e-6:
        raise BudgetError(f"gm·UT/ID ratio {ratio:.4g} lies outside (0, 1]")
    return max(0.0, ((2 / min(ratio, 1.0) - 1) ** 2 - 1) / 4)


def weak_inversion_groups(devices):
    """Parallel devices matched by WEAK_INVERSION, each group with its fingers' sizes."""
    groups = {}
    for label, pattern in WEAK_INVERSION:
        for device in devices:
            if not pattern.fullmatch(device.path):
                continue
            key = (label, device.block, tuple(device.nets[t] for t in "dgsb"))
            groups.setdefault(key, []).append(device)
    for label, _ in WEAK_INVERSION:
        if not any(key[0] == label for key in groups):
            raise BudgetError(f"no {label} device found for the weak-inversion check")
    for key, fingers in groups.items():
        if len({(d.kind, d.l) for d in fingers}) != 1:
            raise BudgetError(f"the {key[0]} fingers {[short(d.path) for d in fingers]} differ in type or length")
    return groups


def weak_inversion_deck(section, vdd, temp, groups, library):
    lines = [f"QUOTL weak inversion of the input and output devices, {section}, {temp:g} C",
             f".lib {library} {section}", f".temp {temp:g}", f"vdd vdd 0 {vdd:g}"]
    saves = []
    for index, fingers in enumerate(groups.values()):
        for level, current in (("ref", WEAK_INVERSION_REFERENCE), ("top", WEAK_INVERSION_CURRENT)):
            node = f"d{index}_{level}"
            lines.append(f"i{index}_{level} 0 {node} {current:.6e}")
            for number, device in enumerate(fingers):
                name = f"x{index}_{level}_{number}"
                lines.append(f"{name} {node} {node} 0 0 {MODEL[device.kind]} w={device.w:g} l={device.l:g}")
                saves += [f"@m.{name}.m{MODEL[device.kind]}[{param}]" for param in ("gm", "id")]
    lines += [".options abstol=1e-15 reltol=1e-5"] + [f".save {s}" for s in saves]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op", "write op.raw", "quit",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def weak_inversion_section(devices, work, library):
    groups = weak_inversion_groups(devices)
    rows, failing = [], []
    for corner, section, vdd, temp in HEADROOM_CORNERS:
        folder = work / f"weak_inversion_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.cir").write_text(weak_inversion_deck(section, vdd, temp, groups, library))
        proc = run_deck(folder, f"{corner}, weak inversion")
        if proc.returncode != 0:
            raise BudgetError(f"{corner}: the weak-inversion deck failed; see {folder}/ngspice.log")
        raw = read_raw(folder / "op.raw")
        ut = thermal_voltage(temp)
        for index, ((label, _, _), fingers) in enumerate(groups.items()):
            figures = {}
            for level in ("ref", "top"):
                gm = current = 0.0
                for number, device in enumerate(fingers):
                    name = f"x{index}_{level}_{number}"
                    for param in ("gm", "id"):
                        key = f"@m.{name}.m{MODEL[device.kind]}[{param}]".lower()
                        if key not in raw:
                            raise BudgetError(f"{corner}: {key} missing from the weak-inversion .op")
                    gm += raw[f"@m.{name}.m{MODEL[device.kind]}[gm]".lower()]
                    current += raw[f"@m.{name}.m{MODEL[device.kind]}[id]".lower()]
                if current <= 0 or gm <= 0:
                    raise BudgetError(f"{corner}: {label} carries no current in the weak-inversion deck")
                figures[level] = gm * ut / current
            ratio = figures["top"] / figures["ref"]
            ic = inversion_coefficient(ratio)
            size = " + ".join(f"w={d.w:g} l={d.l:g}" for d in fingers)
            names = ", ".join(short(d.path) for d in fingers)
            rows.append([corner, label, names, size, fmt(figures["ref"], 3), fmt(figures["top"], 3),
                         fmt(ratio, 3), fmt(ic, 3), "yes" if ic <= IC_WEAK else "no"])
            if ic > IC_WEAK:
                failing.append(f"{names} at {corner} (inversion coefficient {ic:.2f})")
    verdict = ("Every listed device stays in weak inversion at 320 nA." if not failing else
               "Short of weak inversion at 320 nA: " + "; ".join(failing) + ".")
    lines = [
        "### Weak inversion at the largest input",
        "",
        "The compressor's input devices carry the pin current and the expander's output devices "
        "the output current, up to 320 nA at g = 1/16. Each is simulated alone as a diode at "
        f"{WEAK_INVERSION_REFERENCE * 1e9:g} nA and at {WEAK_INVERSION_CURRENT * 1e9:g} nA, with its "
        "fingers in parallel, and the inversion coefficient IC follows from the fall of gm·UT/ID, "
        f"which is 2/(1 + sqrt(1 + 4·IC)) of its weak-inversion value. IC must stay at or under {IC_WEAK:g}.",
        "",
        *table(["Corner", "Devices", "Instances", "Size", "gm·UT/ID at 1 nA", "at 320 nA", "Ratio", "IC",
                "Weak"], rows),
        "",
        verdict,
        "",
    ]
    return lines, {"failing": failing}


def pin_section(pin_runs) -> list[str]:
    rows = []
    order = [PIN_CORNER[0]] + [corner for corner, *_ in HEADROOM_CORNERS]
    for (corner, g), result in sorted(pin_runs.items(), key=lambda item: (order.index(item[0][0]), -item[0][1])):
        run = result["run"]
        rows.append([corner, run.g_text, fmt(INPUT_BIAS / g * 1e9, 0)]
                    + [fmt(result["pins"][pin], 3) for pin in PIN_NAMES])
    return [
        "## Pin voltages over g",
        "",
        "Pin voltages at rest, with the input bias at 10 nA/g a side and IG = g·IREF, ngspice .op of "
        "the whole macro, made by scripts/budgets.py. The outputs are held at 0.6 V.",
        "",
        *table(["Corner", "g", "Bias (nA)"] + [f"{pin} (V)" for pin in PIN_NAMES], rows),
        "",
    ]


def headroom_section(over_g, ss, tt, devices, weak):
    lines = [
        "## Headroom",
        "",
        f"Every branch must keep VDS (VSD for a pfet) at least {VDS_KNEE:.2f} V, which is 5·UT "
        f"plus margin, and the plan asks for {SPARE * 1e3:.0f} mV of spare above that. The margin "
        "is VDS − 0.12 V. VGS and VDS are the model's own values from the .op (vgs, vds), so a "
        "pfet shows VSG and VSD. A device is called linear when VDS is below the model's vdsat. "
        "Devices that carry under 1 pA are marked off, and they and the trim switches are left "
        "out of the tables. The rule holds at ss_cold and ff_hot, at g = 1 with 10 nA a side and "
        "at g = 1/16 with 160 nA a side, both at rest and with the input at its peak, "
        f"±{100 * PEAK:g} % of the bias on the two sides (the dynamic-range point), and each "
        "device is judged in the state that leaves it least.",
        "",
    ]
    info = {}
    for (corner, g), results in over_g.items():
        run = results[0]["run"]
        caption = (f"ngspice .op at {run.section}, {run.vdd:g} V, {run.temp:g} C, g = {run.g_text}, "
                   f"at rest and at ±{100 * PEAK:g} %")
        part_lines, part_info = headroom_part(merged_headroom_rows(results, devices), caption)
        lines += [f"### {corner}, g = {run.g_text}", "", *part_lines]
        info[(corner, g)] = part_info
    lines += weak
    lines += [
        "### Drain rail XS",
        "",
        "The follower xh holds XS at two VGS of the core's unit, so that every M3 sees about the "
        "VDS of the stacked diode M2 on its gate. A difference moves its loop's gain through the "
        "nfet's VA of 5 to 9 V (tables/gmid_nfet_01v8.csv), and what counts is how much it "
        "changes between corners.",
        "",
    ]
    for result in (ss, tt):
        lines += [f"VDS of each M3 on XS against its M2, {result['run'].caption}, made by "
                  "scripts/budgets.py.", "",
                  *table(["M3", "M2", "VDS3 (V)", "VDS2 (V)", "Difference (mV)"],
                         holder_rows(result, devices)), ""]
    return lines, info


def sigma_section(ss, devices, avt) -> tuple[list[str], dict]:
    groups = {}
    for device in devices:
        key = (device.block, device.kind, tuple(device.nets[t] for t in "dgsb"))
        groups.setdefault(key, []).append(device)
    rows, entries = [], []
    current = {d.path: ss["ops"][d.path]["id"] for d in devices}
    sinks = {}
    for device in devices:
        if C_SINK.fullmatch(short(device.path)):
            sinks.setdefault(device.nets["d"], []).append(device)
    d_sources = [current[d.path] for d in devices if re.fullmatch(r"xdac\.xpd_[12][pn]", short(d.path))]
    if not d_sources or len(sinks) != 4:
        raise BudgetError("cannot find the D sources and the four C-node sinks")
    io = sum(d_sources) / len(d_sources)
    nio_share = 1 - max(current[d.path] for d in devices if re.fullmatch(r"xcore\.xs_[12][pn]", short(d.path))) / io
    for device in devices:
        factor = sensitivity(device)
        if factor == 0:
            continue
        op = ss["ops"][device.path]
        if op["id"] <= 0 or op["gm"] <= 0:
            raise BudgetError(f"{short(device.path)} has no current or gm at {ss['run'].name}")
        name = short(device.path)

        # the part of the gain's current that this device carries
        if C_SINK.fullmatch(name):
            share = op["id"] / sum(current[d.path] for d in sinks[device.nets["d"]])
        elif name in FOLD:
            share = op["id"] / io
        elif name in NIO_LINE:
            share = nio_share
        else:
            group = groups[(device.block, device.kind, tuple(device.nets[t] for t in "dgsb"))]
            share = op["id"] / sum(ss["ops"][d.path]["id"] for d in group)
        if SERIES_MIDDLE.fullmatch(device.nets["s"]) or SERIES_MIDDLE.fullmatch(device.nets["d"]):
            share /= 2
        gm_id = op["gm"] / op["id"]
        sigma_i = gm_id * avt[device.kind] / math.sqrt(device.w * device.l)
        weighted = factor * share * sigma_i
        side = side_of(device)
        entries.append((side, weighted))
        rows.append([short(device.path), side, device.kind, f"{device.w:g}/{device.l:g}",
                     fmt(op["id"] * 1e9, 2), fmt(gm_id, 1), fmt(100 * sigma_i, 2),
                     f"{factor:g}", f"{share:.2f}", fmt(100 * weighted, 2)])
    tally = sigma_tally(entries)
    lines = [
        "## Gain mismatch",
        "",
        "Each device's current error is σI/I = (gm/ID)·A_VT/√(W·L), with gm/ID from the .op and "
        f"A_VT from the mismatch table ({avt['nfet'] * 1e3:.3f} mV·µm for the nfet, "
        f"{avt['pfet'] * 1e3:.3f} mV·µm for the pfet, fitted at tt_mm, 27 C). It enters the "
        "differential gain with its sensitivity and its share of the current of its parallel "
        "group (devices of one block on the same four nets, such as three M4 units).",
        "",
        "The sensitivity is 1 for the compressor and expander loops (M1 to M4 and their copies, "
        "their Iref sinks and sources, the compressor's output mirror and Ig_f mirror), for the "
        "core's Ig_f copies xm4_g to xm12_g, for the I2 copy xm5_2p/n and for the expander's "
        "input mirror. It is 1/2 inside the filter loop, for M1 to M4 of the four halves, the "
        "feedback copies xm4_2p/n, the loop mirror, and the D sources, A sinks and the two parts "
        "of each C-node sink (xs from NIO, xf from the fold) of the four halves. The fold's "
        "source xpf, the C_G sink xs_g, the NF diode xnf and the NIO line (xpn, xnn) move all "
        "four C-node sinks together, and a common sink error moves the differential gain in "
        "full, so they count 1 on the shared line. Every other device counts 0. That includes "
        "cascodes, which pass their current unchanged, and the generator's own M1 to M3, D "
        "source and A sink, which move every Ig_f copy alike, so the compressor's product and "
        "the expander's quotient cancel their error.",
        "",
        "The share is the part of the gain's current that a device carries: its part of a "
        "parallel group, its part of its C-node sink, its current over Io for xpf, xs_g and xnf, "
        "and Ib/Io for the NIO line, whose error the xs parts and xs_g take in opposite "
        "directions. A unit of a composite (two parallel units in series with two more) counts "
        "half again, because each series half carries half of the composite's error.",
        "",
        "Each side's error is the root-sum-square over its devices. The sides are independent, "
        "so the differential gain's σ is (σP² + σN²)^½/2, which is σ_side/√2 for equal sides. "
        "The Ig_f diode xpg and the copy xm4_g that feeds it serve both sides and add in full.",
        "",
        f"Gain σ by device, {ss['run'].caption}, made by scripts/budgets.py.",
        "",
        *table(["Device", "Side", "Type", "W/L (µm)", "I (nA)", "gm/ID (1/V)", "σI/I (%)",
                "Sensitivity", "Share", "Weighted (%)"], rows),
        "",
        f"Gain σ by side, {ss['run'].caption}, made by scripts/budgets.py.",
        "",
        *table(["Part", "σ (%)"], [["side P", fmt(100 * tally["P"], 2)],
                                   ["side N", fmt(100 * tally["N"], 2)],
                                   ["shared", fmt(100 * tally["shared"], 2)],
                                   ["differential gain", fmt(100 * tally["differential"], 2)],
                                   ["target", fmt(100 * SIGMA_TARGET, 2)]]),
        "",
    ]
    return lines, tally


# main

def extracted_load_section(path: Path) -> list[str]:
    if not path.is_file():
        raise BudgetError(f"{short(str(path))} is missing (make core-load)")
    body = [line for line in path.read_text().splitlines() if not line.startswith("<!--")]
    if not any(line.startswith("| CG ") for line in body):
        raise BudgetError(f"{short(str(path))} holds no CG row")
    return [
        "## Gate load on the extracted core",
        "",
        "The same budget on the drawn core, wiring included, from the extraction of the layout "
        "(`make core-load`, which writes tables/core_load.md). Every C node must carry C_G's load "
        "to within 1 % of C.",
        "",
        *[line for line in body if line.strip() or line == ""],
        "",
    ]


def sensitivity_section(path: Path) -> list[str]:
    if not path.is_file():
        raise BudgetError(f"{short(str(path))} is missing (make sensitivity)")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# made by:"):
        raise BudgetError(f"{short(str(path))} does not start with its generator line")
    run = lines[0].split(";", 1)[1].strip() if ";" in lines[0] else ""
    reader = csv.DictReader(lines[1:])
    rows = []
    for row in reader:
        try:
            rows.append([row["net"], row["cell"], f"{float(row['imd_worst_dbc']):.2f}",
                         f"{float(row['change_db']):+.2f}"])
        except (KeyError, TypeError, ValueError):
            raise BudgetError(f"{short(str(path))}: unreadable row {row}") from None
    if not rows:
        raise BudgetError(f"{short(str(path))} holds no rows")
    return [
        "## IMD sensitivity by node",
        "",
        "Change of imd_worst_dbc when 50 fF is added from one node to VSS, one node at a time, "
        f"made by `make sensitivity` (tables/imd_sensitivity.csv): {run}. A positive change is a "
        "worse product. This table, not the moving-pole estimate, guides which devices may grow.",
        "",
        *table(["Node", "Cell", "Worse product (dBc)", "Change (dB)"], rows),
        "",
    ]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Write doc/budgets.md from ngspice operating points.")
    parser.add_argument("--work", type=Path, default=None, help="run folder (default: a new one under /tmp)")
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice processes at once (default: %(default)s)")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        # find the kit
        root = os.environ.get("PDK_ROOT")
        if not root:
            raise BudgetError("PDK_ROOT is not set")
        library = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
        if not library.is_file():
            raise BudgetError(f"model library not found: {library}")

        # read the circuits
        print(f"budgets: reading {TOP_DECK.relative_to(REPO)}", flush=True)
        subckts = read_spice(TOP_DECK)
        devices, capacitors = flatten(subckts, "quotl", "xdut", TOP_NETS)
        for device in devices:
            if device.block not in BLOCK_NAMES:
                raise BudgetError(f"cannot place {device.path} in a block")
        print(f"budgets: {len(devices)} transistors, {len(capacitors)} capacitors", flush=True)
        lookup_module = load_gmid_lookup()
        avt = read_avt(TABLES / "mismatch.csv")

        # simulate both corners
        work = args.work or Path(tempfile.mkdtemp(prefix="quotl_budgets_"))
        runs = [Run("tt", 1.8, 27.0), Run("ss", 1.5, 0.0)]
        keys = [None, None]
        for corner, section, vdd, temp in HEADROOM_CORNERS:
            for g in HEADROOM_G:
                for peak in (0.0, PEAK):
                    runs.append(Run(section, vdd, temp, g, peak))
                    keys.append((corner, g))
        corner, section, vdd, temp = PIN_CORNER
        runs.append(Run(section, vdd, temp, 1 / 16))
        keys.append((corner, 1 / 16))
        print(f"budgets: ngspice .op at {len(runs)} points in {work}", flush=True)
        with ThreadPoolExecutor(max_workers=min(len(runs), args.jobs)) as pool:
            futures = [pool.submit(simulate, run, devices, work, library) for run in runs]
            results = [f.result() for f in futures]
        tt, ss = results[:2]
        over_g = {}
        pin_runs = {(PIN_CORNER[0], 1.0): tt}
        for key, result in zip(keys[2:], results[2:]):
            if key[0] == PIN_CORNER[0]:
                pin_runs[key] = result
                continue
            over_g.setdefault(key, []).append(result)
            if not result["run"].peak:
                pin_runs[key] = result
        for result in results:
            print(f"budgets: {result['run'].name} done in {result['seconds']:.1f} s, "
                  f"C1P {result['c1p']:.3f} V, I(VDD) {result['idd'] * 1e9:.1f} nA", flush=True)
        print("budgets: weak inversion of the input and output devices", flush=True)
        weak, weak_info = weak_inversion_section(devices, work, library)
        if args.work is None:
            shutil.rmtree(work)

        # build the tables
        print("budgets: supply current", flush=True)
        supply = supply_section(tt, devices)
        print("budgets: gate load", flush=True)
        gate, gate_info = gate_load_section(tt, devices, capacitors)
        print("budgets: moving poles", flush=True)
        poles, pole_info = pole_section(tt, devices, capacitors, lookup_module)
        print("budgets: headroom", flush=True)
        headroom, headroom_info = headroom_section(over_g, ss, tt, devices, weak)
        print("budgets: gain mismatch", flush=True)
        sigma, tally = sigma_section(ss, devices, avt)
    except BudgetError as error:
        print(f"budgets: error: {error}", file=sys.stderr)
        return 1

    # take in the tables that slower runs made
    try:
        extracted = extracted_load_section(TABLES / "core_load.md")
        sensitivity = sensitivity_section(TABLES / "imd_sensitivity.csv")
    except BudgetError as error:
        print(f"budgets: error: {error}", file=sys.stderr)
        return 1

    # write the document in one piece
    text = "\n".join([
        f"<!-- Generated by {COMMAND}. Do not edit. -->",
        "",
        "# QUOTL budgets",
        "",
        "These tables hold the budgets of the macro device by device, taken from "
        "ngspice operating points of the whole macro with the core as a schematic. The bench drives it as the idd bench does: "
        "10 nA into INP and INN, PTAT IREF and IG = IREF (g = 1), the outputs held at 0.6 V "
        "through 100 kΩ, trim code 16 and gain code 39. You regenerate this file with "
        f"`{COMMAND}`, which takes about a minute.",
        "",
        *supply, *gate, *extracted, *poles, *sensitivity, *headroom, *pin_section(pin_runs), *sigma,
    ]).rstrip() + "\n"
    temporary = args.output.with_suffix(".md.tmp")
    temporary.write_text(text)
    temporary.replace(args.output)

    # report the figures
    print(f"budgets: I(VDD) {tt['idd'] * 1e9:.1f} nA at tt", flush=True)
    print(f"budgets: C-node load, largest difference from CG {gate_info['worst'] * 1e15:.1f} fF "
          f"({100 * gate_info['worst'] / C_UNIT:.2f} % of C)", flush=True)
    print(f"budgets: moving poles {pole_info['power']:.1f} dBc power, "
          f"{pole_info['amplitude']:.1f} dBc amplitude", flush=True)
    for (corner, g), info in headroom_info.items():
        print(f"budgets: headroom at {corner}, g = {g:g}, {len(info['low'])} devices under {SPARE:.2f} V margin, "
              f"{len(info['knee'])} below the knee, {len(info['linear'])} conducting in the linear region",
              flush=True)
    print(f"budgets: weak inversion at 320 nA, {len(weak_info['failing'])} device groups short of it", flush=True)
    print(f"budgets: gain sigma {100 * tally['differential']:.2f} % "
          f"(target {100 * SIGMA_TARGET:.1f} %)", flush=True)
    print(f"budgets: wrote {args.output} in {time.monotonic() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
