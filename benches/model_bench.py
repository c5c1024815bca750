#!/usr/bin/env python3
# Model bench

import json
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quotl import DataError, acsweep, imd, model, noise, print_figures, read_table  # noqa: E402
from quotl.bench import BenchError, environment, split_pin, top_subcircuit  # noqa: E402

IREF_27C = 10e-9
G_MEAN = 0.8
BIAS = 10e-9
OFFSET = 0.5e-9
DEFAULT_GAIN_CODE = 39
TRIM_CODE = 16
RUN_LIMIT = 1800

# A failed operating point falls back to a transient one, which voids the run.
FAILURE = re.compile(r"error|no such|not available|source stepping failed|transient op|singular"
                     r"|timestep too small|aborted|could not|unknown", re.IGNORECASE)

# Current probes on side P where one block hands a signal current to the next. Each entry
# splits the net at one instance's pin with a 0 V source, named vprobe_NAME.
PROBES = (
    ("a1", "xcomp", "A1P"),
    ("l1", "xcore", "L1P"),
    ("a2", "xloop", "A2P"),
    ("x2", "xcore", "X2P"),
)

DRIVE = """\
* supply, trim code {trim} and gain code {gain}
vdd VDD 0 {{vdd}}
{trim_sources}
{gain_sources}

* input bias per side and a floating drive
iinp 0 INP dc {bias:.6e}
rinp INP 0 10g
cinp INP 0 0.5p
iinn 0 INN dc {bias:.6e}
rinn INN 0 10g
cinn INN 0 0.5p
idrive INN INP dc 0 ac 0

* PTAT reference, and g = {g_mean} with a small signal on IG
iref 0 IREF dc {iref:.6e}
rref IREF 0 10g
cref IREF 0 0.5p
iig 0 IG dc {ig:.6e} ac {ig:.6e}
rg IG 0 10g
cg IG 0 0.5p

* outputs held at 0.6 V, current sensed
vop OUTPS 0 0.6
rop OUTP OUTPS 100k
cop OUTP 0 1p
von OUTNS 0 0.6
ron OUTN OUTNS 100k
con OUTN 0 1p

* current injection into A1P and A2P
iinj1 0 PA1 dc 0 ac 0
iinj2 0 PA2 dc 0 ac 0
"""

PROBE_CONTROL = """\
.options abstol=1e-15 reltol=1e-4
.control
set num_threads=1
set wr_singlescale

* operating point at g = {g_mean}, 10 nA per side
op
let op_c1p_v = v(xdut.xcore.c1p)
print op_c1p_v
if op_c1p_v < 0.25 or op_c1p_v > 0.7
  echo ERROR: the operating point failed, C1P is off its bias
end
let dc_a1 = i(v.xdut.vprobe_a1)
let dc_l1 = i(v.xdut.vprobe_l1)
let dc_a2 = i(v.xdut.vprobe_a2)
let dc_x2 = i(v.xdut.vprobe_x2)
let dc_out = i(vop)
let dc_vcg = v(xdut.cg)
print dc_a1 dc_l1 dc_a2 dc_x2 dc_out > dc.txt

* g paths: each current's share of a unit modulation of g, at DC and at {modulation:g} Hz
ac lin 1 10 10
{g_lets}
wrdata g_dc.txt {g_names}
ac lin 1 {modulation:g} {modulation:g}
{g_lets}
wrdata g_fm.txt {g_names}

* static gain against g on a differential input
alter iinp dc = {bias_high:.6e}
alter iinn dc = {bias_low:.6e}
op
let dc_diff = i(vop) - i(von)
print dc_diff > dc_diff.txt
ac lin 1 10 10
let ac_diff = i(vop) - i(von)
wrdata g_diff.txt ac_diff
alter iinp dc = {bias:.6e}
alter iinn dc = {bias:.6e}

* signal transfers at the tone, at g = {g_mean} and {g_half}
alter iig acmag = 0
alter idrive acmag = 1
op
ac lin 1 {tone:g} {tone:g}
{signal_lets}
wrdata signal_full.txt t_compressor t_loop t_expander z_input
alter iig dc = {ig_half:.6e}
op
let dc_half = i(v.xdut.vprobe_a1)
print dc_half > dc_half.txt
ac lin 1 {tone:g} {tone:g}
{signal_lets}
wrdata signal_half.txt t_compressor t_loop t_expander z_input
alter iig dc = {ig:.6e}

* admittance of the A nodes well above the loop's bandwidth
alter idrive acmag = 0
alter iinj1 acmag = 1
op
ac lin 3 100k 300k
let y_a1 = 1/v(pa1)
wrdata a1_admittance.txt y_a1
alter iinj1 acmag = 0
alter iinj2 acmag = 1
ac lin 3 100k 300k
let y_a2 = 1/v(pa2)
wrdata a2_admittance.txt y_a2

* cutoff at g = {g_mean}
alter iinj2 acmag = 0
alter idrive acmag = 1
ac dec 40 10 100k
let h = (i(von) - i(vop))/2
wrdata cutoff.txt h
.endc
.end
"""

G_LETS = """\
let m_a1 = i(v.xdut.vprobe_a1)/op1.dc_a1
let m_l1 = i(v.xdut.vprobe_l1)/op1.dc_l1
let m_a2 = i(v.xdut.vprobe_a2)/op1.dc_a2
let m_x2 = i(v.xdut.vprobe_x2)/op1.dc_x2
let m_out = i(vop)/op1.dc_out
let m_vcg = v(xdut.cg)"""

G_NAMES = ("a1", "l1", "a2", "x2", "out", "vcg")

SIGNAL_LETS = """\
let t_compressor = i(v.xdut.vprobe_a1)
let t_loop = i(v.xdut.vprobe_a2)/i(v.xdut.vprobe_l1)
let t_expander = i(vop)/i(v.xdut.vprobe_x2)
let z_input = v(inp)"""


def progress(text):
    print(f"model bench: {text}", flush=True)


def probed_top(top):
    """The quotl top with current probes at the block boundaries and two injection ports."""
    lines = top.replace("\n+", " ").splitlines()
    header = lines[0].replace(".subckt quotl ", ".subckt quotl_probe ") + " PA1 PA2"
    body = lines[1:-1]
    added = []
    for name, instance, net in PROBES:
        added.append(split_pin(body, instance, net, name))
    added += ["rinject_a1 PA1 A1P 1", "rinject_a2 PA2 A2P 1"]
    return "\n".join([header, *body, *added, ".ends quotl_probe", ""])


def code_sources(prefix, node, code, bits):
    lines = []
    for bit in reversed(range(bits)):
        level = "{vdd}" if (code >> bit) & 1 else "0"
        lines.append(f"v{prefix}{bit} {prefix.upper()}{bit} 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix.upper()}{bit} {node}{bit} 1k")
    return "\n".join(lines)


def pins(top_name, extra=""):
    return (f"xdut VDD 0 INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 GTRIM6 GTRIM5 GTRIM4 "
            f"GTRIM3 GTRIM2 GTRIM1 GTRIM0{extra} {top_name}")


def run_ngspice(deck, folder, wait=True):
    log = (folder / (deck.stem + ".log")).open("w")
    process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if wait:
        return finish(process, deck, folder, log)
    return process, log


def finish(process, deck, folder, log):
    try:
        status = process.wait(timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.wait()
        raise BenchError(f"{deck.name} ran past {RUN_LIMIT} s") from None
    log.close()
    text = (folder / (deck.stem + ".log")).read_text()
    for line in text.splitlines():
        if FAILURE.search(line) and "warning" not in line.lower():
            raise BenchError(f"{deck.name}: {line.strip()}")
    if status != 0:
        raise BenchError(f"{deck.name}: ngspice exited with status {status}")


def deck_body(path):
    """A bench deck without its title and include lines, for use around the quotl top."""
    lines = path.read_text().splitlines()[1:]
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def read_ac(path, names):
    """wrdata of complex vectors: per row a frequency, then real and imaginary of each."""
    table = read_table(path, min_rows=1)
    if table.shape[1] != 1 + 2 * len(names):
        raise DataError(f"{path}: {table.shape[1]} columns, expected {1 + 2 * len(names)}")
    rows = []
    for row in table:
        rows.append({name: [row[1 + 2 * index], row[2 + 2 * index]] for index, name in enumerate(names)})
    return table[:, 0], rows


def read_printed(path, names):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = float(match[2])
    missing = [name for name in names if name not in values]
    if missing:
        raise DataError(f"{path}: no value for {', '.join(missing)}")
    return values


def read_dc(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        match = re.fullmatch(r"\s*dc_(\w+)\s*=\s*(\S+)\s*", line)
        if match:
            values[match[1]] = abs(float(match[2]))
    missing = [name for name in ("a1", "l1", "a2", "x2", "out") if name not in values]
    if missing:
        raise DataError(f"{path}: no value for {', '.join(missing)}")
    return values


def block_noise(folder):
    """Input-referred power of each block on Ip - In at g = 1, in pA^2."""
    total_pa = noise.inoise_pa(folder / "noise.txt")
    contributions, output_total = noise.read_ngspice_contributions(folder / "contributors.txt")
    # refer every block through the macro's own band average, inoise^2 / onoise^2
    referral = total_pa ** 2 / output_total
    blocks = {}
    for name, power in contributions.items():
        block = name.split(".")[1] if name.startswith("xdut.") and name.count(".") >= 2 else "bench"
        blocks[block] = blocks.get(block, 0.0) + power * referral
    return blocks, total_pa


def main():
    started = time.monotonic()
    imd_run = None
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        temperature = float(environment("SIGNOFF_TEMP"))
        corner = environment("SIGNOFF_CORNER")
        folder.mkdir(parents=True, exist_ok=True)
        top = top_subcircuit(ROOT / "circuits" / "quotl.spice")
        (folder / "quotl_top.spice").write_text(top)
        (folder / "quotl_probe.spice").write_text(probed_top(top))
        iref = IREF_27C * (temperature + 273.15) / 300.15
        includes = f".include {header}\n.include {netlist}\n"

        # transistor imd bench, in the background
        progress(f"corner {corner}: transistor imd bench")
        imd_deck = folder / "imd.sp"
        imd_deck.write_text("* QUOTL intermodulation with g moving\n" + includes
                            + ".include quotl_top.spice\n" + deck_body(ROOT / "benches" / "imd.sp"))
        imd_run = run_ngspice(imd_deck, folder, wait=False)

        # block runs: g paths, signal transfers, A nodes and cutoff
        progress("block runs: g paths, signal transfers, A nodes, cutoff")
        drive = DRIVE.format(
            trim=TRIM_CODE, gain=DEFAULT_GAIN_CODE, bias=BIAS, g_mean=G_MEAN, iref=iref, ig=G_MEAN * iref,
            trim_sources=code_sources("t", "TRIM", TRIM_CODE, 5),
            gain_sources=code_sources("gt", "GTRIM", DEFAULT_GAIN_CODE, 7))
        control = PROBE_CONTROL.format(
            g_mean=G_MEAN, g_half=G_MEAN / 2, ig=G_MEAN * iref, ig_half=G_MEAN * iref / 2,
            bias=BIAS, bias_high=BIAS + OFFSET, bias_low=BIAS - OFFSET,
            modulation=model.MODULATION_HZ, tone=model.TONE_HZ, g_lets=G_LETS,
            g_names=" ".join(f"m_{name}" for name in G_NAMES), signal_lets=SIGNAL_LETS)
        probe_deck = folder / "block_runs.sp"
        probe_deck.write_text("* QUOTL block runs for the model\n" + includes + ".include quotl_probe.spice\n"
                              + drive + pins("quotl_probe", " PA1 PA2") + "\n" + control)
        run_ngspice(probe_deck, folder)

        progress("block runs: noise at g = 1")
        noise_deck = folder / "noise.sp"
        noise_deck.write_text("* QUOTL input-referred noise\n" + includes + ".include quotl_top.spice\n"
                              + deck_body(ROOT / "benches" / "noise.sp"))
        run_ngspice(noise_deck, folder)
        blocks, noise_pa = block_noise(folder)

        # gather the block runs into one file
        g_dc = read_ac(folder / "g_dc.txt", G_NAMES)[1][0]
        g_fm = read_ac(folder / "g_fm.txt", G_NAMES)[1][0]
        signal_names = ("compressor", "loop", "expander", "input")
        signal_full = read_ac(folder / "signal_full.txt", signal_names)[1][0]
        signal_half = read_ac(folder / "signal_half.txt", signal_names)[1][0]
        diff_dc = read_printed(folder / "dc_diff.txt", ["dc_diff"])["dc_diff"]
        diff_ac = read_ac(folder / "g_diff.txt", ("out",))[1][0]["out"]

        # refuse an alter that left its source as it was, since the runs would still complete
        dc = read_dc(folder / "dc.txt")
        half_ratio = abs(read_printed(folder / "dc_half.txt", ["dc_half"])["dc_half"]) / dc["a1"]
        if not 0.35 < half_ratio < 0.65:
            raise BenchError(f"I* at g = {G_MEAN / 2} is {half_ratio:.3f} of that at {G_MEAN}, not about half")
        if not OFFSET < abs(diff_dc) < 4 * OFFSET:
            raise BenchError(f"the differential offset gives {abs(diff_dc) * 1e9:.3f} nA at the output, "
                             f"not about {2 * OFFSET * 1e9:.1f} nA")
        frequencies, a1_rows = read_ac(folder / "a1_admittance.txt", ("y",))
        _, a2_rows = read_ac(folder / "a2_admittance.txt", ("y",))
        cutoff = acsweep.measure_file(folder / "cutoff.txt")["fc_khz"] * 1e3
        runs = {
            "corner": corner, "g_mean": G_MEAN, "bias_a": BIAS,
            "modulation_hz": model.MODULATION_HZ, "tone_hz": model.TONE_HZ, "cutoff_hz": cutoff,
            "dc": dc,
            "g_dc": g_dc, "g_fm": g_fm,
            "g_diff_dc": {"out": [value / diff_dc for value in diff_ac]},
            "signal": {"full": signal_full, "half": signal_half},
            "a_nodes": {"frequency_hz": list(frequencies), "a1": [row["y"] for row in a1_rows],
                        "a2": [row["y"] for row in a2_rows]},
            "noise_pa2": blocks,
        }
        (folder / "block_runs.json").write_text(json.dumps(runs, indent=1) + "\n")

        # model
        progress("model: parameters, IMD bench and dynamic range")
        parameters = model.extract(runs)
        model.write_parameters(parameters, folder / "parameters.json")
        predicted = model.intermodulation(parameters)
        dr_db, max_input_pa = model.dynamic_range(parameters)

        progress("waiting for the transistor imd bench")
        finish(imd_run[0], imd_deck, folder, imd_run[1])
        imd_run = None
        measured = imd.measure_file(folder / "imd.txt")
    except (BenchError, DataError, OSError, ValueError, KeyError) as error:
        print(f"model bench: error: {error}", file=sys.stderr, flush=True)
        if imd_run:
            imd_run[0].kill()
        return 1

    figures = model.describe(parameters)
    figures.update({
        "model_diff_dbc": predicted["imd_diff_dbc"],
        "model_sum_dbc": predicted["imd_sum_dbc"],
        "model_worst_dbc": predicted["imd_worst_dbc"],
        "transistor_diff_dbc": measured["imd_diff_dbc"],
        "transistor_sum_dbc": measured["imd_sum_dbc"],
        "transistor_worst_dbc": measured["imd_worst_dbc"],
        "imd_error_db": abs(predicted["imd_worst_dbc"] - measured["imd_worst_dbc"]),
        "noise_pa": noise_pa,
        "max_input_rms_na": max_input_pa / 1e3,
        "dr_db": dr_db,
    })
    print_figures(figures)
    progress(f"done in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
