#!/usr/bin/env python3
# C-node load bench

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quotl import DataError  # noqa: E402
from quotl.opraw import read_op_raw  # noqa: E402

TOP = ROOT / "circuits" / "quotl.spice"
C_NODES = ["c1p", "c1n", "c2p", "c2n", "cg"]
REFERENCE = "cg"
C_NOMINAL = 10e-12
FETS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
MATRIX = [f"c{i}{j}" for i in "gdsb" for j in "gdsb"]
OVERLAP = {("g", "s"): "cgso", ("g", "d"): "cgdo", ("g", "b"): "cgbo"}
JUNCTION = {("d", "b"): "capbd", ("s", "b"): "capbs"}
PARAMS = MATRIX + list(OVERLAP.values()) + list(JUNCTION.values()) + ["vds"]
SWAP = {"d": "s", "s": "d"}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
TIMEOUT_S = 600

BENCH = """\
* QUOTL C-node loads, g = 1, code 16, gain code 39
.include {header}
.include {netlist}
{cells}
{top}
vdd VDD 0 {vdd}
vss VSS 0 0
vt4 TRIM4 0 {vdd}
vt3 TRIM3 0 0
vt2 TRIM2 0 0
vt1 TRIM1 0 0
vt0 TRIM0 0 0
.param gain_code=39
.func gbit(n) {{floor(gain_code/2**n) - 2*floor(gain_code/2**(n+1))}}
vg6 GTRIM6 0 {{{vdd}*gbit(6)}}
vg5 GTRIM5 0 {{{vdd}*gbit(5)}}
vg4 GTRIM4 0 {{{vdd}*gbit(4)}}
vg3 GTRIM3 0 {{{vdd}*gbit(3)}}
vg2 GTRIM2 0 {{{vdd}*gbit(2)}}
vg1 GTRIM1 0 {{{vdd}*gbit(1)}}
vg0 GTRIM0 0 {{{vdd}*gbit(0)}}
iinp 0 INP 10n
rinp INP 0 10g
iinn 0 INN 10n
rinn INN 0 10g
bref 0 IREF i = 10n*(temper+273.15)/300.15
rref IREF 0 10g
bg 0 IG i = 10n*(temper+273.15)/300.15
rg IG 0 10g
vop OUTP 0 0.6
von OUTN 0 0.6
xdut VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 quotl
.options abstol=1e-15 reltol=1e-4
{saves}
.control
set filetype=ascii
op
write op.raw
quit
.endc
.end
"""


class LoadError(Exception):
    pass


# Netlist

def value(text, where):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise LoadError(f"{where}: not a value: {text!r}")
    return float(match[1]) * SUFFIX.get(match[2] or "", 1.0)


def read_core(path, name="quotl_core"):
    """The transistors {name: (model, {d, g, s, b: net})} and wire capacitors [(a, b, farads)] of the core."""
    path = Path(path)
    if not path.is_file():
        raise LoadError(f"{path}: no such file")
    lines, inside, ended = [], False, False
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0] + " " + line[1:], lines[-1][1])
        elif line and not line.startswith("*"):
            lines.append((line, f"{path}:{number}"))
    fets, wires = {}, []
    for line, where in lines:
        tokens = line.lower().split()
        if tokens[0] == ".subckt":
            inside = tokens[1] == name
        elif tokens[0] == ".ends":
            ended = ended or inside
            inside = False
        elif not inside:
            continue
        elif tokens[0].startswith("x"):
            nodes = [token for token in tokens[1:] if "=" not in token]
            model = nodes.pop()
            if model in FETS:
                if len(nodes) != 4:
                    raise LoadError(f"{where}: {model} needs four nodes")
                fets[tokens[0]] = (model, dict(zip("dgsb", nodes)))
            elif model != MIM:
                raise LoadError(f"{where}: unknown device {model}")
        elif tokens[0].startswith("c"):
            if len(tokens) != 4:
                raise LoadError(f"{where}: a capacitor needs two nodes and a value")
            wires.append((tokens[1], tokens[2], value(tokens[3], where)))
        else:
            raise LoadError(f"{where}: unparsed line: {line!r}")
    if not ended:
        raise LoadError(f"{path}: no complete .subckt {name}")
    if not fets:
        raise LoadError(f"{path}: {name} holds no transistor")
    return fets, wires


# Loads

def reversed_mode(model, op):
    """True where the drain named in the netlist is the device's source."""
    return op["vds"] < 0 if "nfet" in model else op["vds"] > 0


def terminal_capacitance(op, on, reverse=False):
    """Small-signal capacitance of the terminals in on, every other terminal at AC ground.

    ngspice gives the intrinsic charge matrix in the device's own orientation, so the drain and
    source of a device that runs reversed are swapped for it; the junctions follow the netlist.
    """
    inner = {SWAP.get(terminal, terminal) for terminal in on} if reverse else on
    total = sum(op[f"c{i}{j}"] for i in inner for j in inner)
    for pairs in (OVERLAP, JUNCTION):
        for (a, b), name in pairs.items():
            if (a in on) != (b in on):
                total += op[name]
    return total


def node_loads(node, fets, wires, ops):
    load = {"gate": 0.0, "source": 0.0, "drain": 0.0, "wiring": 0.0}
    for name, (model, nets) in fets.items():
        on = {terminal for terminal, net in nets.items() if net == node}
        if not on or on == {"b"} or len(on) == 4:
            continue
        if name not in ops:
            raise LoadError(f"no operating point for {name}")
        reverse = reversed_mode(model, ops[name])
        kind = "gate" if on == {"g"} or on == {"g", "b"} else ("source" if ("s" in on) != reverse else "drain")
        load[kind] += terminal_capacitance(ops[name], on, reverse)
    for a, b, farads in wires:
        if (a == node) != (b == node):
            load["wiring"] += farads
    load["total"] = sum(load.values())
    return load


def all_loads(fets, wires, ops, nodes=C_NODES, reference=REFERENCE):
    loads = {node: node_loads(node, fets, wires, ops) for node in nodes}
    for load in loads.values():
        load["difference"] = load["total"] - loads[reference]["total"]
        load["percent"] = 100 * load["difference"] / C_NOMINAL
    return loads


def table(loads, caption):
    lines = [caption, "", "| Node | Gates (fF) | Source (fF) | Drain (fF) | Wiring (fF) | Total (fF) | Minus CG (fF) | Minus CG (% of C) |",
             "|---|---|---|---|---|---|---|---|"]
    for node, load in loads.items():
        cells = [load[key] * 1e15 for key in ("gate", "source", "drain", "wiring", "total", "difference")]
        lines.append(f"| {node.upper()} | " + " | ".join(f"{c:.1f}" for c in cells) + f" | {load['percent']:.2f} |")
    return "\n".join(lines)


# Simulation

def vector(name, model, param):
    return f"@m.xdut.xcore.{name}.m{model}[{param}]"


def other_cells(netlist_text, top):
    """.include lines for the cells of the top level that the netlist does not define."""
    defined = set(re.findall(r"(?im)^\.subckt\s+(\S+)", netlist_text))
    lines = []
    for include in re.findall(r"(?im)^\.include\s+(\S+)", top.read_text()):
        path = top.parent / include.strip("'\"")
        names = set(re.findall(r"(?im)^\.subckt\s+(\S+)", path.read_text()))
        if not names & {name.lower() for name in defined} and not names & defined:
            lines.append(f".include {path}")
    return "\n".join(lines)


def top_only(top):
    match = re.search(r"(?ims)^\.subckt\s+quotl\s.*?^\.ends\b[^\n]*", top.read_text())
    if not match:
        raise LoadError(f"{top} holds no .subckt quotl")
    return match[0]


def read_raw(path):
    try:
        return read_op_raw(path)
    except DataError as error:
        raise LoadError(str(error)) from None


def simulate(netlist, header, vdd, folder):
    fets = read_core(netlist)[0]
    used = {name: model for name, (model, nets) in fets.items() if set(nets.values()) & set(C_NODES)}
    saves = [vector(name, model, param) for name, model in used.items() for param in PARAMS]
    text = Path(netlist).read_text()
    deck = BENCH.format(header=header, netlist=netlist, cells=other_cells(text, TOP), top=top_only(TOP), vdd=vdd,
                        saves="\n".join([".save v(xdut.xcore.c1p) i(vdd)"] + [f".save {s}" for s in saves]))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core_load.sp").write_text(deck)
    print(f"core_load: ngspice .op in {folder}", file=sys.stderr, flush=True)
    with open(folder / "core_load.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "core_load.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              timeout=TIMEOUT_S)
    log = (folder / "core_load.log").read_text(errors="replace")
    trouble = re.search(r"(?im)^.*\b(error|singular|transient op|timestep too small)\b.*$", log)
    if done.returncode or trouble:
        raise LoadError(f"ngspice failed ({trouble[0].strip() if trouble else done.returncode}); see {folder}/core_load.log")
    raw = read_raw(folder / "op.raw")
    ops = {}
    for name, model in used.items():
        try:
            ops[name] = {param: raw[vector(name, model, param).lower()] for param in PARAMS}
        except KeyError as missing:
            raise LoadError(f"{missing} missing from the operating point") from None
    return ops, raw["v(xdut.xcore.c1p)"], -raw["i(vdd)"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gate and wiring load on the core's C nodes, from an .op of the macro.")
    parser.add_argument("--netlist", help="core netlist (default $SIGNOFF_NETLIST)")
    parser.add_argument("--corner", default="tt", help="kit section when run outside signoff")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--folder", default="build/core_load")
    parser.add_argument("--table", action="store_true", help="print a markdown table")
    parser.add_argument("--write", help="also write the table to this file, for doc/budgets.md")
    args = parser.parse_args(argv)

    try:
        folder = Path(os.environ.get("SIGNOFF_DIR") or args.folder).resolve()
        netlist = Path(args.netlist or os.environ.get("SIGNOFF_NETLIST") or "").resolve()
        if not netlist.is_file():
            raise LoadError(f"no core netlist at {netlist}")
        if os.environ.get("SIGNOFF_HEADER"):
            header, vdd = Path(os.environ["SIGNOFF_HEADER"]).resolve(), float(os.environ["SIGNOFF_VDD"])
            run = f"ngspice .op at {os.environ.get('SIGNOFF_CORNER', '?')}"
        else:
            library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
            if not library.is_file():
                raise LoadError(f"no model library at {library}")
            folder.mkdir(parents=True, exist_ok=True)
            header, vdd = folder / "header.spice", args.vdd
            header.write_text(f"* {args.corner}\n.lib {library} {args.corner}\n.temp {args.temp:g}\n")
            run = f"ngspice .op at {args.corner}, {vdd:g} V, {args.temp:g} C"
        ops, c1p, idd = simulate(netlist, header, vdd, folder)
        if not 0.25 < c1p < 0.7:
            raise LoadError(f"C1P at {c1p:.3f} V, the operating point is off its bias")
        fets, wires = read_core(netlist)
        loads = all_loads(fets, wires, ops)
    except (LoadError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"core_load: error: {error}", file=sys.stderr, flush=True)
        return 1

    print(f"op_c1p_v = {c1p:.5g}")
    print(f"op_idd_na = {idd * 1e9:.5g}")
    for node, load in loads.items():
        print(f"load_{node}_ff = {load['total'] * 1e15:.5g}")
    print(f"load_spread_pct = {max(abs(load['percent']) for load in loads.values()):.4g}")
    if args.table or args.write:
        caption = (f"C-node load apart from the four unit capacitors, {run}, g = 1, code 16, gain code 39, "
                   f"extracted core {netlist.name}, made by benches/core_load.py.")
    if args.table:
        print()
        print(table(loads, caption))
    if args.write:
        Path(args.write).write_text("<!-- Generated by make core-load. Do not edit. -->\n\n" + table(loads, caption) + "\n")
        print(f"core_load: wrote {args.write}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
