#!/usr/bin/env python3
# gm/ID and mismatch tables
#
# The gate capacitance is cgg + cgso + cgdo + cgbo, because BSIM4's intrinsic
# cgg leaves the overlaps out. The pfet runs with negative voltages, so its
# vgs_v column is VSG and its currents are magnitudes.

from __future__ import annotations

import argparse
import concurrent.futures as cf
import math
import os
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parent.parent
MADE_BY = "python3 scripts/gmid_sweep.py"

DEVICES = {
    # short name: (subcircuit, polarity)
    "nfet": ("sky130_fd_pr__nfet_01v8", +1),
    "pfet": ("sky130_fd_pr__pfet_01v8", -1),
}
CORNERS = ("tt", "ss", "ff")
TEMPS_C = (0, 27, 70)
LENGTHS_UM = (1, 2, 4, 8)
W_UM = 4.0
VDS_V = 0.6

# Gate sweep (magnitude, V); wide enough for every corner, only the window is written.
VG_START, VG_STOP, VG_STEP = -0.2, 1.6, 0.005
# Drain sweep for vds_sat (magnitude, V).
VD_START, VD_STOP, VD_STEP = 0.0, VDS_V, 0.005
# Window of ID/(W/L) written to the tables (one grid point beyond each end is kept too).
WINDOW_A = (10e-12, 300e-9)
SAT_FRACTION = 0.95

# Mismatch run.
MM_CORNER = "tt_mm"
MM_TEMP_C = 27
MM_SIZES_UM = ((2, 2), (4, 4), (4, 8), (8, 8), (10, 10))  # (W, L)
MM_INSTANCES = 100
MM_TARGET_A = 10e-9
MM_VG = (0.20, 1.10, 0.002)
MM_SEED = 1

SIM_OPTIONS = ".option abstol=1e-16 reltol=1e-6 gmin=1e-15"

K_B = 1.380649e-23
Q_E = 1.602176634e-19

TABLE_COLUMNS = (
    "corner", "temp_c", "l_um", "w_um", "vgs_v", "id_a", "id_per_wl_a", "gm_id_per_v", "n",
    "vds_sat_v", "cgg_f_per_um2", "va_v",
)
MM_COLUMNS = (
    "device", "corner", "temp_c", "w_um", "l_um", "area_um2", "instances", "vgs_v",
    "id_mean_a", "gm_id_per_v", "sigma_id_pct", "sigma_vth_mv", "sigma_vgs_mv",
    "sigma_vth_x_sqrt_wl_mv_um", "avt_fit_mv_um",
)


def thermal_voltage(temp_c: float) -> float:
    return K_B * (temp_c + 273.15) / Q_E


def grid(start: float, stop: float, step: float) -> np.ndarray:
    n = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(n), 9)


def default_lib() -> Path:
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    pdk = os.environ.get("PDK", "sky130A")
    return root / pdk / "libs.tech" / "combined" / "sky130.lib.spice"


def fmt(x: float, digits: int = 5) -> str:
    return f"{x:.{digits}g}"


# --------------------------------------------------------------------------- decks

def dev_path(sub: str, inst: str) -> str:
    return f"@m.{inst}.m{sub}"


def sweep_deck(device: str, corner: str, lib: Path) -> str:
    sub, pol = DEVICES[device]
    lines = [
        f"* gm/ID sweep: {sub}, corner {corner}, W = {W_UM:g} um, source tied to body",
        f'.lib "{lib}" {corner}',
        SIM_OPTIONS,
        "vg g 0 0",
        f"vd dd 0 {pol * VDS_V:g}",
    ]
    for k, l_um in enumerate(LENGTHS_UM):
        lines.append(f"x{k} d{k} g 0 0 {sub} w={W_UM:g} l={l_um:g}")
        lines.append(f"vm{k} dd d{k} 0")
    currents = [f"i(vm{k})" for k in range(len(LENGTHS_UM))]
    params = []
    for k in range(len(LENGTHS_UM)):
        p = dev_path(sub, f"x{k}")
        params += [f"{p}[{q}]" for q in ("gm", "gds", "cgg", "cgso", "cgdo", "cgbo")]
    vg = f"vg {pol * VG_START:g} {pol * VG_STOP:g} {pol * VG_STEP:g}"
    vd = f"vd {pol * VD_START:g} {pol * VD_STOP:g} {pol * VD_STEP:g}"
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(currents + params)]
    for t in TEMPS_C:
        lines += [
            f"option temp={t}",
            f"dc {vg}",
            f"wrdata op_t{t}.txt " + " ".join(currents + params),
            f"dc {vd} {vg}",
            f"wrdata sat_t{t}.txt " + " ".join(currents),
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def mismatch_deck(device: str, lib: Path) -> str:
    sub, pol = DEVICES[device]
    lines = [
        f"* mismatch: {sub}, {MM_CORNER}, {MM_INSTANCES} instances per size, seed {MM_SEED}",
        f'.lib "{lib}" {MM_CORNER}',
        f".option seed={MM_SEED}",
        SIM_OPTIONS,
        f".temp {MM_TEMP_C}",
        "vg g 0 0",
        f"vd dd 0 {pol * VDS_V:g}",
    ]
    names = []
    for s, (w, l) in enumerate(MM_SIZES_UM):
        for i in range(MM_INSTANCES):
            lines.append(f"x{s}_{i} d{s}_{i} g 0 0 {sub} w={w:g} l={l:g}")
            lines.append(f"vm{s}_{i} dd d{s}_{i} 0")
            names.append(f"i(vm{s}_{i})")
    a, b, st = MM_VG
    lines += [".control", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(names),
              f"dc vg {pol * a:g} {pol * b:g} {pol * st:g}",
              "wrdata mm.txt " + " ".join(names),
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------- running

def run_ngspice(name: str, deck: str, work: Path, spinit: Path, timeout: float) -> tuple[Path, float]:
    d = work / name
    d.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spinit, d / ".spiceinit")
    (d / "deck.cir").write_text(deck)
    t0 = time.monotonic()
    with open(d / "ngspice.log", "w") as log:
        proc = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=d, stdout=log,
                              stderr=subprocess.STDOUT, timeout=timeout)
    dt = time.monotonic() - t0
    if proc.returncode != 0:
        raise RuntimeError(f"ngspice failed for {name} (exit {proc.returncode}); see {d}/ngspice.log")
    return d, dt


def load_wrdata(path: Path, ncols: int, nrows: int) -> np.ndarray:
    if not path.exists():
        raise RuntimeError(f"ngspice wrote no {path}; see {path.parent}/ngspice.log")
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape != (nrows, ncols + 1):
        raise RuntimeError(f"{path}: expected {nrows} x {ncols + 1} values, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise RuntimeError(f"{path}: non-finite values")
    return data


# --------------------------------------------------------------------------- reduction

def vds_sat(vd: np.ndarray, ids: np.ndarray) -> float:
    """VDS at which ids(vd) first reaches SAT_FRACTION of its value at the last point."""
    target = SAT_FRACTION * ids[-1]
    j = int(np.argmax(ids >= target))
    if j == 0:
        return float(vd[0])
    f = (target - ids[j - 1]) / (ids[j] - ids[j - 1])
    return float(vd[j - 1] + f * (vd[j] - vd[j - 1]))


def reduce_sweep(device: str, corner: str, d: Path) -> list[str]:
    sub, pol = DEVICES[device]
    vg = grid(VG_START, VG_STOP, VG_STEP)
    vd = grid(VD_START, VD_STOP, VD_STEP)
    nl = len(LENGTHS_UM)
    rows = []
    for t in TEMPS_C:
        ut = thermal_voltage(t)
        op = load_wrdata(d / f"op_t{t}.txt", nl * 7, len(vg))
        sat = load_wrdata(d / f"sat_t{t}.txt", nl, len(vg) * len(vd))
        if not np.allclose(pol * op[:, 0], vg, atol=1e-6):
            raise RuntimeError(f"{d}: gate sweep points differ from the expected grid")
        for k, l_um in enumerate(LENGTHS_UM):
            wl = W_UM / l_um
            i_d = op[:, 1 + k]  # current into the drain through the ammeter: >0 for nfet
            i_d = pol * i_d
            base = 1 + nl + 6 * k
            gm, gds, cgg, cgso, cgdo, cgbo = (op[:, base + q] for q in range(6))
            ctot = cgg + cgso + cgdo + cgbo
            idsat = pol * sat[:, 1 + k].reshape(len(vg), len(vd))
            per_wl = i_d / wl
            inside = np.nonzero((per_wl >= WINDOW_A[0]) & (per_wl <= WINDOW_A[1]))[0]
            if len(inside) < 10:
                raise RuntimeError(f"{device} {corner} {t} C L={l_um}: window not reached")
            lo, hi = inside[0] - 1, inside[-1] + 1
            if lo < 0 or hi >= len(vg):
                raise RuntimeError(f"{device} {corner} {t} C L={l_um}: gate sweep does not "
                                   f"bracket {WINDOW_A} A; widen VG_START/VG_STOP")
            sel = np.arange(lo, hi + 1)
            if np.any(np.diff(i_d[sel]) <= 0) or np.any(gm[sel] <= 0) or np.any(gds[sel] <= 0):
                raise RuntimeError(f"{device} {corner} {t} C L={l_um}: non-monotonic or "
                                   "unexpected signs in the window")
            if not np.allclose(idsat[sel, -1], i_d[sel], rtol=1e-4):
                raise RuntimeError(f"{device} {corner} {t} C L={l_um}: 2-D sweep disagrees "
                                   "with the 1-D sweep at VDS = 0.6 V")
            for i in sel:
                gmid = gm[i] / i_d[i]
                rows.append(",".join((
                    corner, f"{t:g}", f"{l_um:g}", f"{W_UM:g}", f"{vg[i]:.3f}",
                    fmt(i_d[i]), fmt(per_wl[i]), f"{gmid:.4f}", f"{1.0 / (gmid * ut):.4f}",
                    f"{vds_sat(vd, idsat[i]):.4f}", fmt(ctot[i] / (W_UM * l_um), 4),
                    fmt(i_d[i] / gds[i], 4),
                )))
    return rows


def reduce_mismatch(device: str, d: Path) -> list[dict]:
    _, pol = DEVICES[device]
    vg = grid(*MM_VG[:2], MM_VG[2])
    n_all = len(MM_SIZES_UM) * MM_INSTANCES
    data = load_wrdata(d / "mm.txt", n_all, len(vg))
    if not np.allclose(pol * data[:, 0], vg, atol=1e-6):
        raise RuntimeError(f"{d}: gate sweep points differ from the expected grid")
    cur = pol * data[:, 1:]
    if np.any(cur <= 0):
        raise RuntimeError(f"{d}: non-positive drain currents")
    out = []
    for s, (w, l) in enumerate(MM_SIZES_UM):
        c = cur[:, s * MM_INSTANCES:(s + 1) * MM_INSTANCES]
        lnc = np.log(c)
        lnmean = np.log(c.mean(axis=1))
        x = math.log(MM_TARGET_A)
        if not (lnmean[0] < x < lnmean[-1]):
            raise RuntimeError(f"{device} {w}x{l}: {MM_TARGET_A} A not inside the gate sweep")
        v0 = float(np.interp(x, lnmean, vg))  # gate voltage for a mean of 10 nA
        at = np.exp(np.array([np.interp(v0, vg, lnc[:, i]) for i in range(MM_INSTANCES)]))
        gmid = float(np.interp(v0, vg, np.gradient(lnmean, vg)))
        sig_rel = float(at.std(ddof=1) / at.mean())
        vgs_i = np.array([np.interp(x, lnc[:, i], vg) for i in range(MM_INSTANCES)])
        sig_vth = sig_rel / gmid
        out.append(dict(
            device=f"{device}_01v8", corner=MM_CORNER, temp_c=MM_TEMP_C, w_um=w, l_um=l,
            area_um2=w * l, instances=MM_INSTANCES, vgs_v=v0, id_mean_a=float(at.mean()),
            gm_id_per_v=gmid, sigma_id_pct=100 * sig_rel, sigma_vth_mv=1e3 * sig_vth,
            sigma_vgs_mv=1e3 * float(vgs_i.std(ddof=1)),
            sigma_vth_x_sqrt_wl_mv_um=1e3 * sig_vth * math.sqrt(w * l),
        ))
    # Least-squares fit of sigma(Vth) = A_VT / sqrt(WL) through the origin.
    xs = np.array([1 / math.sqrt(r["area_um2"]) for r in out])
    ys = np.array([r["sigma_vth_mv"] for r in out])
    avt = float((xs * ys).sum() / (xs * xs).sum())
    for r in out:
        r["avt_fit_mv_um"] = avt
    return out


# --------------------------------------------------------------------------- writing

def write_csv(path: Path, comment: str, header: tuple, rows: list[str]) -> None:
    text = "# " + comment + "\n" + ",".join(header) + "\n" + "".join(r + "\n" for r in rows)
    tmp = path.with_suffix(path.suffix + ".tmp")
    tmp.write_text(text)
    tmp.replace(path)


def table_comment(device: str, lib_note: str) -> str:
    sub, pol = DEVICES[device]
    extra = ("; pfet: vgs_v is VSG, VDS means VSD, currents are magnitudes" if pol < 0 else "")
    return (f"made by: {MADE_BY} -- generated file, do not edit; {sub}, source tied to body, "
            f"W = {W_UM:g} um, VDS = {VDS_V:g} V, {lib_note}; gm_id_per_v = gm/ID, "
            f"n = 1/(gm/ID*kT/q), vds_sat_v = VDS where ID = {SAT_FRACTION:g}*ID(VDS={VDS_V:g}), "
            f"cgg_f_per_um2 = (cgg+cgso+cgdo+cgbo)/(W*L), va_v = ID/gds{extra}")


def mm_row(r: dict) -> str:
    return ",".join((
        r["device"], r["corner"], f"{r['temp_c']:g}", f"{r['w_um']:g}", f"{r['l_um']:g}",
        f"{r['area_um2']:g}", str(r["instances"]), f"{r['vgs_v']:.4f}", fmt(r["id_mean_a"], 4),
        f"{r['gm_id_per_v']:.3f}", f"{r['sigma_id_pct']:.3f}", f"{r['sigma_vth_mv']:.3f}",
        f"{r['sigma_vgs_mv']:.3f}", f"{r['sigma_vth_x_sqrt_wl_mv_um']:.3f}",
        f"{r['avt_fit_mv_um']:.3f}",
    ))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description="sweep nfet_01v8 and pfet_01v8 into the gm/ID and mismatch tables")
    ap.add_argument("--out", type=Path, default=REPO / "tables", help="output folder (tables/)")
    ap.add_argument("--lib", type=Path, default=None,
                    help="sky130 model library (default $PDK_ROOT/$PDK/libs.tech/combined/sky130.lib.spice)")
    ap.add_argument("--jobs", type=int, default=3, help="parallel ngspice processes (at most 3)")
    ap.add_argument("--work", type=Path, default=None,
                    help="keep ngspice decks, logs and raw data in this folder")
    ap.add_argument("--timeout", type=float, default=240.0, help="seconds allowed per ngspice run")
    args = ap.parse_args(argv)

    lib = (args.lib or default_lib()).resolve()
    if not lib.is_file():
        ap.error(f"model library not found: {lib} (set PDK_ROOT/PDK or --lib)")
    spinit = lib.parent / "spinit"
    if not spinit.is_file():
        ap.error(f"{spinit} not found (needed as .spiceinit)")
    if shutil.which("ngspice") is None:
        ap.error("ngspice not on PATH")
    jobs = max(1, min(args.jobs, 3))
    lib_note = f"sky130 combined models ($PDK_ROOT/{lib.parent.parent.parent.name}/libs.tech/combined), ngspice"

    t_start = time.monotonic()
    tmp = None
    if args.work:
        work = args.work.resolve()
        work.mkdir(parents=True, exist_ok=True)
    else:
        tmp = tempfile.TemporaryDirectory(prefix="gmid_sweep_")
        work = Path(tmp.name)
    try:
        tasks = {}
        with cf.ThreadPoolExecutor(max_workers=jobs) as pool:
            for device in DEVICES:
                tasks[pool.submit(run_ngspice, f"mm_{device}", mismatch_deck(device, lib),
                                  work, spinit, args.timeout)] = ("mm", device, None)
            for device in DEVICES:
                for corner in CORNERS:
                    tasks[pool.submit(run_ngspice, f"{device}_{corner}",
                                      sweep_deck(device, corner, lib), work, spinit,
                                      args.timeout)] = ("sweep", device, corner)
            done = {}
            for fut in cf.as_completed(tasks):
                key = tasks[fut]
                d, dt = fut.result()
                done[key] = d
                print(f"  ngspice {d.name:10s} {dt:6.1f} s", flush=True)

        args.out.mkdir(parents=True, exist_ok=True)
        written = []
        for device in DEVICES:
            rows = []
            for corner in CORNERS:
                rows += reduce_sweep(device, corner, done[("sweep", device, corner)])
            path = args.out / f"gmid_{device}_01v8.csv"
            write_csv(path, table_comment(device, lib_note), TABLE_COLUMNS, rows)
            written.append(path)
        mm = []
        for device in DEVICES:
            mm += reduce_mismatch(device, done[("mm", device, None)])
        path = args.out / "mismatch.csv"
        comment = (f"made by: {MADE_BY} -- generated file, do not edit; {MM_CORNER}, "
                   f"{MM_TEMP_C} C, {MM_INSTANCES} instances per size in one ngspice run per "
                   f"device (.option seed={MM_SEED}), VDS = {VDS_V:g} V, source tied to body, "
                   f"gate at which the mean ID is {MM_TARGET_A:g} A; sigma_vth_mv = "
                   "sigma(dID/ID)/(gm/ID); sigma_vgs_mv = spread of the VGS giving that ID; "
                   "avt_fit_mv_um = single-device A_VT fitted to sigma_vth_mv*sqrt(WL) "
                   f"(pair: x sqrt 2); {lib_note}")
        write_csv(path, comment, MM_COLUMNS, [mm_row(r) for r in mm])
        written.append(path)
    finally:
        if tmp is not None:
            tmp.cleanup()

    for p in written:
        rel = p.relative_to(REPO) if p.is_relative_to(REPO) else p
        print(f"wrote {rel} ({p.stat().st_size / 1024:.0f} kB)")
    for device in DEVICES:
        r = [x for x in mm if x["device"].startswith(device)][0]
        print(f"A_VT {device}_01v8 = {r['avt_fit_mv_um']:.2f} mV*um (single device, {MM_CORNER}, {MM_TEMP_C} C)")
    print(f"total {time.monotonic() - t_start:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
