"""Phases, transfers and integrator states of a whole-modulator run."""

import numpy as np

from measure.waves import crossings, sample

PERIOD = 78.125e-6
FIRST_CYCLE_START = 2 * PERIOD
# After done the output and island float together, so later switching moves both. We read the
# output this long after done, when the ramp has stopped and before the next switch events.
AFTER_DONE = 0.1e-6
BEFORE_EDGE = 0.05e-6


def cycle_start(cycle):
    return FIRST_CYCLE_START + (cycle - 1) * PERIOD


def phase_windows(time, phase, vdd, start, stop):
    """(rise, fall) of each pulse of a phase signal that rises inside [start, stop) and ends in the record."""
    rises = crossings(time, phase, vdd / 2, rising=True)
    falls = crossings(time, phase, vdd / 2, rising=False)
    windows = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            windows.append((rise, later[0]))
    return windows


def transfer_ends(time, transfer, windows, vdd):
    """End of the transfer that each phase window opened; a stalled one ends with its phase."""
    falls = crossings(time, transfer, vdd / 2, rising=False)
    ends = []
    for rise, fall in windows:
        inside = falls[(falls > rise) & (falls <= fall + 1e-9)]
        ends.append(min(inside[0], fall) if inside.size else fall)
    return np.array(ends)


def held_after_transfer(time, signal, windows, ends, after=AFTER_DONE):
    """Signal read shortly after each transfer, or just before its phase ends if it ran late."""
    at = [min(end + after, fall - BEFORE_EDGE) for (_, fall), end in zip(windows, ends)]
    return sample(time, signal, at)


def branch_states(table, stage, vdd, first, last):
    """(p, n) output of one integrator of the whole modulator after each transfer of cycles first to last."""
    time = table["time"]
    states = []
    for phase in ("v(xdut.ph1)", "v(xdut.ph2)"):
        windows = phase_windows(time, table[phase], vdd, cycle_start(first), cycle_start(last + 1))
        if len(windows) != last - first + 1:
            raise ValueError(f"found {len(windows)} {phase} pulses in cycles {first} to {last}")
        ends = transfer_ends(time, table[f"v(xdut.tr{stage})"], windows, vdd)
        states.append(held_after_transfer(time, table[f"v(xdut.vo{stage})"], windows, ends))
    return tuple(states)


def cycle_of(instant):
    return int(np.floor((instant - FIRST_CYCLE_START) / PERIOD)) + 1
