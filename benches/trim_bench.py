#!/usr/bin/env python3
# Trim bench

import argparse
import os
import queue
import re
import subprocess
import sys
import threading
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quotl import DataError, acsweep, print_figures, trim  # noqa: E402
from quotl.bench import BenchError, environment, split_pin, top_subcircuit  # noqa: E402

TRIM_TEMP = 27.0
TRIM_VDD = 1.8
IREF_27C = 10e-9
# the gain code at which every other bench runs
DEFAULT_GAIN_CODE = 39
# g held at its low end, with the input bias of 10 nA/g a side
LOW_G = 1 / 16
BIAS_G1 = 10e-9
# the generator's output, probed where it enters the compressor's Ig_f mirror
GF_PROBE = ("xcore", "GMC")
REPLY_TIMEOUT = 600
END_MARK = "@@quotl_trim_end@@"

# Gmin stepping may fail on the way to a good point, so only a failed source step or a
# fallback to a transient operating point voids the run.
FAILURE = re.compile(
    r"error|no such command|not available|source stepping failed|transient op|singular|timestep too small"
    r"|not found|could not|unknown|aborted",
    re.IGNORECASE,
)

DECK = """\
* QUOTL trim bench
.include {header}
.include {netlist}
.include {top}

.param bit4=0 bit3=1 bit2=0 bit1=0 bit0=0
.param gbit6=0 gbit5=0 gbit4=0 gbit3=0 gbit2=0 gbit1=0 gbit0=0
.param iref={iref:.6e} gfrac=1 bias={bias:.6e}

xdut VDD VSS INP INN OUTP OUTN IREF IG TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ GTRIM6 GTRIM5 GTRIM4 GTRIM3 GTRIM2 GTRIM1 GTRIM0 quotl

* supplies
vvdd VDD VSS {{vdd}}
vvss VSS 0 0

* input bias and floating drive
iinp VSS INP dc {{bias}}
rinp INP VSS 10g
cinp INP VSS 0.5p
iinn VSS INN dc {{bias}}
rinn INN VSS 10g
cinn INN VSS 0.5p
idrive INN INP dc 0 ac 1

* reference and gain currents, g = gfrac
iiref VSS IREF dc {{iref}}
riref IREF VSS 10g
ciref IREF VSS 0.5p
iig VSS IG dc {{iref*gfrac}}
rig IG VSS 10g
cig IG VSS 0.5p

* outputs held at 0.6 V, current sensed at the pin
vholdp holdp VSS 0.6
rloadp holdp loadp 100k
cloadp loadp VSS 1p
vsensep loadp OUTP 0
vholdn holdn VSS 0.6
rloadn holdn loadn 100k
cloadn loadn VSS 1p
vsensen loadn OUTN 0

* trim code
vtrim4 drive4 VSS {{bit4*vdd}}
rtrim4 drive4 TRIM4 1k
vtrim3 drive3 VSS {{bit3*vdd}}
rtrim3 drive3 TRIM3 1k
vtrim2 drive2 VSS {{bit2*vdd}}
rtrim2 drive2 TRIM2 1k
vtrim1 drive1 VSS {{bit1*vdd}}
rtrim1 drive1 TRIM1 1k
vtrim0 drive0 VSS {{bit0*vdd}}
rtrim0 drive0 TRIM0 1k

* gain code
vgtrim6 gdrive6 VSS {{gbit6*vdd}}
rgtrim6 gdrive6 GTRIM6 1k
vgtrim5 gdrive5 VSS {{gbit5*vdd}}
rgtrim5 gdrive5 GTRIM5 1k
vgtrim4 gdrive4 VSS {{gbit4*vdd}}
rgtrim4 gdrive4 GTRIM4 1k
vgtrim3 gdrive3 VSS {{gbit3*vdd}}
rgtrim3 gdrive3 GTRIM3 1k
vgtrim2 gdrive2 VSS {{gbit2*vdd}}
rgtrim2 gdrive2 GTRIM2 1k
vgtrim1 gdrive1 VSS {{gbit1*vdd}}
rgtrim1 gdrive1 GTRIM1 1k
vgtrim0 gdrive0 VSS {{gbit0*vdd}}
rgtrim0 gdrive0 GTRIM0 1k

.options abstol=1e-15 reltol=1e-4
.end
"""


def progress(text):
    print(f"trim bench: {text}", flush=True)


def ptat_iref(temperature):
    return IREF_27C * (temperature + 273.15) / 300.15


class Ngspice:
    def __init__(self, folder):
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self.lines = queue.Queue()
        self.log = (Path(folder) / "ngspice.log").open("w")
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def run(self, commands):
        for command in commands:
            self.process.stdin.write(command + "\n")
        self.process.stdin.write(f"echo {END_MARK}\n")
        self.process.stdin.flush()

        reply = []
        while True:
            try:
                line = self.lines.get(timeout=REPLY_TIMEOUT)
            except queue.Empty:
                raise BenchError(f"ngspice gave no answer within {REPLY_TIMEOUT} s to {commands}") from None
            if line is None:
                raise BenchError(f"ngspice stopped (exit {self.process.wait()}) during {commands}")
            self.log.write(line + "\n")
            if line.strip() == END_MARK:
                break
            reply.append(line)
        self.log.flush()

        # reject any error, failed operating point or unknown name
        for line in reply:
            if " -> " not in line and FAILURE.search(line):
                raise BenchError(f"ngspice: {line.strip()}")
        return reply

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                status = self.process.wait(timeout=60)
            except (OSError, subprocess.TimeoutExpired):
                self.process.kill()
                status = self.process.wait()
        else:
            status = self.process.returncode
        self.log.close()
        return status


def printed_values(reply, names):
    values = {}
    for line in reply:
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            values[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return values


class TrimBench:
    def __init__(self, ngspice, folder, c_node):
        self.ngspice = ngspice
        self.folder = Path(folder)
        self.c_node = c_node

    def set_point(self, code, gain_code, vdd, temperature, g=1.0):
        commands = [f"alterparam bit{bit}={(code >> bit) & 1}" for bit in range(5)]
        commands += [f"alterparam gbit{bit}={(gain_code >> bit) & 1}" for bit in range(7)]
        commands += [f"alterparam vdd={vdd}", f"alterparam iref={ptat_iref(temperature):.6e}",
                     f"alterparam gfrac={g:.6g}", f"alterparam bias={BIAS_G1 / g:.6e}", "reset",
                     f"option temp={temperature}"]
        self.ngspice.run(commands)

    def operating_point(self):
        # g at the pins, net of the 10 GOhm shunts, and g_f from the core's output into GMC
        reply = self.ngspice.run([
            "op",
            f"let op_c_node = v({self.c_node})",
            "let op_idd = -i(vvdd)",
            "let op_offset = i(vsensep) - i(vsensen)",
            "let op_iref = @iiref[dc] - v(iref)/1e10",
            "let op_g = (@iig[dc] - v(ig)/1e10)/op_iref",
            "let op_gf = -i(v.xdut.vprobe_gf)/op_iref",
            "print op_c_node op_idd op_offset op_g op_gf",
        ])
        return printed_values(reply, ["op_c_node", "op_idd", "op_offset", "op_g", "op_gf"])

    def sweep(self, name):
        path = self.folder / name
        path.unlink(missing_ok=True)
        # no earlier plot may stand in for a sweep that fails
        self.ngspice.run([
            "destroy all",
            "ac dec 40 10 100k",
            "let gain = (i(vsensep) - i(vsensen))/2",
            f"wrdata {name} gain",
        ])
        if not path.is_file():
            raise BenchError(f"ngspice wrote no {name}")
        return path

    def measure(self, code, gain_code):
        progress(f"ac sweep at code {code}, gain code {gain_code}, {TRIM_VDD} V, {TRIM_TEMP:g} C")
        self.set_point(code, gain_code, TRIM_VDD, TRIM_TEMP)
        return trim.point_from_sweep_file(self.sweep(f"trim_code{code:02d}_gain{gain_code:03d}.txt"))

    def gain_at(self, code, gain_code, vdd, temperature, name):
        progress(f"ac sweep at code {code}, gain code {gain_code}, {vdd:g} V, {temperature:g} C")
        self.set_point(code, gain_code, vdd, temperature)
        return acsweep.measure_file(self.sweep(name))["gain_1k_db"]


def probed_top(top):
    """The quotl top with a current probe on the generator's Ig_f output."""
    lines = top.replace("\n+", " ").splitlines()
    body = lines[1:-1]
    added = split_pin(body, *GF_PROBE, "gf")
    return "\n".join([lines[0], *body, added, lines[-1], ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="trim search and corner check through ngspice")
    parser.add_argument("--top", default=str(ROOT / "circuits" / "quotl.spice"),
                        help="file holding the quotl subcircuit")
    parser.add_argument("--c-node", default="xdut.xcore.c1p",
                        help="integrator capacitor node printed with the operating point")
    arguments = parser.parse_args(argv)

    ngspice = None
    try:
        header = Path(environment("SIGNOFF_HEADER")).resolve()
        netlist = Path(environment("SIGNOFF_NETLIST")).resolve()
        folder = Path(environment("SIGNOFF_DIR")).resolve()
        vdd = float(environment("SIGNOFF_VDD"))
        temperature = float(environment("SIGNOFF_TEMP"))
        corner = environment("SIGNOFF_CORNER")
        seed = os.environ.get("SIGNOFF_SEED", "") or "none"
        top = Path(arguments.top).resolve()
        for path in (header, netlist, top):
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        folder.mkdir(parents=True, exist_ok=True)

        # write the deck, with the top level alone since the netlist holds its cells
        top_only = folder / "quotl_top.spice"
        top_only.write_text(probed_top(top_subcircuit(top)))
        deck = folder / "trim_bench.sp"
        deck.write_text(DECK.format(header=header, netlist=netlist, top=top_only, iref=ptat_iref(TRIM_TEMP),
                                    bias=BIAS_G1))
        progress(f"corner {corner}, seed {seed}, deck {deck}")

        # load the deck once, since the models take seconds to read
        ngspice = Ngspice(folder)
        ngspice.run(["set ngbehavior=hsa", "set num_threads=1", f"source {deck.name}"])
        bench = TrimBench(ngspice, folder, arguments.c_node)

        # trim both codes at 27 C and 1.8 V
        progress(f"operating point at {TRIM_VDD} V, {TRIM_TEMP:g} C")
        bench.set_point(trim.FIRST_CODES[0], trim.GAIN_FIRST_CODES[0], TRIM_VDD, TRIM_TEMP)
        trim_point = bench.operating_point()
        result = trim.search_both(bench.measure, report=progress)
        progress(f"chosen codes {result.code} and gain {result.gain_code}, "
                 f"{'inside' if result.inside else 'outside'} the trim window")
        untrimmed_27c_db = bench.gain_at(result.code, DEFAULT_GAIN_CODE, TRIM_VDD, TRIM_TEMP, "untrimmed_27c.txt")

        # hold both codes at the corner
        progress(f"ac sweep at code {result.code}, gain code {result.gain_code}, {vdd:g} V, {temperature:g} C")
        bench.set_point(result.code, result.gain_code, vdd, temperature)
        corner_point = bench.operating_point()
        figures = acsweep.measure_file(bench.sweep("corner.txt"))

        # the same codes at g = 1/16, with 160 nA a side
        progress(f"ac sweep at code {result.code}, gain code {result.gain_code}, {vdd:g} V, "
                 f"{temperature:g} C, g = 1/16")
        bench.set_point(result.code, result.gain_code, vdd, temperature, g=LOW_G)
        low_point = bench.operating_point()
        low_figures = acsweep.measure_file(bench.sweep("corner_g16.txt"))
        untrimmed_db = bench.gain_at(result.code, DEFAULT_GAIN_CODE, vdd, temperature, "untrimmed.txt")

        status = ngspice.close()
        ngspice = None
        if status != 0:
            raise BenchError(f"ngspice exited with status {status}")
    except (BenchError, DataError, OSError, ValueError) as error:
        print(f"trim bench: error: {error}", file=sys.stderr, flush=True)
        if ngspice:
            ngspice.close()
        return 1

    fc_khz = figures["fc_khz"]
    gain_db = figures["gain_1k_db"]
    pass_g1 = trim.meets_rows(fc_khz, gain_db)
    pass_g16 = trim.meets_rows(low_figures["fc_khz"], low_figures["gain_1k_db"])
    print_figures({
        "trim_c_node_v": trim_point["op_c_node"],
        "trim_idd_na": trim_point["op_idd"] * 1e9,
        "trim_fc_khz": result.fc_hz / 1000,
        "trim_gain_1k_db": result.gain_db,
        "untrimmed_gain_27c_db": untrimmed_27c_db,
        "c_node_v": corner_point["op_c_node"],
        "idd_na": corner_point["op_idd"] * 1e9,
        "code": result.code,
        "gain_code": result.gain_code,
        "fc_khz": fc_khz,
        "gain_1k_db": gain_db,
        "untrimmed_gain_1k_db": untrimmed_db,
        "offset_na": corner_point["op_offset"] * 1e9,
        "gf_g1": corner_point["op_gf"],
        "g16_pin": low_point["op_g"],
        "gf_g16": low_point["op_gf"],
        "c_node_g16_v": low_point["op_c_node"],
        "fc_g16_khz": low_figures["fc_khz"],
        "gain_1k_g16_db": low_figures["gain_1k_db"],
        "pass_g1": int(pass_g1),
        "pass_g16": int(pass_g16),
        "pass": int(pass_g1 and pass_g16),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
