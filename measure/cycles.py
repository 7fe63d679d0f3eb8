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


def branch_states(table, stage, vdd, first, last, signal=None):
    """(p, n) output of one integrator of the whole modulator after each transfer of cycles first to last.

    signal, if given, is read at the same instants instead of the output (a column of the same table).
    """
    time = table["time"]
    held = table[f"v(xdut.vo{stage})"] if signal is None else signal
    states = []
    for phase in ("v(xdut.ph1)", "v(xdut.ph2)"):
        windows = phase_windows(time, table[phase], vdd, cycle_start(first), cycle_start(last + 1))
        if len(windows) != last - first + 1:
            raise ValueError(f"found {len(windows)} {phase} pulses in cycles {first} to {last}")
        ends = transfer_ends(time, table[f"v(xdut.tr{stage})"], windows, vdd)
        states.append(held_after_transfer(time, held, windows, ends))
    return tuple(states)


def cycle_of(instant):
    return int(np.floor((instant - FIRST_CYCLE_START) / PERIOD)) + 1


# A held output this close to vdd is a clip at the top, and one below FLOOR sits on the ramp
# sink, whose floor is near 0.24 V at ss. The normal held range is 0.52 to 1.27 V.
RAIL_MARGIN = 0.1
FLOOR = 0.35
STALL_MARGIN = 10e-9


def stalled_transfers(time, transfer, windows, vdd, timeout=None):
    """True for each window whose transfer ran into its phase end or was ended by the stall timer."""
    falls = crossings(time, transfer, vdd / 2, rising=False)
    trips = crossings(time, timeout, vdd / 2, rising=True) if timeout is not None else np.array([])
    flags = []
    for rise, fall in windows:
        done = falls[(falls > rise) & (falls < fall - STALL_MARGIN)]
        if not done.size:
            flags.append(True)
            continue
        flags.append(bool(np.any((trips > rise) & (trips <= done[0] + STALL_MARGIN))))
    return np.array(flags, dtype=bool)


def at_rail(states, vdd):
    states = np.asarray(states, dtype=float)
    return (states >= vdd - RAIL_MARGIN) | (states <= FLOOR)


def integrator_cycles(table, stage, vdd, first, last):
    """States (p, n columns) and stall flags of one integrator for each cycle from first to last.

    The stall timer serves the first integrator alone, so the second one counts as stalled only
    when its transfer runs into the phase end.
    """
    time = table["time"]
    timeout = table["v(xdut.timeout)"] if stage == "1" else None
    states, stalls = [], []
    for phase in ("v(xdut.ph1)", "v(xdut.ph2)"):
        windows = phase_windows(time, table[phase], vdd, cycle_start(first), cycle_start(last + 1))
        if len(windows) != last - first + 1:
            raise ValueError(f"found {len(windows)} {phase} pulses in cycles {first} to {last}")
        transfer = table[f"v(xdut.tr{stage})"]
        ends = transfer_ends(time, transfer, windows, vdd)
        states.append(held_after_transfer(time, table[f"v(xdut.vo{stage})"], windows, ends))
        stalls.append(stalled_transfers(time, transfer, windows, vdd, timeout))
    return np.column_stack(states), np.column_stack(stalls)


def clipping_cycles(table, vdd, first, last):
    """Per cycle from first to last: True where either integrator stalled or held a state at a rail.

    Also returns each integrator's (p, n) states, keyed "cm1" and "cm2" as in the cmfb measurement.
    """
    clipped = np.zeros(last - first + 1, dtype=bool)
    states = {}
    for stage in ("1", "2"):
        held, stalled = integrator_cycles(table, stage, vdd, first, last)
        clipped |= np.any(stalled | at_rail(held, vdd), axis=1)
        states[f"cm{stage}"] = (held[:, 0], held[:, 1])
    return clipped, states


def phase_ends(table, vdd, phase, first, last):
    """Fall of every pulse of one phase in cycles first to last."""
    windows = phase_windows(table["time"], table[phase], vdd, cycle_start(first), cycle_start(last + 1))
    return [fall for _, fall in windows]


def clip_summary(clipped):
    """Count of clipping cycles and the last of them, counting the record's first cycle as 1."""
    clipped = np.asarray(clipped, dtype=bool)
    hits = np.nonzero(clipped)[0]
    return {"clip_cycles": int(clipped.sum()), "last_clip_cycle": int(hits[-1]) + 1 if hits.size else 0}
