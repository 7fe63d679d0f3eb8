"""Common-mode settling of both integrators (benches/cmfb.sp)."""

import os

import numpy as np

from measure.cycles import branch_states
from measure.report import print_figures, run
from measure.waves import crossings, read_table

REFERENCE_CYCLES = (8, 11)
DISTURBED_CYCLE = 12
LAST_CYCLE = 34
FLAT_CYCLES = 4
BAND = 0.025
LEAST_STEP = 0.25
COLUMNS = ["v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)", "v(xdut.vo1)", "v(xdut.vo2)",
           "v(xdut.zcd1)", "v(xdut.zcd2)", "v(xdut.xphase.st1d)", "v(xdut.xphase.st2d)"]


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


def preset_figures(time, transfer, zcd, preset_done, vdd):
    """Preset length and the time its ZCD needs to read high, over every transfer of one integrator.

    The preset runs from the rise of tr to the rise of the delayed start. The ZCD is needed high at
    that moment, so a transfer needs the time from its start to the last rise of the ZCD before
    the preset ends, or nothing if the ZCD was already high when it began. A transfer whose ZCD
    reads low when the preset ends is a clip and counts apart.
    Returns (shortest preset, longest need, clips).
    """
    starts = crossings(time, transfer, vdd / 2, True)
    ends = crossings(time, preset_done, vdd / 2, True)
    zcd_rises = crossings(time, zcd, vdd / 2, True)
    if starts.size == 0:
        raise ValueError("no transfer in the record")
    presets, needs, clips = [], [], 0
    for start in starts:
        after = ends[ends > start]
        if after.size == 0:
            continue
        end = after[0]
        presets.append(end - start)
        if np.interp(end, time, zcd) < vdd / 2:
            clips += 1
            continue
        if np.interp(start, time, zcd) > vdd / 2:
            needs.append(0.0)
            continue
        rises = zcd_rises[(zcd_rises >= start) & (zcd_rises <= end)]
        needs.append(rises[-1] - start if rises.size else 0.0)
    if not presets or not needs:
        raise ValueError("no preset that ended with its ZCD high")
    return min(presets), max(needs), clips


def preset_margins(table, vdd):
    """Preset figures of both integrators and the smaller margin, in percent of the need."""
    result = {}
    margins = []
    for stage in ("1", "2"):
        preset, need, clips = preset_figures(table["time"], table[f"v(xdut.tr{stage})"],
                                             table[f"v(xdut.zcd{stage})"],
                                             table[f"v(xdut.xphase.st{stage}d)"], vdd)
        result[f"preset{stage}_ns"] = preset * 1e9
        result[f"preset{stage}_need_ns"] = need * 1e9
        result[f"preset{stage}_clips"] = clips
        if need > 0:
            margins.append((preset - need) / need * 100)
    if not margins:
        raise ValueError("no ZCD rose inside a preset, so the margin is unknown")
    result["preset_margin_pct"] = min(margins)
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "cmfb.txt"), COLUMNS)
    before, after = {}, {}
    for stage in ("1", "2"):
        before[f"cm{stage}"] = branch_states(table, stage, vdd, *REFERENCE_CYCLES)
        after[f"cm{stage}"] = branch_states(table, stage, vdd, DISTURBED_CYCLE, LAST_CYCLE)
    result = figures(before, after)
    result.update(preset_margins(table, vdd))
    print_figures(result)


if __name__ == "__main__":
    run(main, "cmfb")
