"""Charge-transfer gain, offset and state retention of the first integrator (benches/ctgain.sp)."""

import os

import numpy as np

from measure.cycles import FIRST_CYCLE_START, cycle_of, held_after_transfer, phase_windows, transfer_ends
from measure.report import print_figures, run
from measure.waves import read_table, sample

RATIO = 0.25
DAC_STEP = 0.45
STEP = 0.225
FIRST_FITTED_CYCLE = 4
LEAST_TRANSFERS = 4
STATE_AFTER_DONE = 1e-6
INPUT_BEFORE_PHASE = 20e-9
THRESHOLD = "v(xint1.vt1)"
COLUMNS = ["v(ph1)", "v(ph2)", "v(tr1)", "v(vo1)", "v(xint1.vx1)", THRESHOLD, "v(refp1_b)", "v(inp)", "v(inn)",
           "v(vcm)"]


def branch_transfers(table, phase, source, vdd):
    """(cycle, sampled input, DAC level, threshold, state after) of each transfer of one branch."""
    time = table["time"]
    # The first phase can rise less than INPUT_BEFORE_PHASE into the record, with no input to read.
    windows = phase_windows(time, table[phase], vdd, time[0] + INPUT_BEFORE_PHASE, time[-1])
    ends = transfer_ends(time, table["v(tr1)"], windows, vdd)
    # The capacitor voltage is immune to what later moves vo1 and vx1 together, so we wait for
    # the switch drops of the ramp to settle out.
    state = (held_after_transfer(time, table["v(vo1)"], windows, ends, STATE_AFTER_DONE)
             - held_after_transfer(time, table["v(xint1.vx1)"], windows, ends, STATE_AFTER_DONE))
    rises = np.array([rise for rise, _ in windows])

    # C1 stops sampling at the gap before the phase, and uses the reference the transfer selects
    sampled = sample(time, table[source] - table["v(vcm)"], rises - INPUT_BEFORE_PHASE)
    middle = rises + 0.5 * (ends - rises)
    level = np.where(sample(time, table["v(refp1_b)"], middle) < vdd / 2, DAC_STEP, -DAC_STEP)
    threshold = sample(time, table[THRESHOLD], middle)
    cycles = np.array([cycle_of(rise) for rise in rises])
    return cycles, sampled, level, threshold, state


def fit_zero_input(before, change, level):
    """Least-squares a_v, b and leak from transfers without input."""
    if len(change) < LEAST_TRANSFERS:
        raise ValueError(f"only {len(change)} transfers without input to fit")
    design = np.column_stack([-level, np.ones_like(level), -before])
    (dac_gain, drift, leak), *_ = np.linalg.lstsq(design, change, rcond=None)
    return dac_gain, drift, leak


def rms_residual(residual, parameters):
    # Taken over the degrees of freedom, so that a shorter record with fewer transfers per fitted
    # parameter does not look tighter than it is.
    return float(np.sqrt(np.sum(residual ** 2) / (residual.size - parameters)))


def branch_figures(cycles, sampled, level, threshold, state, reference, step):
    """Input gain for each step sign, DAC gain, drift, leak and rms fit residuals of one branch.

    Each transfer moves the state x = vo1 - vx1 by a_u u - a_v v + b - leak x_before, with u the
    sampled input and v the DAC level, both from vcm, plus C1/C2 times the threshold it ends on.
    The common-mode loop moves that threshold by a few mV from cycle to cycle, the same for both
    branches, so we take it out at C1/C2 before fitting. a_v, b and the leak come from the
    transfers without input; a_u is what a step adds on top of that fit.
    """
    keep = cycles[1:] >= FIRST_FITTED_CYCLE
    before = state[:-1][keep]
    change = np.diff(state)[keep] - RATIO * (threshold[1:][keep] - reference)
    applied, used = sampled[1:][keep], level[1:][keep]

    # The input without a step sits on the bench's source level, which is not exactly the vcm
    # pin's (vcm carries the island divider's current), so steps are taken from that level and
    # what is left over belongs to the zero-input transfer.
    quiet = np.abs(applied) < 0.1 * step
    if quiet.sum() < LEAST_TRANSFERS:
        raise ValueError(f"only {quiet.sum()} transfers without input to fit")
    applied = applied - np.mean(applied[quiet])
    dac_gain, drift, leak = fit_zero_input(before[quiet], change[quiet], used[quiet])
    residual = change - (-dac_gain * used + drift - leak * before)
    residuals = {"zero": rms_residual(residual[quiet], 3)}

    gains = {}
    for sign, label in ((1, "pos"), (-1, "neg")):
        chosen = np.abs(applied - sign * step) < 0.1 * step
        if chosen.sum() < LEAST_TRANSFERS:
            raise ValueError(f"only {chosen.sum()} transfers with a {label} step")
        gains[label] = float(np.mean(residual[chosen] / applied[chosen]))
        residuals[label] = rms_residual(residual[chosen] - gains[label] * applied[chosen], 1)
    return gains, float(dac_gain), float(drift), float(leak), residuals


def figures(branches, step=STEP):
    """branches maps 'p' and 'n' to the (cycles, sampled, level, threshold, state) arrays of their transfers."""
    if set(branches) != {"p", "n"}:
        raise ValueError("need the transfers of both branches")
    reference = np.mean(np.concatenate([data[3] for data in branches.values()]))

    result, errors, leaks, drifts, input_gains, residuals = {}, [], [], {}, [], {}
    for name in ("p", "n"):
        gains, dac_gain, drifts[name], leak, residuals[name] = branch_figures(*branches[name], reference, step)
        for label, gain in gains.items():
            result[f"gain_{name}_{label}"] = gain
            errors.append(abs(gain / RATIO - 1) * 100)
            input_gains.append(gain)
        result[f"dac_gain_{name}"] = dac_gain
        leaks.append(leak)
    result["gain_error_pct"] = max(errors)
    result["held_pct"] = 100 * (1 - max(leaks, key=abs))
    # differential input that gives the same drift, in mV
    result["offset_mv"] = float(1e3 * (drifts["p"] - drifts["n"]) / np.mean(input_gains))

    # rms fit residuals in mV, for the transfers without input and those with each step sign
    for name in ("p", "n"):
        for label, value in residuals[name].items():
            result[f"residual_{name}_{label}_mv"] = 1e3 * value
    return result


def measure(table, vdd):
    branches = {
        "p": branch_transfers(table, "v(ph1)", "v(inp)", vdd),
        "n": branch_transfers(table, "v(ph2)", "v(inn)", vdd),
    }
    result = figures(branches)
    island = table["v(xint1.vx1)"][table["time"] > FIRST_CYCLE_START]
    result["vx1_peak_v"] = float(island.max())
    result["vx1_min_v"] = float(island.min())
    return result


def main():
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    table = read_table(os.path.join(folder, "ctgain.txt"), COLUMNS)
    print_figures(measure(table, vdd))


if __name__ == "__main__":
    run(main, "ctgain")
