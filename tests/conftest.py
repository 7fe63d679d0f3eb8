import numpy as np
import pytest

from measure.cycles import PERIOD, cycle_start

VDD = 1.71
GAP = 30e-9
EDGE = 1e-9
DONE1 = 6e-6
DONE2 = 16e-6
STALL_TRIP = 28e-6


class Wave:
    """A piecewise-constant signal with 1 ns ramps, built edge by edge."""

    def __init__(self, level):
        self.knots, self.values = [0.0], [level]

    def set(self, at, level):
        self.knots += [at, at + EDGE]
        self.values += [self.values[-1], level]

    def on(self, time):
        return np.interp(time, self.knots, self.values)


def build_record(cycles, bits, vo1, vo2, stalls1=(), stalls2=(), vt1=None, vt2=None,
                 vtop=0.82, vtop_kick=0.0):
    """Columns of a whole-modulator run as the benches write them.

    vo1 and vo2 hold one (p, n) pair of held states a cycle, stalls name (cycle, half) transfers
    that stall, and vt1, vt2 give a threshold a cycle. After a stalled first transfer vtop is
    off by vtop_kick until the next phase edge.
    """
    waves = {name: Wave(0.0) for name in ("ph1", "ph2", "tr1", "tr2", "timeout", "dout")}
    states = {"vo1": Wave(0.9), "vo2": Wave(0.9)}
    thresholds = {"vt1": Wave(0.8 if vt1 is None else vt1[0]), "vt2": Wave(0.8 if vt2 is None else vt2[0])}
    top = Wave(vtop)
    for cycle in range(1, cycles + 1):
        start = cycle_start(cycle)
        waves["dout"].set(start + 5e-9, VDD * bits[cycle - 1])
        for name, values in (("vt1", vt1), ("vt2", vt2)):
            if values is not None:
                thresholds[name].set(start + 2e-9, values[cycle - 1])
        for half, phase in enumerate(("ph1", "ph2")):
            rise = start + half * PERIOD / 2 + GAP
            fall = start + (half + 1) * PERIOD / 2
            waves[phase].set(rise, VDD)
            waves[phase].set(fall, 0.0)
            states["vo1"].set(rise + 2e-9, vo1[cycle - 1][half])
            states["vo2"].set(rise + 2e-9, vo2[cycle - 1][half])
            waves["tr1"].set(rise + 3e-9, VDD)
            if (cycle, half) in stalls1:
                end1 = rise + STALL_TRIP + 2e-9
                waves["timeout"].set(rise + STALL_TRIP, VDD)
                waves["timeout"].set(fall + 10e-9, 0.0)
                top.set(end1 + 0.25e-6, vtop + vtop_kick)
                top.set(fall + 20e-9, vtop)
            else:
                end1 = rise + DONE1
            waves["tr1"].set(end1, 0.0)
            waves["tr2"].set(end1 + 0.3e-6, VDD)
            waves["tr2"].set(fall + 5e-9 if (cycle, half) in stalls2 else end1 + DONE2, 0.0)

    stop = cycle_start(cycles + 1) + 2e-6
    every = [wave for wave in (*waves.values(), *states.values(), *thresholds.values(), top)]
    time = np.unique(np.concatenate([np.array(wave.knots) for wave in every] + [[stop]]))
    record = {"time": time}
    for name, wave in {**waves, **states}.items():
        key = "v(dout)" if name == "dout" else f"v(xdut.{name})"
        record[key] = wave.on(time)
    record["v(xdut.xint1.vt1)"] = thresholds["vt1"].on(time)
    record["v(xdut.xint2.vt2)"] = thresholds["vt2"].on(time)
    record["v(xdut.vtop)"] = top.on(time)
    return record


def write_record(path, record):
    names = list(record)
    np.savetxt(path, np.column_stack([record[name] for name in names]), header=" ".join(names), comments="")


@pytest.fixture
def vdd():
    return VDD
