"""Common-mode settling of both integrators (benches/cmfb.sp)."""

import os

import numpy as np

from measure.cycles import branch_states
from measure.report import print_figures, run
from measure.waves import read_table

REFERENCE_CYCLES = (8, 11)
DISTURBED_CYCLE = 12
LAST_CYCLE = 34
FLAT_CYCLES = 4
BAND = 0.025
LEAST_STEP = 0.25
COLUMNS = ["v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)", "v(xdut.vo1)", "v(xdut.vo2)"]


def reference_level(before):
    """Common mode the loop holds before the kick; it must already be steady."""
    before = np.asarray(before, dtype=float)
    if before.size < 2:
        raise ValueError("too few cycles before the kick to tell the loop's level")
    if np.ptp(before) > BAND:
        raise ValueError(f"the common mode moved by {np.ptp(before) * 1e3:.0f} mV before the kick")
    return float(before.mean())


def settle_cycles(common, reference):
    """Cycles from the disturbance until the common mode stays within BAND of its level before it.

    common holds one value per cycle from the disturbed cycle on, which counts as 1. The last
    FLAT_CYCLES must lie inside the band and within half of it of each other, or the loop has not
    settled inside the record and the count is one more than the record holds.
    Returns (cycles, largest excursion).
    """
    common = np.asarray(common, dtype=float)
    if common.size <= FLAT_CYCLES:
        raise ValueError("too few cycles after the kick to tell whether the loop settled")
    error = np.abs(common - reference)
    tail = common[-FLAT_CYCLES:]
    if np.any(error[-FLAT_CYCLES:] > BAND) or np.ptp(tail) > BAND / 2:
        return common.size + 1, float(error.max())
    outside = np.nonzero(error > BAND)[0]
    return (int(outside[-1]) + 1 if outside.size else 0), float(error.max())


def figures(before, after):
    """before and after map each integrator to its (p, n) arrays before the kick and from it on."""
    result = {}
    worst = 0
    for name, (p, n) in after.items():
        reference = reference_level((np.asarray(before[name][0]) + np.asarray(before[name][1])) / 2)
        cycles, excursion = settle_cycles((np.asarray(p) + np.asarray(n)) / 2, reference)
        if excursion < LEAST_STEP:
            raise ValueError(f"{name} was disturbed by {excursion * 1e3:.0f} mV only")
        result[f"{name}_level_v"] = reference
        result[f"{name}_step_mv"] = excursion * 1e3
        result[f"{name}_cycles"] = cycles
        worst = max(worst, cycles)
    result["settle_cycles"] = worst
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "cmfb.txt"), COLUMNS)
    before, after = {}, {}
    for stage in ("1", "2"):
        before[f"cm{stage}"] = branch_states(table, stage, vdd, *REFERENCE_CYCLES)
        after[f"cm{stage}"] = branch_states(table, stage, vdd, DISTURBED_CYCLE, LAST_CYCLE)
    print_figures(figures(before, after))


if __name__ == "__main__":
    run(main, "cmfb")
