#!/usr/bin/env python3
# gm/ID table lookup

from __future__ import annotations

import argparse
import bisect
import csv
import json
import math
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
DEFAULT_TABLES = REPO / "tables"
VALUE_COLUMNS = ("vgs_v", "gm_id_per_v", "n", "vds_sat_v", "cgg_f_per_um2", "va_v")
REQUIRED = ("corner", "temp_c", "l_um", "w_um", "id_per_wl_a") + VALUE_COLUMNS
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class GmidLookupError(Exception):
    """A query the table cannot answer (missing table, key not held, current out of range)."""


def parse_value(text: str) -> float:
    t = text.strip()
    if t and t[-1].lower() in SI:
        try:
            return float(t[:-1]) * SI[t[-1].lower()]
        except ValueError:
            pass
    try:
        return float(t)
    except ValueError:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}") from None


def table_path(device: str, tables_dir: Path = DEFAULT_TABLES) -> Path:
    d = device.lower().removeprefix("sky130_fd_pr__")
    if d in ("nfet", "pfet"):
        d += "_01v8"
    return Path(tables_dir) / f"gmid_{d}.csv"


def read_table(path: Path) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise GmidLookupError(f"table not found: {path} "
                              "(make it with: python3 scripts/gmid_sweep.py)")
    with open(path, newline="") as fh:
        lines = [ln for ln in fh if ln.strip() and not ln.startswith("#")]
    reader = csv.DictReader(lines)
    missing = [c for c in REQUIRED if c not in (reader.fieldnames or [])]
    if missing:
        raise GmidLookupError(f"{path}: missing columns {', '.join(missing)}")
    rows = []
    for r in reader:
        row = {"corner": r["corner"].strip()}
        for c in REQUIRED[1:]:
            row[c] = float(r[c])
        rows.append(row)
    if not rows:
        raise GmidLookupError(f"{path}: no rows")
    return rows


def _same(a: float, b: float) -> bool:
    return abs(a - b) <= 1e-9 * max(1.0, abs(a), abs(b))


def _fmt_set(vals) -> str:
    return ", ".join(f"{v:g}" if isinstance(v, float) else str(v) for v in sorted(set(vals)))


def lookup(path: Path, corner: str, temp_c: float, l_um: float, id_a: float,
           wl: float = 1.0) -> dict:
    """Interpolate the table at drain current id_a for a device of aspect ratio wl."""
    if not (id_a > 0 and math.isfinite(id_a)):
        raise GmidLookupError(f"the current must be positive, got {id_a!r}")
    if not (wl > 0 and math.isfinite(wl)):
        raise GmidLookupError(f"W/L must be positive, got {wl!r}")
    rows = read_table(path)
    sel = [r for r in rows if r["corner"] == corner]
    if not sel:
        raise GmidLookupError(f"corner {corner!r} not in {path} (has: {_fmt_set(r['corner'] for r in rows)})")
    temps = {r["temp_c"] for r in sel}
    sel = [r for r in sel if _same(r["temp_c"], temp_c)]
    if not sel:
        raise GmidLookupError(f"temperature {temp_c:g} C not in {path} for {corner} (has: {_fmt_set(temps)})")
    lengths = {r["l_um"] for r in sel}
    sel = [r for r in sel if _same(r["l_um"], l_um)]
    if not sel:
        raise GmidLookupError(f"L = {l_um:g} um not in {path} for {corner} {temp_c:g} C (has: {_fmt_set(lengths)})")
    sel.sort(key=lambda r: r["id_per_wl_a"])
    xs = [math.log(r["id_per_wl_a"]) for r in sel]
    if any(b <= a for a, b in zip(xs, xs[1:])) or len(xs) < 2:
        raise GmidLookupError(f"{path}: ID/(W/L) is not strictly increasing for {corner} {temp_c:g} C L={l_um:g}")
    per_wl = id_a / wl
    x = math.log(per_wl)
    lo, hi = sel[0]["id_per_wl_a"], sel[-1]["id_per_wl_a"]
    tol = 1e-9
    if x < xs[0] - tol or x > xs[-1] + tol:
        raise GmidLookupError(
            f"ID/(W/L) = {per_wl:.4g} A (ID = {id_a:.4g} A at W/L = {wl:g}) is out of the table's "
            f"range {lo:.4g} .. {hi:.4g} A for {corner} {temp_c:g} C L = {l_um:g} um")
    x = min(max(x, xs[0]), xs[-1])
    j = min(max(bisect.bisect_right(xs, x), 1), len(xs) - 1)
    f = (x - xs[j - 1]) / (xs[j] - xs[j - 1])
    out = {c: sel[j - 1][c] + f * (sel[j][c] - sel[j - 1][c]) for c in VALUE_COLUMNS}
    out.update(corner=corner, temp_c=temp_c, l_um=l_um, w_um=wl * l_um, wl=wl, id_a=id_a,
               id_per_wl_a=per_wl, table=str(path))
    out["gm_s"] = out["gm_id_per_v"] * id_a
    out["cgg_f"] = out["cgg_f_per_um2"] * out["w_um"] * l_um
    out["ro_ohm"] = out["va_v"] / id_a
    return out


def report(dev: str, r: dict) -> str:
    vg = "VSG" if "pfet" in dev else "VGS"
    vd = "VSD" if "pfet" in dev else "VDS"
    return "\n".join((
        f"{dev} {r['corner']} {r['temp_c']:g} C, L = {r['l_um']:g} um, W/L = {r['wl']:g} "
        f"(W = {r['w_um']:g} um), ID = {r['id_a']:.4g} A, ID/(W/L) = {r['id_per_wl_a']:.4g} A, {vd} = 0.6 V",
        f"  {vg}      = {r['vgs_v']:.4f} V",
        f"  gm/ID    = {r['gm_id_per_v']:.3f} 1/V   (gm = {r['gm_s']:.4g} S)",
        f"  n        = {r['n']:.4f}",
        f"  vds_sat  = {r['vds_sat_v']:.4f} V   ({vd} where ID is 95 % of ID at 0.6 V)",
        f"  cgg      = {r['cgg_f_per_um2'] * 1e15:.4f} fF/um^2   (x W*L = {r['cgg_f'] * 1e15:.4g} fF)",
        f"  VA       = {r['va_v']:.4g} V   (ro = {r['ro_ohm']:.4g} ohm)",
    ))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="look up a weak-inversion operating point in the gm/ID tables")
    ap.add_argument("device", help="nfet or pfet (nfet_01v8, sky130_fd_pr__pfet_01v8 also work)")
    ap.add_argument("corner", help="process corner, e.g. tt, ss, ff")
    ap.add_argument("temp_c", type=float, help="temperature in C, e.g. 27")
    ap.add_argument("l_um", type=float, help="channel length in um, e.g. 4")
    ap.add_argument("--id", dest="id_a", type=parse_value, required=True,
                    help="drain current in A (15e-9 or 15n)")
    ap.add_argument("--wl", type=parse_value, default=1.0, help="W/L of the device (default 1)")
    ap.add_argument("--table", type=Path, default=None, help="table file (default tables/gmid_<device>.csv)")
    ap.add_argument("--tables-dir", type=Path, default=DEFAULT_TABLES, help="folder of the tables")
    ap.add_argument("--json", action="store_true", help="print the result as JSON")
    args = ap.parse_args(argv)
    path = args.table or table_path(args.device, args.tables_dir)
    try:
        r = lookup(path, args.corner, args.temp_c, args.l_um, args.id_a, args.wl)
    except GmidLookupError as e:
        print(f"gmid_lookup: error: {e}", file=sys.stderr)
        return 1
    if args.json:
        print(json.dumps(r, indent=1, sort_keys=True))
    else:
        dev = args.device if "_" in args.device else f"{args.device}_01v8"
        print(report(dev, r))
    return 0


if __name__ == "__main__":
    sys.exit(main())
