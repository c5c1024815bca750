#!/usr/bin/env python3
# Datasheet curves

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quotl import DataError, acsweep, check_finite, imd, model, noise  # noqa: E402

CORNER = "tt"
TRIM_CODES = (0, 8, 16, 24, 31)
DEFAULT_TRIM = 16
GAIN_HEADER = ["g", "gain_1k_db"]
COMMAND = "make datasheet-plots"
SIZE = (6, 3.6)
DPI = 100


# Run folders

def trim_folder(runs):
    return Path(runs) / "ac/spec/ac"


def bench_folder(runs, bench):
    return Path(runs) / "tt/spec" / bench / CORNER


# Readers

def core_source(folder):
    cells = Path(folder) / "cells.spice"
    if not cells.is_file():
        raise FileNotFoundError(f"{cells}: no such file")
    text = cells.read_text()
    if "* quotl_core, extracted by Magic" in text:
        return "extracted core"
    if re.search(r"^\.subckt quotl_core\s", text, re.MULTILINE | re.IGNORECASE):
        return "schematic core"
    raise DataError(f"{cells}: no quotl_core subcircuit")


def trim_runs(folder, codes=TRIM_CODES):
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder}: no such folder")

    # map each run folder to its code
    found = {}
    for run in sorted(folder.glob(f"{CORNER}_trim_code_*")):
        text = run.name[len(f"{CORNER}_trim_code_"):]
        try:
            value = float(text)
        except ValueError:
            raise DataError(f"{run}: cannot read a trim code from the folder name") from None
        if not value.is_integer():
            raise DataError(f"{run}: trim code {text} is not a whole number")
        found[int(value)] = run

    missing = [code for code in codes if code not in found]
    if missing:
        raise DataError(f"{folder}: no run for trim code {', '.join(map(str, missing))}")
    extra = sorted(set(found) - set(codes))
    if extra:
        raise DataError(f"{folder}: runs for trim code {', '.join(map(str, extra))} that were not asked for")
    return {code: found[code] for code in codes}


def read_trim_responses(runs):
    return {code: acsweep.read_response(run / "ac.txt") for code, run in runs.items()}


def read_gain(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file, so the ac bench's sweep of g has not run")

    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("#") or lines[0][1:].split() != GAIN_HEADER:
        raise DataError(f"{path}:1: expected the header '# {' '.join(GAIN_HEADER)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != 2:
            raise DataError(f"{path}:{number}: expected 'g gain_1k_db': {line.strip()!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a row of numbers: {line.strip()!r}") from None
    if len(rows) < 2:
        raise DataError(f"{path}: {len(rows)} rows, at least 2 needed")

    table = np.array(rows)
    check_finite(table, "g and gain", path)
    if np.any(table[:, 0] <= 0):
        raise DataError(f"{path}: g must be positive")
    table = table[np.argsort(table[:, 0])]
    if np.any(np.diff(table[:, 0]) == 0):
        raise DataError(f"{path}: a value of g is given twice")
    return table[:, 0], table[:, 1]


def imd_spectrum(path):
    time, output, _ = imd.read_transient(path)
    figures = imd.analyse(time, output)

    # take the measurement's own window so that the bins match its figures
    lines = imd._spectrum(time, output, imd.T_START, imd.PERIOD, imd.POINTS)
    level = 2 * np.abs(lines)
    frequency = np.fft.rfftfreq(imd.POINTS, imd.PERIOD / imd.POINTS)
    fundamental = level[round(imd.TONE_HZ * imd.PERIOD)]
    dbc = 20 * np.log10(np.maximum(level, fundamental * 1e-15) / fundamental)
    return frequency, dbc, figures


def noise_density_pa(path):
    frequency, density = noise.read_density(path)
    if np.any(density < 0):
        raise DataError(f"{path}: negative noise density")

    # scale the density as the rms figure is scaled, Ip - In being twice the source current
    return frequency, np.array([noise.differential_pa(value) for value in density])


# Figures

def new_figure():
    return plt.subplots(figsize=SIZE, dpi=DPI)


def finish(figure, bench, folder):
    note = f"made by scripts/plots.py ({COMMAND}) from the {bench} bench at {CORNER}, {core_source(folder)}"
    figure.text(0.01, 0.01, note, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def draw_response(runs):
    run = trim_runs(trim_folder(runs))[DEFAULT_TRIM]
    frequency, magnitude = acsweep.read_response(run / "ac.txt")
    figures = acsweep.analyse(frequency, magnitude)

    figure, axis = new_figure()
    axis.semilogx(frequency, 20 * np.log10(magnitude), color="tab:blue")
    axis.axvline(figures["fc_khz"] * 1e3, color="gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_ylim(-40, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"QUOTL response, g = 1, cutoff code {DEFAULT_TRIM}, gain code 39: fc {figures['fc_khz']:.2f} kHz", fontsize=10)
    return finish(figure, "ac", run)


def draw_trim(runs):
    runs_by_code = trim_runs(trim_folder(runs))
    responses = read_trim_responses(runs_by_code)
    colours = plt.cm.viridis(np.linspace(0, 0.85, len(responses)))

    figure, axis = new_figure()
    for colour, (code, (frequency, magnitude)) in zip(colours, responses.items()):
        fc = acsweep.cutoff(frequency, magnitude)
        decibels = 20 * np.log10(magnitude)
        axis.semilogx(frequency, decibels, color=colour, label=f"code {code}, fc {fc / 1e3:.2f} kHz")
        axis.plot(fc, decibels[0] - acsweep.HALF_POWER_DB, "o", color=colour, markersize=4)
    axis.set_xlim(1e2, 1e5)
    axis.set_ylim(-40, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title("Response over the cutoff code, g = 1, gain code 39 (dots at fc)", fontsize=10)
    return finish(figure, "ac", runs_by_code[DEFAULT_TRIM])


def draw_imd(runs):
    folder = bench_folder(runs, "imd")
    frequency, dbc, figures = imd_spectrum(folder / "imd.txt")
    shown = (frequency > 0) & (frequency <= 20e3)
    floor = -100

    figure, axis = new_figure()
    axis.vlines(frequency[shown] / 1e3, floor, dbc[shown], color="tab:blue", linewidth=1)
    products = [(imd.TONE_HZ - imd.MODULATION_HZ, figures["imd_diff_dbc"], "tab:red"),
                (imd.TONE_HZ + imd.MODULATION_HZ, figures["imd_sum_dbc"], "tab:orange")]
    for product, level, colour in products:
        name = f"{product:.0f} Hz" if product < 1e3 else f"{product / 1e3:.2f} kHz"
        axis.plot(product / 1e3, level, "o", color=colour, label=f"{name}: {level:.1f} dBc")
    axis.set_xlim(0, 20)
    axis.set_ylim(floor, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level re 5.6 kHz tone (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title("Output spectrum, 5.6 kHz tone with g moving at 5.12 kHz", fontsize=10)
    return finish(figure, "imd", folder)


def draw_noise(runs):
    folder = bench_folder(runs, "noise")
    frequency, density = noise_density_pa(folder / "noise.txt")
    total = noise.inoise_pa(folder / "noise.txt")
    shown = (frequency >= 10) & (frequency <= 10e3)

    figure, axis = new_figure()
    axis.loglog(frequency[shown], density[shown], color="tab:blue")
    axis.axvline(noise.F_HIGH, color="gray", linestyle=":", label="top of the band, 8 kHz")
    axis.set_xlim(10, 10e3)
    axis.yaxis.set_major_locator(ticker.LogLocator(subs=(1, 2, 5)))
    axis.yaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("noise on Ip − In (pA/√Hz)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    axis.set_title(f"Input-referred noise, {total:.1f} pA rms from 10 Hz to 8 kHz", fontsize=10)
    return finish(figure, "noise", folder)


def g_label(g):
    # name a g measured at the pins by the nominal value that it lies within 5 % of
    for nominal, name in ((1 / 16, "1/16"), (1 / 8, "1/8"), (1 / 4, "1/4"), (1 / 2, "1/2"), (0.8, "0.8"), (1.0, "1")):
        if abs(g / nominal - 1) < 0.05:
            return name
    return f"{g:.3g}"


def draw_gain(runs):
    run = trim_runs(trim_folder(runs))[DEFAULT_TRIM]
    return gain_figure(run / "ac_gain.txt", run)


def gain_figure(path, folder):
    g, gain = read_gain(path)

    figure, axis = new_figure()
    axis.plot(g, gain, "o-", color="tab:blue", markersize=4)
    axis.set_xscale("log", base=2)
    axis.set_xticks(g, [g_label(value) for value in g])
    axis.minorticks_off()
    axis.set_xlabel("g (log scale)")
    axis.set_ylabel("gain at 1 kHz (dB)")

    # show at least 1 dB so that hundredths of a dB do not look like a slope
    low, high = axis.get_ylim()
    if high - low < 1:
        middle = (high + low) / 2
        axis.set_ylim(middle - 0.5, middle + 0.5)
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Gain at 1 kHz against g, cutoff code {DEFAULT_TRIM}, gain code 39", fontsize=10)
    return finish(figure, "ac", folder)


def model_parameters(runs):
    return model.read_parameters(Path(runs) / "model/spec/model" / CORNER / "parameters.json")


def model_note(figure):
    note = f"made by scripts/plots.py ({COMMAND}) from the model, parameters from the model bench at {CORNER}"
    figure.text(0.01, 0.01, note, fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    return figure


def model_products(parameters, drive):
    print(f"plots: model at g {drive.g_mean:g}, depth {drive.depth:g}, {drive.modulation_hz:g} Hz", flush=True)
    figures = model.intermodulation(parameters, drive)
    return figures["imd_diff_dbc"], figures["imd_sum_dbc"]


def draw_model_modulation(runs):
    parameters = model_parameters(runs)

    # modulation frequencies on the 160 Hz grid of the imd window
    frequencies = [640, 1280, 2560, 3840, 5120, 6400, 7680]
    by_frequency = [model_products(parameters, model.imd_drive(modulation_hz=f)) for f in frequencies]
    depths = [0.05, 0.1, 0.2, 0.3, 0.4]
    by_depth = [model_products(parameters, model.imd_drive(depth=d)) for d in depths]

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    for axis, x, products, label in ((left, np.array(frequencies) / 1e3, by_frequency, "modulation frequency (kHz)"),
                                     (right, np.array(depths) * 100, by_depth, "modulation depth (%)")):
        difference, upper = np.array(products).T
        axis.plot(x, difference, "o-", color="tab:red", markersize=4, label="difference product")
        axis.plot(x, upper, "s-", color="tab:orange", markersize=4, label="sum product")
        axis.axhline(-36, color="gray", linestyle=":")
        axis.set_xlabel(label)
        axis.grid(True, alpha=0.3)
    left.set_ylabel("level re tone (dBc)")
    left.set_title("depth 20 %", fontsize=9)
    right.set_title("at 5.12 kHz", fontsize=9)
    right.legend(fontsize=8, loc="lower right")
    figure.suptitle("Model IMD, 5.6 kHz tone, g = 0.8 (1 + depth sin)", fontsize=10)
    return model_note(figure)


def draw_model_g(runs):
    parameters = model_parameters(runs)
    means = [1 / 16, 1 / 8, 1 / 4, 1 / 2, 0.8, 1.0]

    # bias and tone follow 10 nA/g and 5 nA/g, as the pin table prescribes
    products = [model_products(parameters, model.Drive(bias_a=10e-9 / g, tone_a=5e-9 / g, tone_hz=model.TONE_HZ,
                                                       g_mean=g, depth=0.2)) for g in means]
    difference, upper = np.array(products).T

    figure, axis = new_figure()
    axis.plot(means, difference, "o-", color="tab:red", markersize=4, label="difference product")
    axis.plot(means, upper, "s-", color="tab:orange", markersize=4, label="sum product")
    axis.axhline(-36, color="gray", linestyle=":")
    axis.set_xscale("log", base=2)
    axis.set_xticks(means, [g_label(value) for value in means])
    axis.minorticks_off()
    axis.set_xlabel("mean of g (log scale)")
    axis.set_ylabel("level re tone (dBc)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    axis.set_title("Model IMD against the mean of g, depth 20 % at 5.12 kHz, input 10 nA/g", fontsize=10)
    return model_note(figure)


# one entry a picture, drawn in this order
PLOTS = [
    ("ac_response.png", draw_response),
    ("ac_trim.png", draw_trim),
    ("imd_spectrum.png", draw_imd),
    ("noise_spectrum.png", draw_noise),
    ("gain_g.png", draw_gain),
    ("imd_model_modulation.png", draw_model_modulation),
    ("imd_model_g.png", draw_model_g),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves from the runs of make datasheet-plots.")
    parser.add_argument("--runs", type=Path, default=ROOT / "build/plots")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    arguments = parser.parse_args(argv)

    failed = []
    for name, draw in PLOTS:
        print(f"plots: drawing {name}", flush=True)
        try:
            figure = draw(arguments.runs)
        except (OSError, DataError) as error:
            print(f"plots: {name} not drawn: {error}", file=sys.stderr, flush=True)
            failed.append(name)
            continue
        figure.savefig(arguments.out / name, metadata={"Software": "scripts/plots.py"})
        plt.close(figure)

    if failed:
        print(f"plots: error: {len(failed)} of {len(PLOTS)} not drawn: {', '.join(failed)}", file=sys.stderr)
        return 1
    print(f"plots: {len(PLOTS)} pictures written to {arguments.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
