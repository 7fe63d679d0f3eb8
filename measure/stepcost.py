"""Accepted timepoints of a transient run, counted against the sequencer's events.

Reads a wrdata file (one time column, then logic nets) of a whole-modulator run and
gives every accepted timepoint to the latest event before it: a crossing of half the
supply by one of the nets. A step at the deck's maximum step is counted apart as quiet
time. The table lists the events of a half cycle in time order with their mean
timepoints; it is what doc/notes/run-cost.md shows.

    python -m measure.stepcost cost.txt --vdd 1.71 --from 2.5 [--tclk 78.125e-6]
"""

import argparse
import sys

import numpy as np

from measure.waves import crossings


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as f:
        names = f.readline().split()
        rows = [line.split() for line in f if line.strip()]
    if not rows or len(names) < 2:
        raise ValueError(f"{path}: no data")
    data = np.array(rows, dtype=float)
    if data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[1]} columns against {len(names)} names")
    return names, data


def net_name(vec):
    """v(xdut.xphase.done1) -> done1"""
    s = vec
    if s.startswith("v(") and s.endswith(")"):
        s = s[2:-1]
    return s.split(".")[-1]


def events(names, data, vdd, nets=None):
    """Sorted (time, label) of every crossing of the given nets (all but time by default)."""
    t = data[:, 0]
    ev = []
    for k, vec in enumerate(names[1:], start=1):
        net = net_name(vec)
        if nets is not None and net not in nets:
            continue
        for rising, word in ((True, " rise"), (False, " fall")):
            ev.extend((float(tc), net + word) for tc in crossings(t, data[:, k], vdd / 2, rising))
    ev.sort()
    return ev


def clusters(ev, gap):
    """Events merged into clusters: an event within gap of the one before joins its cluster,
    which takes the name of its first event."""
    out = []
    last = None
    for tc, label in ev:
        if last is None or tc - last > gap:
            out.append((tc, label))
        last = tc
    return out


def attribute(t, ev, tstart, tstop, maxstep, quiet_frac=0.8):
    """Timepoints in (tstart, tstop] given to the latest event before each; quiet steps apart."""
    times = np.array([e[0] for e in ev])
    counts = {}
    quiet = 0
    sel = np.nonzero((t > tstart) & (t <= tstop))[0]
    for i in sel:
        dt = t[i] - t[i - 1]
        if dt >= quiet_frac * maxstep:
            quiet += 1
            continue
        j = np.searchsorted(times, t[i], side="left") - 1
        label = ev[j][1] if j >= 0 else "start"
        counts[label] = counts.get(label, 0) + 1
    return counts, quiet, len(sel)


def phase_order(t, ev, tstart, tstop, tclk, counts):
    """Labels in the order of their mean place in the half cycle."""
    half = tclk / 2
    place = {}
    for tc, label in ev:
        if tstart < tc <= tstop and label in counts:
            place.setdefault(label, []).append((tc % half) / half)
    return sorted(counts, key=lambda k: np.median(place[k]) if k in place else 2.0)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("wrdata")
    ap.add_argument("--vdd", type=float, required=True)
    ap.add_argument("--tclk", type=float, default=78.125e-6)
    ap.add_argument("--from", dest="first", type=float, required=True,
                    help="first cycle counted, in clock periods from 0")
    ap.add_argument("--cycles", type=float, default=None, help="cycles counted (default: to the end)")
    ap.add_argument("--maxstep", type=float, default=0.5e-6)
    ap.add_argument("--nets", default=None, help="comma-separated nets whose crossings are events")
    ap.add_argument("--cluster", type=float, default=0.0,
                    help="merge events closer than this many ns into one cluster")
    a = ap.parse_args(argv)

    names, data = read_wrdata(a.wrdata)
    t = data[:, 0]
    tstart = a.first * a.tclk
    tstop = t[-1] if a.cycles is None else tstart + a.cycles * a.tclk
    ncyc = (tstop - tstart) / a.tclk
    if ncyc <= 0:
        raise SystemExit("stepcost: no whole cycle in the window")
    nets = set(a.nets.split(",")) if a.nets else None
    ev = events(names, data, a.vdd, nets)
    if a.cluster > 0:
        ev = clusters(ev, a.cluster * 1e-9)
    counts, quiet, total = attribute(t, ev, tstart, tstop, a.maxstep)
    nhalf = 2 * ncyc
    print(f"# {a.wrdata}: {total} accepted timepoints in {ncyc:.2f} cycles, "
          f"{total / ncyc:.0f} a cycle")
    what = "Cluster, by its first crossing" if a.cluster > 0 else "Event (latest crossing before the step)"
    print(f"| {what} | Timepoints a half cycle |")
    print("| --- | --- |")
    for label in phase_order(t, ev, tstart, tstop, a.tclk, counts):
        print(f"| {label} | {counts[label] / nhalf:.0f} |")
    print(f"| quiet steps at the maximum step | {quiet / nhalf:.0f} |")
    print(f"| total a half cycle | {total / nhalf:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
