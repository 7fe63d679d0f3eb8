"""Recovery of the whole modulator from a 1.0 V differential step (benches/overload.sp)."""

import os

import numpy as np

from measure.cmfb import BAND
from measure.cycles import (clip_summary, clipping_cycles, cycle_start, phase_ends, phase_windows,
                            stalled_transfers)
from measure.dc import bits
from measure.report import print_figures, run
from measure.waves import read_table, sample

STEP_CYCLES = (9, 24)
RETURN_CYCLE = 25
LAST_CYCLE = 184
WINDOW = 128
DENSITY = 0.75
DENSITY_BAND = 0.02
TAIL = 32
C1_OVER_C2 = 0.25
COLUMNS = ["v(dout)", "v(xdut.ph1)", "v(xdut.ph2)", "v(xdut.tr1)", "v(xdut.tr2)",
           "v(xdut.vo1)", "v(xdut.vo2)", "v(xdut.timeout)", "v(xdut.vtop)"]


def common_settle(common):
    """Cycles until a common mode stays within BAND of its level over the last TAIL cycles.

    With a DC input the mean of the two branches ripples with the bit pattern by about 10 mV,
    so a loop still moving is told by the two halves of the tail, not by a flat run. Such a loop,
    or one still leaving the band in the tail, counts one more cycle than the record holds.
    """
    common = np.asarray(common, dtype=float)
    if common.size < 2 * TAIL:
        raise ValueError("too few cycles after the return to tell whether the loop settled")
    tail = common[-TAIL:]
    level = tail.mean()
    outside = np.nonzero(np.abs(common - level) > BAND)[0]
    moving = abs(tail[:TAIL // 2].mean() - tail[TAIL // 2:].mean()) > BAND / 2
    if moving or (outside.size and outside[-1] >= common.size - TAIL):
        return common.size + 1
    return int(outside[-1]) + 1 if outside.size else 0


def recovery(clipped, states):
    """Cycles from the return of the input until the loop runs clean, counting the return cycle as 1.

    Both the last clipping cycle and the settling of each common mode count.
    """
    result = clip_summary(clipped)
    worst = result["last_clip_cycle"]
    for name, (p, n) in states.items():
        cycles = common_settle((np.asarray(p, dtype=float) + np.asarray(n, dtype=float)) / 2)
        result[f"{name}_cycles"] = cycles
        worst = max(worst, cycles)
    result["recovery_cycles"] = worst
    return result


def window_density(stream, start):
    """Ones density of WINDOW bits from index start, or None where the record is too short."""
    stream = np.asarray(stream)
    if start + WINDOW > stream.size:
        return None
    return float(stream[start:start + WINDOW].mean())


def verdict(result, available):
    failures = []
    if result["step_clip_cycles"] == 0:
        failures.append("the step never overloaded the loop")
    if result.get("density") is None:
        failures.append(f"no recovery in time for {WINDOW} bits in the {available} cycles after the return")
    elif abs(result["density"] - DENSITY) > DENSITY_BAND:
        failures.append(f"density {result['density']:.4f} after the recovery is off {DENSITY}")
    return failures


def vtop_figures(table, vdd, stalls, settled, disturbed):
    """How far vtop is from its own level when C1 samples it.

    C1 leaves vtop when its phase ends, so the sample is vtop at that edge. The level is the
    median of those samples over the settled cycles, phase by phase. The worst offsets are
    given after a stalled first transfer, over the disturbed cycles and over the settled ones,
    and the state error is what the worst of them puts on vo1 through C1/C2.
    """
    time, vtop = table["time"], table["v(xdut.vtop)"]
    levels, after_stall, disturbed_offsets, settled_offsets = [], [], [], []
    for phase in ("v(xdut.ph1)", "v(xdut.ph2)"):
        settled_samples = sample(time, vtop, phase_ends(table, vdd, phase, *settled))
        level = float(np.median(settled_samples))
        levels.append(level)
        settled_offsets.extend(settled_samples - level)
        disturbed_offsets.extend(sample(time, vtop, phase_ends(table, vdd, phase, *disturbed)) - level)
        ends = [fall for name, fall in stalls if name == phase]
        if ends:
            after_stall.extend(sample(time, vtop, ends) - level)
    worst = {name: float(np.max(np.abs(values))) if len(values) else 0.0 for name, values in
             (("stall", after_stall), ("disturbed", disturbed_offsets), ("settled", settled_offsets))}
    return {
        "vtop_level_v": float(np.mean(levels)),
        "vtop_stall_mv": worst["stall"] * 1e3,
        "vtop_disturbed_mv": worst["disturbed"] * 1e3,
        "vtop_settled_mv": worst["settled"] * 1e3,
        "vtop_state_mv": max(worst["stall"], worst["disturbed"]) * C1_OVER_C2 * 1e3,
    }


def stalled_first_transfers(table, vdd, first, last):
    """(phase column, phase end) of every first-integrator transfer that stalled in cycles first to last."""
    time = table["time"]
    found = []
    for phase in ("v(xdut.ph1)", "v(xdut.ph2)"):
        windows = phase_windows(time, table[phase], vdd, cycle_start(first), cycle_start(last + 1))
        flags = stalled_transfers(time, table["v(xdut.tr1)"], windows, vdd, table["v(xdut.timeout)"])
        found.extend((phase, fall) for (rise, fall), flag in zip(windows, flags) if flag)
    return found


def figures(table, vdd):
    time = table["time"]
    step_first, step_last = STEP_CYCLES
    clipped, _ = clipping_cycles(table, vdd, step_first, step_last)
    after, states = clipping_cycles(table, vdd, RETURN_CYCLE, LAST_CYCLE)

    result = {"step_clip_cycles": int(clipped.sum())}
    result.update(recovery(after, states))
    stream = bits(time, table["v(dout)"], vdd, RETURN_CYCLE, LAST_CYCLE)
    density = window_density(stream, result["recovery_cycles"])
    if density is not None:
        result["density"] = density
        result["density_first_cycle"] = RETURN_CYCLE + result["recovery_cycles"]

    stalls = stalled_first_transfers(table, vdd, 1, LAST_CYCLE)
    result["stalls"] = len(stalls)
    settled = (LAST_CYCLE - TAIL + 1, LAST_CYCLE)
    disturbed = (step_first, RETURN_CYCLE + TAIL - 1)
    result.update(vtop_figures(table, vdd, stalls, settled, disturbed))
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "overload.txt"), COLUMNS)
    result = figures(table, vdd)
    print_figures(result)
    failures = verdict(result, LAST_CYCLE - RETURN_CYCLE + 1)
    if failures:
        raise ValueError("; ".join(failures))


if __name__ == "__main__":
    run(main, "overload")
