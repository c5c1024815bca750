# gm/ID lookup tests
#
# The synthetic table is an exact exponential, so gm/ID, n and VGS are known
# in closed form and a lost W/L or a log10 for ln shows far above tolerance.

from __future__ import annotations

import csv
import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
SCRIPT = REPO / "scripts" / "gmid_lookup.py"
CASES = REPO / "tests" / "cases"
SYNTH = CASES / "gmid_synthetic_nfet_01v8.csv"
TABLES = REPO / "tables"

spec = importlib.util.spec_from_file_location("gmid_lookup", SCRIPT)
gl = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gl)

K_B, Q_E = 1.380649e-23, 1.602176634e-19
HEADER = ("corner,temp_c,l_um,w_um,vgs_v,id_a,id_per_wl_a,gm_id_per_v,n,vds_sat_v,"
          "cgg_f_per_um2,va_v")
I0 = 1e-9  # ID/(W/L) at VGS = VT
# (corner, temp_c, l_um) -> (n, VT)
SYNTH_PARAMS = {
    ("tt", 27.0, 1.0): (1.40, 0.40),
    ("tt", 27.0, 4.0): (1.50, 0.45),
    ("tt", 70.0, 4.0): (1.30, 0.35),
    ("ss", 27.0, 4.0): (1.60, 0.50),
}
W_UM = 4.0


def ut(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def cgg_of(vgs: float) -> float:
    return 2e-15 + 3e-15 * vgs


def va_of(vgs: float) -> float:
    return 10.0 + 20.0 * vgs


def vgs_for(key, per_wl: float) -> float:
    n, vt = SYNTH_PARAMS[key]
    return vt + n * ut(key[1]) * math.log(per_wl / I0)


@pytest.fixture(scope="module")
def synth() -> Path:
    CASES.mkdir(parents=True, exist_ok=True)
    lines = ["# made by: tests/test_gmid_lookup.py -- generated synthetic table (exact exponential)",
             HEADER]
    for (corner, t, l), (n, vt) in SYNTH_PARAMS.items():
        u = ut(t)
        for k in range(61):  # VGS - VT from -0.3 V to +0.3 V in 10 mV steps
            vgs = round(vt - 0.3 + 0.01 * k, 6)
            per_wl = I0 * math.exp((vgs - vt) / (n * u))
            lines.append(",".join((
                corner, f"{t:g}", f"{l:g}", f"{W_UM:g}", f"{vgs:.6f}",
                repr(per_wl * W_UM / l), repr(per_wl), repr(1 / (n * u)), repr(n),
                repr(4 * u), repr(cgg_of(vgs)), repr(va_of(vgs)))))
    SYNTH.write_text("\n".join(lines) + "\n")
    return SYNTH


def run_cli(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(SCRIPT), *args], capture_output=True, text=True)


# ----------------------------------------------------------------------------- synthetic

@pytest.mark.parametrize("key", list(SYNTH_PARAMS))
@pytest.mark.parametrize("id_a,wl", [(15e-9, 0.5), (15e-9, 1.0), (15e-9, 4.0), (3.3e-10, 2.0)])
def test_exponential_exact(synth, key, id_a, wl):
    corner, t, l = key
    n, _ = SYNTH_PARAMS[key]
    r = gl.lookup(synth, corner, t, l, id_a, wl)
    v = vgs_for(key, id_a / wl)
    assert r["vgs_v"] == pytest.approx(v, abs=1e-9)
    assert r["gm_id_per_v"] == pytest.approx(1 / (n * ut(t)), rel=1e-9)
    assert r["n"] == pytest.approx(n, rel=1e-9)
    assert r["vds_sat_v"] == pytest.approx(4 * ut(t), rel=1e-9)
    assert r["cgg_f_per_um2"] == pytest.approx(cgg_of(v), rel=1e-9)
    assert r["va_v"] == pytest.approx(va_of(v), rel=1e-9)
    assert r["w_um"] == pytest.approx(wl * l)
    assert r["gm_s"] == pytest.approx(id_a / (n * ut(t)), rel=1e-9)


def test_wl_scales_the_current(synth):
    """Doubling W/L at the same ID moves VGS down by n*UT*ln 2 (not a no-op, not 2x)."""
    key = ("tt", 27.0, 4.0)
    n, _ = SYNTH_PARAMS[key]
    a = gl.lookup(synth, *key, 15e-9, 1.0)["vgs_v"]
    b = gl.lookup(synth, *key, 15e-9, 2.0)["vgs_v"]
    assert a - b == pytest.approx(n * ut(27.0) * math.log(2), rel=1e-6)


def test_table_ends_are_inside(synth):
    key = ("tt", 27.0, 4.0)
    n, vt = SYNTH_PARAMS[key]
    lo = I0 * math.exp(-0.3 / (n * ut(27.0)))
    hi = I0 * math.exp(0.3 / (n * ut(27.0)))
    assert gl.lookup(synth, *key, lo, 1.0)["vgs_v"] == pytest.approx(vt - 0.3, abs=1e-9)
    assert gl.lookup(synth, *key, hi, 1.0)["vgs_v"] == pytest.approx(vt + 0.3, abs=1e-9)


def test_cli_prints_the_figures(synth):
    key = ("tt", 27.0, 4.0)
    p = run_cli("nfet", "tt", "27", "4", "--id", "15n", "--wl", "0.5", "--table", str(synth))
    assert p.returncode == 0, p.stderr
    line = next(x for x in p.stdout.splitlines() if x.strip().startswith("VGS"))
    assert float(line.split("=")[1].split()[0]) == pytest.approx(vgs_for(key, 30e-9), abs=1e-4)
    for word in ("gm/ID", "n ", "vds_sat", "cgg", "VA"):
        assert word in p.stdout


def test_cli_json(synth):
    import json
    p = run_cli("nfet", "ss", "27", "4", "--id", "2e-9", "--table", str(synth), "--json")
    assert p.returncode == 0, p.stderr
    r = json.loads(p.stdout)
    assert r["n"] == pytest.approx(1.6, rel=1e-9)


@pytest.mark.parametrize("text,value", [("15e-9", 15e-9), ("15n", 15e-9), ("2.5u", 2.5e-6),
                                        ("300p", 300e-12), ("0.5", 0.5)])
def test_parse_value(text, value):
    assert gl.parse_value(text) == pytest.approx(value)


# ----------------------------------------------------------------------------- failures

def test_missing_table_fails(tmp_path):
    with pytest.raises(gl.GmidLookupError, match="not found"):
        gl.lookup(tmp_path / "nope.csv", "tt", 27, 4, 15e-9)
    p = run_cli("nfet", "tt", "27", "4", "--id", "15n", "--table", str(tmp_path / "nope.csv"))
    assert p.returncode == 1
    assert "not found" in p.stderr
    p = run_cli("nfet", "tt", "27", "4", "--id", "15n", "--tables-dir", str(tmp_path))
    assert p.returncode == 1
    assert "not found" in p.stderr


@pytest.mark.parametrize("id_a,wl", [(1e-5, 1.0), (1e-13, 1.0), (15e-9, 1e-4), (15e-9, 1e6)])
def test_out_of_range_fails(synth, id_a, wl):
    with pytest.raises(gl.GmidLookupError, match="out of the table's range"):
        gl.lookup(synth, "tt", 27, 4, id_a, wl)
    p = run_cli("nfet", "tt", "27", "4", "--id", repr(id_a), "--wl", repr(wl), "--table", str(synth))
    assert p.returncode == 1
    assert "out of the table's range" in p.stderr
    assert p.stdout == ""


@pytest.mark.parametrize("args,msg", [
    (("ff", 27, 4), "corner 'ff' not in"),
    (("tt", 25, 4), "temperature 25 C not in"),
    (("ss", 70, 4), "temperature 70 C not in"),
    (("tt", 27, 2), "L = 2 um not in"),
])
def test_key_not_in_table_fails(synth, args, msg):
    with pytest.raises(gl.GmidLookupError, match=msg):
        gl.lookup(synth, *args, 15e-9)
    p = run_cli("nfet", *map(str, args), "--id", "15n", "--table", str(synth))
    assert p.returncode == 1
    assert msg in p.stderr


@pytest.mark.parametrize("id_a,wl", [(0.0, 1.0), (-1e-9, 1.0), (1e-9, 0.0)])
def test_nonpositive_inputs_fail(synth, id_a, wl):
    with pytest.raises(gl.GmidLookupError, match="positive"):
        gl.lookup(synth, "tt", 27, 4, id_a, wl)


# ----------------------------------------------------------------------------- committed tables

def _read(path: Path):
    text = path.read_text().splitlines()
    return text[0], list(csv.DictReader(text[1:]))


@pytest.mark.parametrize("dev", ["nfet", "pfet"])
def test_committed_gmid_table(dev):
    path = TABLES / f"gmid_{dev}_01v8.csv"
    if not path.exists():
        pytest.skip(f"{path} not generated")
    first, rows = _read(path)
    assert first.startswith("# made by: python3 scripts/gmid_sweep.py") and "generated" in first
    assert path.read_text().splitlines()[1] == HEADER
    assert path.stat().st_size < 300 * 1024
    groups = {}
    for r in rows:
        groups.setdefault((r["corner"], float(r["temp_c"]), float(r["l_um"])), []).append(r)
    assert {k[0] for k in groups} == {"tt", "ss", "ff"}
    assert {k[1] for k in groups} == {0.0, 27.0, 70.0}
    assert {k[2] for k in groups} == {1.0, 2.0, 4.0, 8.0}
    assert len(groups) == 36
    for key, g in groups.items():
        per_wl = [float(r["id_per_wl_a"]) for r in g]
        assert min(per_wl) <= 10e-12 and max(per_wl) >= 300e-9, key
        assert all(b > a for a, b in zip(per_wl, per_wl[1:])), key
        for r in g:
            wl = float(r["w_um"]) / float(r["l_um"])
            assert float(r["id_a"]) / wl == pytest.approx(float(r["id_per_wl_a"]), rel=1e-3)
            gmid, n = float(r["gm_id_per_v"]), float(r["n"])
            assert n * gmid * ut(float(r["temp_c"])) == pytest.approx(1.0, rel=1e-3), key
            assert 1.0 < n < 4.0 and 0 < float(r["vds_sat_v"]) < 0.6
            assert 1e-15 < float(r["cgg_f_per_um2"]) < 1e-14 and float(r["va_v"]) > 0
    # The lookup returns a table row exactly at that row's current.
    key = ("tt", 27.0, 4.0)
    row = groups[key][len(groups[key]) // 2]
    r = gl.lookup(path, "tt", 27, 4, float(row["id_per_wl_a"]) * 2, 2.0)
    assert r["vgs_v"] == pytest.approx(float(row["vgs_v"]), abs=1e-6)


def test_committed_mismatch_table():
    path = TABLES / "mismatch.csv"
    if not path.exists():
        pytest.skip(f"{path} not generated")
    first, rows = _read(path)
    assert first.startswith("# made by: python3 scripts/gmid_sweep.py") and "generated" in first
    assert {r["device"] for r in rows} == {"nfet_01v8", "pfet_01v8"}
    for r in rows:
        area = float(r["area_um2"])
        assert area == pytest.approx(float(r["w_um"]) * float(r["l_um"]))
        assert int(r["instances"]) == 100 and r["corner"] == "tt_mm"
        assert float(r["id_mean_a"]) == pytest.approx(10e-9, rel=0.02)
        s_vth = float(r["sigma_vth_mv"])
        assert s_vth == pytest.approx(float(r["sigma_id_pct"]) / 100 / float(r["gm_id_per_v"]) * 1e3, rel=2e-3)
        assert s_vth == pytest.approx(float(r["sigma_vgs_mv"]), rel=0.05)
        assert s_vth * math.sqrt(area) == pytest.approx(float(r["sigma_vth_x_sqrt_wl_mv_um"]), rel=2e-3)
        assert 1.0 < float(r["avt_fit_mv_um"]) < 20.0
