#!/usr/bin/env python3
"""Draw the README's curves from the ac and imd runs at tt."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from quotl import acsweep, imd, read_table  # noqa: E402

AC_RUN = ROOT / "build/signoff/quotl.sim.ac/spec/ac/tt/ac.txt"
IMD_RUN = ROOT / "build/signoff/quotl.sim.imd/spec/imd/tt/imd.txt"
OUT = ROOT / "doc"
NOTE = "made by scripts/plots.py from the {} bench at tt, extracted core"


def ac_plot():
    table = read_table(AC_RUN)
    frequency, response = table[:, 0], np.hypot(table[:, 1], table[:, 2])
    figures = acsweep.measure_file(AC_RUN)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    axis.semilogx(frequency, 20 * np.log10(response), color="tab:blue")
    axis.axvline(figures["fc_khz"] * 1e3, color="gray", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("differential gain (dB)")
    axis.set_ylim(-40, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.set_title(f"QUOTL response, g = 1, code 16: fc {figures['fc_khz']:.2f} kHz", fontsize=10)
    figure.text(0.01, 0.01, NOTE.format("ac"), fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(OUT / "ac_response.png")
    plt.close(figure)


def imd_plot():
    time, output, _ = imd.read_transient(IMD_RUN)
    points = 12500
    uniform = 2e-3 + np.arange(points) * 6.25e-3 / points
    signal = np.interp(uniform, time, output)
    spectrum = np.abs(np.fft.rfft(signal)) / points * 2
    frequency = np.fft.rfftfreq(points, 6.25e-3 / points)
    fundamental = spectrum[round(5600 / 160)]
    figures = imd.measure_file(IMD_RUN)

    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    level = 20 * np.log10(np.maximum(spectrum[1:], 1e-30) / fundamental)
    axis.plot(frequency[1:] / 1e3, level, color="tab:blue", linewidth=0.8)
    for product in (480, 10720):
        axis.plot(product / 1e3, 20 * np.log10(spectrum[round(product / 160)] / fundamental), "o", color="tab:red")
    axis.set_xlim(0, 25)
    axis.set_ylim(-100, 5)
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("level (dBc)")
    axis.grid(True, alpha=0.3)
    axis.set_title(f"Output with g moving at 5.12 kHz: products {figures['imd_diff_dbc']:.1f} "
                   f"and {figures['imd_sum_dbc']:.1f} dBc", fontsize=10)
    figure.text(0.01, 0.01, NOTE.format("imd"), fontsize=7, color="gray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(OUT / "imd_spectrum.png")
    plt.close(figure)


def main():
    for path in (AC_RUN, IMD_RUN):
        if not path.is_file():
            print(f"plots: {path.relative_to(ROOT)} is missing; run make plots", file=sys.stderr)
            return 1
    print("plots: drawing doc/ac_response.png", flush=True)
    ac_plot()
    print("plots: drawing doc/imd_spectrum.png", flush=True)
    imd_plot()
    return 0


if __name__ == "__main__":
    sys.exit(main())
