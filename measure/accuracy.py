"""Transfer ends of a 12-cycle run against a reference run at tight tolerances (make accuracy)."""

import os
import sys

import numpy as np

from measure.cycles import PERIOD, cycle_start, phase_windows, transfer_ends
from measure.dc import run_cost
from measure.report import print_figures, run
from measure.waves import read_table, sample

CYCLES = 12
JUDGED = (1, 10)
STAGES = {"1": ("v(xdut.xint1.vx1)", "v(xdut.xint1.vt1)"), "2": ("v(xdut.xint2.vx2)", "v(xdut.xint2.vt2)")}
COLUMNS = ["v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)", "v(xdut.vo1)", "v(xdut.vo2)",
           *[name for pair in STAGES.values() for name in pair]]

# The island is read once the ramp has stopped, and the threshold just before the transfer
# ends, because the second integrator's hold closes a few ns after done2 in phase 2.
ISLAND_AFTER = 0.1e-6
THRESHOLD_BEFORE = 10e-9

# Largest allowed difference from the reference at each transfer end, in volts: the spread
# of the transfer ends across the reference run itself (doc/notes/simulator-tolerance.md).
LIMITS = {"1": 4e-3, "2": 9e-3}


def transfers(table, vdd):
    """Per stage, the island minus the threshold and the held output at the end of every transfer, in time order."""
    time = table["time"]
    first, last = JUDGED
    windows = (phase_windows(time, table["v(xdut.ph1)"], vdd, cycle_start(first), cycle_start(last + 1))
               + phase_windows(time, table["v(xdut.ph2)"], vdd, cycle_start(first), cycle_start(last + 1)))
    windows.sort()
    if len(windows) != 2 * (last - first + 1):
        raise ValueError(f"found {len(windows)} phases where {2 * (last - first + 1)} were expected")

    result = {}
    for stage, (island, threshold) in STAGES.items():
        ends = transfer_ends(time, table[f"v(xdut.tr{stage})"], windows, vdd)
        after = [min(end + ISLAND_AFTER, fall) for (_, fall), end in zip(windows, ends)]
        overshoot = sample(time, table[island], after) - sample(time, table[threshold], ends - THRESHOLD_BEFORE)
        held = sample(time, table[f"v(xdut.vo{stage})"], after)
        result[stage] = (overshoot, held)
    return result


def compare(run_table, reference_table, vdd):
    """Worst differences from the reference per stage, and whether every transfer end is within its limit."""
    ours, theirs = transfers(run_table, vdd), transfers(reference_table, vdd)
    figures = {}
    passed = True
    for stage in STAGES:
        difference = ours[stage][0] - theirs[stage][0]
        drift = ours[stage][1] - theirs[stage][1]
        worst = float(np.max(np.abs(difference)))
        figures[f"vx{stage}_min_mv"] = float(ours[stage][0].min()) * 1e3
        figures[f"vx{stage}_max_mv"] = float(ours[stage][0].max()) * 1e3
        figures[f"reference{stage}_min_mv"] = float(theirs[stage][0].min()) * 1e3
        figures[f"reference{stage}_max_mv"] = float(theirs[stage][0].max()) * 1e3
        figures[f"difference{stage}_mv"] = worst * 1e3
        figures[f"held{stage}_difference_mv"] = float(np.max(np.abs(drift))) * 1e3
        passed = passed and worst <= LIMITS[stage]
    return figures, passed


def post():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "accuracy.txt"), COLUMNS)
    result = {}
    for stage, (overshoot, _) in transfers(table, vdd).items():
        result[f"transfers{stage}"] = len(overshoot)
        result[f"vx{stage}_min_mv"] = float(overshoot.min()) * 1e3
        result[f"vx{stage}_max_mv"] = float(overshoot.max()) * 1e3
    with open(os.path.join(folder, "run.log")) as handle:
        result.update(run_cost(handle.read(), CYCLES))
    print_figures(result)


def verdict(run_folder, reference_folder):
    tables = [read_table(os.path.join(folder, "accuracy.txt"), COLUMNS) for folder in (run_folder, reference_folder)]
    # The phases swing from rail to rail, so they give the corner's supply.
    vdd = float(tables[1]["v(xdut.ph1)"].max())
    figures, passed = compare(*tables, vdd)
    print_figures(figures)
    for stage, limit in LIMITS.items():
        print(f"limit{stage}_mv = {limit * 1e3:.6g}")
    print("ACCURACY PASS" if passed else "ACCURACY FAIL")
    return passed


def main():
    if len(sys.argv) == 1:
        post()
        return
    if len(sys.argv) != 3:
        raise ValueError("usage: python3 -m measure.accuracy [RUN_FOLDER REFERENCE_FOLDER]")
    if not verdict(sys.argv[1], sys.argv[2]):
        sys.exit(1)


if __name__ == "__main__":
    run(main, "accuracy")
