"""Recovery of both common-mode loops from a large upset of one of them (benches/cmupset.sp)."""

import os

import numpy as np

from measure.cmfb import BAND, reference_level
from measure.cycles import clip_summary, clipping_cycles, phase_ends
from measure.overload import stalled_first_transfers, vtop_figures
from measure.report import print_figures, run
from measure.waves import read_table, sample

REFERENCE_CYCLES = (8, 11)
DISTURBED_CYCLE = 12
LAST_CYCLE = 42
LEAST_UPSET = 0.75
PERSIST = 8
COLUMNS = ["v(dout)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)",
           "v(xdut.vo1)", "v(xdut.vo2)", "v(xdut.xint1.vt1)", "v(xdut.xint2.vt2)", "v(xdut.timeout)",
           "v(xdut.vtop)"]


def threshold_samples(table, stage, vdd, first, last):
    """A loop's ZCD threshold at the end of every phase of cycles first to last."""
    ends = [end for phase in ("v(xdut.ph1)", "v(xdut.ph2)") for end in phase_ends(table, vdd, phase, first, last)]
    return sample(table["time"], table[f"v(xdut.xint{stage}.vt{stage})"], sorted(ends))


def upset(before, after):
    """Largest move of a threshold from its level before the kick."""
    return float(np.max(np.abs(np.asarray(after) - np.mean(before))))


def clipping_figures(clipped):
    result = clip_summary(clipped)
    result["clip_cycles_tail"] = int(np.asarray(clipped, dtype=bool)[-PERSIST:].sum())
    return result


def settle_cycles(common, reference):
    """Cycles from the kick until the common mode stays within BAND of its level before it.

    The second common mode ripples with the bit pattern by about 15 mV peak to peak at ss even
    when nothing was kicked, so the end of the record is judged by the means of its last two
    groups of four cycles, not by a flat run. A loop outside the band in the last PERSIST cycles,
    or still moving there, counts one more cycle than the record holds.
    Returns (cycles, largest excursion).
    """
    common = np.asarray(common, dtype=float)
    if common.size <= PERSIST:
        raise ValueError("too few cycles after the kick to tell whether the loop settled")
    error = np.abs(common - reference)
    tail = common[-PERSIST:]
    moving = abs(tail[:PERSIST // 2].mean() - tail[PERSIST // 2:].mean()) > BAND / 2
    if moving or np.any(error[-PERSIST:] > BAND):
        return common.size + 1, float(error.max())
    outside = np.nonzero(error > BAND)[0]
    return (int(outside[-1]) + 1 if outside.size else 0), float(error.max())


def settling_figures(before, after):
    """Settling of each loop from the kick on, against its level before it (kicked cycle counts as 1)."""
    result = {}
    worst = 0
    for name, (p, n) in after.items():
        reference = reference_level((np.asarray(before[name][0]) + np.asarray(before[name][1])) / 2)
        cycles, excursion = settle_cycles((np.asarray(p) + np.asarray(n)) / 2, reference)
        result[f"{name}_step_mv"] = excursion * 1e3
        result[f"{name}_cycles"] = cycles
        worst = max(worst, cycles)
    result["settle_cycles"] = worst
    return result


def verdict(result, available):
    failures = []
    if max(result["cm1_step_mv"], result["cm2_step_mv"]) < LEAST_UPSET * 1e3:
        failures.append(f"the kick moved neither output common mode by {LEAST_UPSET} V")
    if result["settle_cycles"] > available:
        failures.append("a common-mode loop did not settle inside the record")
    if result["clip_cycles_tail"]:
        failures.append(f"clipping persists into the last {PERSIST} cycles")
    return failures


def figures(table, vdd):
    first, last = REFERENCE_CYCLES
    _, before = clipping_cycles(table, vdd, first, last)
    clipped, after = clipping_cycles(table, vdd, DISTURBED_CYCLE, LAST_CYCLE)
    result = {}
    for stage in ("1", "2"):
        result[f"upset{stage}_mv"] = 1e3 * upset(threshold_samples(table, stage, vdd, first, last),
                                                 threshold_samples(table, stage, vdd, DISTURBED_CYCLE, LAST_CYCLE))
    result.update(settling_figures(before, after))
    result.update(clipping_figures(clipped))
    stalls = stalled_first_transfers(table, vdd, DISTURBED_CYCLE, LAST_CYCLE)
    result["stalls"] = len(stalls)
    settled = (LAST_CYCLE - PERSIST + 1, LAST_CYCLE)
    result.update(vtop_figures(table, vdd, stalls, settled, (DISTURBED_CYCLE, LAST_CYCLE)))
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "cmupset.txt"), COLUMNS)
    result = figures(table, vdd)
    print_figures(result)
    failures = verdict(result, LAST_CYCLE - DISTURBED_CYCLE + 1)
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    run(main, "cmupset")
