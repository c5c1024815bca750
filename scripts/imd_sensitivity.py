#!/usr/bin/env python3
# IMD sensitivity by node

import argparse
import csv
import hashlib
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLE = ROOT / "tables" / "imd_sensitivity.csv"
CELLS = ("quotl_compressor", "quotl_core", "quotl_loop_mirror", "quotl_expander")
COPIED = ("circuits", "benches", "quotl", "signoff", "tables")
SKIPPED_NETS = {"VDD", "VSS", "0"}
# bias lines, whose added capacitance only slows their settling
STATIC_NETS = {"IREF", "XS", "VCN", "PCAS", "PREF", "NIO"}
ADDED_FARADS = 50e-15
CORNER = "tt"
ROW = "imd_typical"


class SensitivityError(RuntimeError):
    pass


def progress(text):
    print(f"imd_sensitivity: {text}", flush=True)


def subcircuit(text, cell):
    match = re.search(rf"(?ms)^\.subckt {cell}\b.*?^\.ends {cell}\b", text)
    if not match:
        raise SensitivityError(f"no .subckt {cell}")
    return match


def cell_nets(path, cell):
    """Nets of the cell's devices, in order of first use, supplies left out."""
    body = subcircuit(path.read_text(), cell)[0]
    lines = re.sub(r"\n\+", " ", body).splitlines()
    ports = lines[0].split()[2:]
    nets = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        if words[0][0].lower() == "x":
            terminals = [w for w in words[1:] if "=" not in w][:-1]
        elif words[0][0].lower() in "cr":
            terminals = words[1:3]
        else:
            raise SensitivityError(f"{path.name}: unexpected device line {line!r}")
        for net in terminals:
            if net.upper() not in SKIPPED_NETS and net not in nets:
                nets.append(net)
    return ports, nets


def top_nets():
    """Top-level net of each cell port, from the instance lines of the quotl subcircuit."""
    body = subcircuit((ROOT / "circuits" / "quotl.spice").read_text(), "quotl")[0]
    mapping = {}
    for line in re.sub(r"\n\+", " ", body).splitlines()[1:]:
        words = line.split()
        if words and words[0][0].lower() == "x" and words[-1] in CELLS:
            ports, _ = cell_nets(ROOT / "circuits" / f"{words[-1]}.spice", words[-1])
            if len(ports) != len(words) - 2:
                raise SensitivityError(f"{words[0]} has {len(words) - 2} nets for {len(ports)} ports")
            mapping[words[-1]] = dict(zip(ports, words[1:-1]))
    missing = [cell for cell in CELLS if cell not in mapping]
    if missing:
        raise SensitivityError(f"the top level does not place {', '.join(missing)}")
    return mapping


def node_list():
    """(cell, net, top-level name) of each signal node, each top-level net once."""
    mapping = top_nets()
    nodes = []
    seen = set()
    for cell in CELLS:
        ports, nets = cell_nets(ROOT / "circuits" / f"{cell}.spice", cell)
        for net in nets:
            name = mapping[cell][net] if net in ports else f"{cell}.{net}"
            if name in STATIC_NETS or name in seen:
                continue
            seen.add(name)
            nodes.append((cell, net, name))
    return nodes


def make_copy(folder, cell=None, net=None):
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in COPIED:
        shutil.copytree(ROOT / name, folder / name)

    # add the capacitor inside the cell, just before .ends
    if cell:
        path = folder / "circuits" / f"{cell}.spice"
        text = path.read_text()
        end = subcircuit(text, cell).end()
        ends_line = text.rindex(".ends", 0, end)
        line = f"csensitivity {net} VSS {ADDED_FARADS:.3e}\n"
        path.write_text(text[:ends_line] + line + text[ends_line:])


def run_imd(folder):
    command = ["signoff", "sim", "signoff/quotl.toml", "imd", "--corner", CORNER,
               "--samples", "0", "--schematic", "-j", "1"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "signoff_sim.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SensitivityError(f"signoff sim failed in {folder} (exit {result.returncode})")
    values = folder / "build" / "signoff" / "quotl.sim.imd" / "spec" / "values.csv"
    if not values.is_file():
        raise SensitivityError(f"no {values}")
    with values.open() as handle:
        for row in csv.DictReader(handle):
            if row["row"] == ROW and row["where"] == CORNER:
                return float(row["value"])
    raise SensitivityError(f"{values} holds no {ROW} at {CORNER}")


def source_digest():
    """Digest of every file that the copies take, to catch a change during the run."""
    digest = hashlib.sha256()
    for folder in COPIED:
        for path in sorted((ROOT / folder).rglob("*")):
            if path.is_file() and "__pycache__" not in path.parts:
                digest.update(str(path.relative_to(ROOT)).encode())
                digest.update(path.read_bytes())
    return digest.hexdigest()


def source_commit():
    """The commit that the copies come from, and whether they differ from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--", *COPIED], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def main(argv=None):
    parser = argparse.ArgumentParser(description="change of the worse IMD product with 50 fF at each node")
    parser.add_argument("--jobs", type=int, default=2, help="simulations at a time")
    parser.add_argument("--work", default=str(ROOT / "build" / "sensitivity"), help="folder for the copies")
    parser.add_argument("--only", nargs="*", help="nets to run, all when not given")
    arguments = parser.parse_args(argv)
    work = Path(arguments.work)

    nodes = node_list()
    if arguments.only:
        nodes = [node for node in nodes if node[2] in arguments.only]
    progress(f"{len(nodes)} nodes, {arguments.jobs} at a time, imd at {CORNER}")
    commit, digest = source_commit(), source_digest()

    # run the baseline, then one copy a node
    def job(index_node):
        index, (cell, net, name) = index_node
        folder = work / f"{index:03d}_{cell}_{net}"
        make_copy(folder, cell, net)
        value = run_imd(folder)
        shutil.rmtree(folder)
        progress(f"{name}: {value:.2f} dBc")
        return value

    try:
        base_folder = work / "baseline"
        make_copy(base_folder)
        baseline = run_imd(base_folder)
        shutil.rmtree(base_folder)
        progress(f"baseline {baseline:.2f} dBc")
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            values = list(pool.map(job, enumerate(nodes)))
    except (SensitivityError, OSError) as error:
        print(f"imd_sensitivity: error: {error}", file=sys.stderr)
        return 1

    # the copies must all come from the same sources
    if source_digest() != digest:
        print("imd_sensitivity: error: the circuits, benches or tables changed during the run",
              file=sys.stderr)
        return 1

    # write the table, largest change first
    rows = sorted(zip(nodes, values), key=lambda item: -(item[1] - baseline))
    with TABLE.open("w", newline="") as handle:
        handle.write(f"# made by: python3 scripts/imd_sensitivity.py -- generated file, do not edit; "
                     f"imd bench at {CORNER} on the schematic, --samples 0, circuits of commit {commit}, "
                     f"{ADDED_FARADS * 1e15:.0f} fF from the node to VSS inside the cell, "
                     f"baseline imd_worst_dbc {baseline:.3f}\n")
        writer = csv.writer(handle)
        writer.writerow(["cell", "node", "net", "imd_worst_dbc", "change_db"])
        for (cell, net, name), value in rows:
            writer.writerow([cell, net, name, f"{value:.3f}", f"{value - baseline:+.3f}"])
    progress(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
