"""Common-mode settling of both integrators (benches/cmfb.sp)."""

import os

import numpy as np

from measure.cycles import branch_states
from measure.report import print_figures, run
from measure.waves import read_table

DISTURBED_CYCLE = 12
LAST_CYCLE = 52
SETTLED_CYCLES = 8
BAND = 0.025
LEAST_STEP = 0.25
COLUMNS = ["v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)", "v(xdut.vo1)", "v(xdut.vo2)"]


def settle_cycles(common):
    """Cycles from the disturbance until the common mode stays within BAND of its settled value.

    common holds one value per cycle from the disturbed cycle on, which counts as 1.
    Returns (cycles, largest excursion).
    """
    common = np.asarray(common, dtype=float)
    if common.size <= SETTLED_CYCLES:
        raise ValueError("too few cycles to tell the settled value")
    settled = common[-SETTLED_CYCLES:].mean()
    error = np.abs(common - settled)
    outside = np.nonzero(error > BAND)[0]
    return (int(outside[-1]) + 1 if outside.size else 0), float(error.max())


def figures(states):
    """states maps each integrator name to its (p, n) arrays from the disturbed cycle on."""
    result = {}
    worst = 0
    for name, (p, n) in states.items():
        cycles, excursion = settle_cycles((np.asarray(p) + np.asarray(n)) / 2)
        if excursion < LEAST_STEP:
            raise ValueError(f"{name} was disturbed by {excursion * 1e3:.0f} mV only")
        result[f"{name}_step_mv"] = excursion * 1e3
        result[f"{name}_cycles"] = cycles
        worst = max(worst, cycles)
    result["settle_cycles"] = worst
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "cmfb.txt"), COLUMNS)
    states = {f"cm{stage}": branch_states(table, stage, vdd, DISTURBED_CYCLE, LAST_CYCLE) for stage in ("1", "2")}
    print_figures(figures(states))


if __name__ == "__main__":
    run(main, "cmfb")
