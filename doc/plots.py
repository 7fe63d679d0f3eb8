#!/usr/bin/env python3
"""Draws the README's plots from a dc run and a cmfb run (both at one corner)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure import cmfb, dc  # noqa: E402
from measure.cycles import PERIOD, branch_states, cycle_start  # noqa: E402
from measure.waves import read_table  # noqa: E402

IMAGES = Path(__file__).resolve().parent / "img"


def transfer_plot(table, cycle, path, shown_us=12.0):
    """The first microseconds of both phases of one cycle, where the transfers happen."""
    time = table["time"]
    figure, axes = plt.subplots(3, 2, figsize=(7, 4.2), sharex="col", sharey="row", height_ratios=[2, 2, 1])
    for column, phase in enumerate(("phase 1 (branch p)", "phase 2 (branch n)")):
        start = cycle_start(cycle) + column * PERIOD / 2
        keep = (time >= start) & (time <= start + shown_us * 1e-6)
        shown = (time[keep] - start) * 1e6
        axes[0, column].plot(shown, table["v(xdut.vo1)"][keep], lw=0.9)
        axes[1, column].plot(shown, table["v(xdut.vo2)"][keep], lw=0.9, color="tab:orange")
        for offset, name in enumerate(["v(xdut.ph1)", "v(xdut.tr1)", "v(xdut.tr2)"]):
            axes[2, column].plot(shown, table[name][keep] / 1.8 * 0.8 + 1.1 * (2 - offset), lw=0.8)
        axes[0, column].set_title(phase, fontsize=8)
        axes[2, column].set_xlabel(f"us after the edge, cycle {cycle}")
    axes[0, 0].set_ylabel("vo1 (V)")
    axes[1, 0].set_ylabel("vo2 (V)")
    axes[2, 0].set_yticks([2.6, 1.5, 0.4], ["ph1", "tr1", "tr2"])
    figure.suptitle("Preset, ramp and trip of each integrator in both phases", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def states_plot(table, vdd, path):
    figure, axes = plt.subplots(2, 1, figsize=(7, 3.8), sharex=True)
    for axis, stage in zip(axes, ("1", "2")):
        for held, label in zip(branch_states(table, stage, vdd, 1, dc.CYCLES), ("p", "n")):
            axis.plot(np.arange(1, 1 + held.size), held, ".", ms=3, label=f"branch {label}")
        axis.set_ylabel(f"vo{stage} held (V)")
        axis.legend(fontsize=7, loc="upper right")
    axes[1].set_xlabel("cycle")
    figure.suptitle("Integrator outputs after each transfer, 0.45 V differential input", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def settle_plot(table, vdd, path):
    figure, axis = plt.subplots(figsize=(7, 2.8))
    first = cmfb.REFERENCE_CYCLES[0]
    for stage in ("1", "2"):
        positive, negative = branch_states(table, stage, vdd, first, cmfb.LAST_CYCLE)
        common = (positive + negative) / 2
        axis.plot(np.arange(first, first + common.size), common * 1e3, ".-", ms=3, lw=0.8,
                  label=f"integrator {stage}")
    axis.set_xlabel(f"cycle (kicked in cycle {cmfb.DISTURBED_CYCLE})")
    axis.set_ylabel("output common mode (mV)")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dc_folder", type=Path, help="run folder of the dc bench (holds dc.txt)")
    parser.add_argument("cmfb_folder", type=Path, help="run folder of the cmfb bench (holds cmfb.txt)")
    parser.add_argument("--vdd", type=float, default=1.8)
    arguments = parser.parse_args()

    IMAGES.mkdir(exist_ok=True)
    table = read_table(arguments.dc_folder / "dc.txt", dc.COLUMNS)
    transfer_plot(table, 100, IMAGES / "transfer.png")
    states_plot(table, arguments.vdd, IMAGES / "states.png")
    settle_plot(read_table(arguments.cmfb_folder / "cmfb.txt", cmfb.COLUMNS), arguments.vdd, IMAGES / "cm_settle.png")


if __name__ == "__main__":
    main()
