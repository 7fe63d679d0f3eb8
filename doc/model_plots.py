#!/usr/bin/env python3
"""Draws the datasheet's model plots from the model bench's run folders, one for each corner."""

import argparse
import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import spectrum, sweep  # noqa: E402

IMAGES = Path(__file__).resolve().parent / "img"


def summary(folder):
    path = folder / "model_summary.json"
    try:
        return json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"can't read {path}: {error}")


def spectrum_plot(folder, path):
    """Mean spectrum of the 12 seeds at the peak-SNDR amplitude, fitted model."""
    result = summary(folder)
    dbfs = result["peak_dbfs"]
    streams = [spectrum.read_bits(folder / "fitted" / f"sine_{dbfs:+.2f}_{seed}.txt", spectrum.LENGTH)
               for seed in sweep.SEEDS]
    power = np.mean([spectrum.power_spectrum(spectrum.levels(bits)) for bits in streams], axis=0)
    frequency = np.arange(power.size) * spectrum.CLOCK / spectrum.LENGTH
    figure, axis = plt.subplots(figsize=(7, 3.2))
    keep = frequency > 0
    axis.semilogx(frequency[keep], 10 * np.log10(power[keep] + 1e-30), lw=0.5)
    axis.axvspan(spectrum.BAND[0], spectrum.BAND[1], color="0.9", zorder=0)
    axis.set_xlim(0.1, spectrum.CLOCK / 2)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB of full scale)")
    row = next(row for row in result["fitted"] if abs(row["dbfs"] - dbfs) < 1e-9)
    axis.set_title(f"Model at {result['corner']}, {dbfs:.2f} dBFS, 12 seeds: SNDR {row['sndr_db']:.1f} dB",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def amplitude_plot(folders, path):
    figure, axis = plt.subplots(figsize=(7, 3.2))
    ideal = summary(folders[0])["ideal"]
    axis.plot([row["dbfs"] for row in ideal], [row["sndr_db"] for row in ideal], "k--", lw=0.8, label="ideal loop")
    for folder in folders:
        result = summary(folder)
        axis.plot([row["dbfs"] for row in result["fitted"]], [row["sndr_db"] for row in result["fitted"]],
                  ".-", lw=0.9, label=f"model at {result['corner']}")
    axis.axhline(70, color="tab:red", lw=0.6)
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNDR, 0.5 to 100 Hz (dB)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def rejection_plot(folder, path):
    result = summary(folder)
    rows = result["rejection"]
    frequency = np.array([row["frequency_hz"] for row in rows])
    figure, axis = plt.subplots(figsize=(7, 3.0))
    axis.semilogx(frequency, [row["rejection_db"] for row in rows], "o", label=f"model at {result['corner']}")
    smooth = np.logspace(math.log10(0.5), 2, 100)
    skew = -20 * np.log10(2 * np.sin(np.pi * smooth / (2 * spectrum.CLOCK)))
    axis.semilogx(smooth, skew, lw=0.8, label="half-cycle sampling skew")
    axis.set_xlabel("common-mode frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", type=Path, nargs="+", help="model bench run folders, the first is tt")
    arguments = parser.parse_args()
    IMAGES.mkdir(exist_ok=True)
    spectrum_plot(arguments.folders[0], IMAGES / "spectrum.png")
    amplitude_plot(arguments.folders, IMAGES / "sndr_amplitude.png")
    rejection_plot(arguments.folders[0], IMAGES / "cm_rejection.png")


if __name__ == "__main__":
    main()
