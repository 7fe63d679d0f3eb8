"""Differential-to-common-mode conversion of the second integrator, from whole-modulator runs.

    python3 -m measure.cmconversion RUN_FOLDER [RUN_FOLDER ...]
    python3 -m measure.cmconversion --by-level RUN_FOLDER [...]   also cm against the lower branch
    python3 -m measure.cmconversion --state RUN_FOLDER [...]      the C4 voltage vo2 - vx2, not vo2

Each folder is a run folder of the dc bench (its dc.txt and run.sp). The held output of the
second integrator after each branch's transfer gives, over the measured cycles, the common mode
cm = (p + n)/2 and the difference d = p - n, which are fitted by least squares to

    cm(k) = a cm(k-1) + c (d(k) - d(k-1)) + b

c is the part of each cycle's differential step that lands in the common mode, and a what the
common-mode loops leave of the last cycle's. The residual is common-mode movement that neither
explains (a level-dependent conversion shows there, not in c).

After a transfer, vx2 and vo2 float together on C4, and the threshold's update and the ZCD's
recovery move the pair by up to tens of millivolts at ss without changing the charge on C4, the
integrator's state. --state reads vo2 - vx2 at the same instants instead of vo2 (the dc bench
saves vx2 for it; a dc.txt without that column is an error).
"""

import re
import sys
from pathlib import Path

import numpy as np

from measure.cycles import branch_states
from measure.dc import COLUMNS, MEASURED
from measure.waves import read_table

LEAST_CYCLES = 16


def fit_conversion(p, n):
    """(a, c, b, residual rms) of the fit above for held outputs p and n of the same cycles."""
    p, n = np.asarray(p, float), np.asarray(n, float)
    if p.shape != n.shape or p.ndim != 1:
        raise ValueError("the two branches must hold one value a cycle each, as many of both")
    if p.size < LEAST_CYCLES:
        raise ValueError(f"{p.size} cycles are too few for the fit (at least {LEAST_CYCLES})")
    cm, d = (p + n) / 2, p - n
    step = np.diff(d)
    if not np.std(step) > 0:
        raise ValueError("the difference does not move, so no conversion can be read")
    terms = np.column_stack([cm[:-1], step, np.ones_like(step)])
    (a, c, b), *_ = np.linalg.lstsq(terms, cm[1:], rcond=None)
    residual = cm[1:] - terms @ np.array([a, c, b])
    return float(a), float(c), float(b), float(np.sqrt(np.mean(residual ** 2)))


def by_level(p, n, edges):
    """[(low edge, high edge, cycles, mean cm less the record's mean)] over bins of the lower branch."""
    p, n = np.asarray(p, float), np.asarray(n, float)
    cm, lower = (p + n) / 2, np.minimum(p, n)
    rows = []
    for low, high in zip(edges[:-1], edges[1:]):
        inside = (lower >= low) & (lower < high)
        if inside.any():
            rows.append((low, high, int(inside.sum()), float(cm[inside].mean() - cm.mean())))
    return rows


def run_vdd(folder):
    """The supply of a run, from the .param vdd lines of its run.sp, which must all agree."""
    text = Path(folder, "run.sp").read_text()
    found = {float(value) for value in re.findall(r"^\.param\s+vdd\s*=\s*([0-9.eE+-]+)\s*$", text, re.M)}
    if len(found) != 1:
        raise ValueError(f"{folder}/run.sp sets vdd to {sorted(found) or 'nothing'}, not one value")
    return found.pop()


VX2 = "v(xdut.xint2.vx2)"


def held_outputs(folder, state=False):
    """(p, n) held vo2 after each measured transfer, or the C4 voltage vo2 - vx2 if state."""
    table = read_table(str(Path(folder, "dc.txt")), COLUMNS + ([VX2] if state else []))
    signal = table["v(xdut.vo2)"] - table[VX2] if state else None
    return branch_states(table, "2", run_vdd(folder), *MEASURED, signal=signal)


def measure(p, n):
    a, c, _, residual = fit_conversion(p, n)
    cm = (p + n) / 2
    return {"conversion_pct": c * 100, "cm_kept": a, "cm_rms_mv": float(np.std(cm)) * 1e3,
            "residual_mv": residual * 1e3, "difference_rms_mv": float(np.std(p - n)) * 1e3}


LEVEL_EDGES = np.arange(0.50, 0.951, 0.05)


def main(arguments):
    levels = "--by-level" in arguments
    state = "--state" in arguments
    folders = [argument for argument in arguments if argument not in ("--by-level", "--state")]
    if not folders:
        raise SystemExit(__doc__)
    for folder in folders:
        p, n = held_outputs(folder, state)
        figures = measure(p, n)
        print(folder + ": " + ", ".join(f"{key}={value:.4g}" for key, value in figures.items()))
        if levels:
            for low, high, cycles, shift in by_level(p, n, LEVEL_EDGES):
                print(f"    lower branch {low:.2f} to {high:.2f} V: {cycles} cycles, cm {shift * 1e3:+.1f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
