#!/usr/bin/env python3
"""gm/ID tables of the sky130 1.8 V devices from ngspice DC sweeps, and their lookup."""

import argparse
import csv
import os
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "sizing"
LIBRARY = "{pdk}/sky130A/libs.tech/combined/sky130.lib.spice"

CORNERS = {"tt": (27.0, 1.8), "ss": (-20.0, 1.71), "ff": (85.0, 1.89)}
DEVICES = {
    "nfet": ("sky130_fd_pr__nfet_01v8", "n", (0.15, 0.5, 1, 2, 4)),
    "pfet": ("sky130_fd_pr__pfet_01v8", "p", (0.15, 0.5, 1, 2, 4)),
    "nfet_lvt": ("sky130_fd_pr__nfet_01v8_lvt", "n", (0.15, 0.5, 1, 2, 4)),
    "pfet_lvt": ("sky130_fd_pr__pfet_01v8_lvt", "p", (0.35, 0.5, 1, 2, 4)),
}
QUANTITIES = ("id", "gm", "gds", "cgg", "vth")
DRAIN_VOLTAGES = (0.3, 0.9)
WIDTH = 1.0


def table_path(corner, temp=None):
    temp = CORNERS[corner][0] if temp is None else temp
    return TABLES / f"gmid_{corner}_{temp:g}C.csv"


def instances():
    for name, (model, polarity, lengths) in DEVICES.items():
        for length in lengths:
            yield name, model, polarity, length, f"x{name}_{str(length).replace('.', 'p')}"


def library(corner):
    return f".lib {LIBRARY.format(pdk=os.environ.get('PDK_ROOT', '/opt/pdk'))} {corner}"


def run_deck(text, outputs=()):
    """Runs one ngspice deck in a scratch folder; returns its stdout and the named output files' text."""
    with tempfile.TemporaryDirectory() as work:
        work = Path(work)
        (work / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
        (work / "deck.sp").write_text(text)
        run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=work, capture_output=True, text=True)
        missing = [name for name in outputs if not (work / name).exists()]
        if run.returncode or missing:
            raise RuntimeError(f"ngspice failed:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
        return run.stdout, {name: (work / name).read_text() for name in outputs}


def deck(corner, temp, output):
    area = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    lines = [
        "* gm/ID sweep",
        library(corner),
        f".temp {temp}",
        "vd dn 0 0.9",
        "vg gn 0 0.9",
        "ep gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
    ]
    vectors = []
    for _, model, polarity, length, instance in instances():
        drain, gate = ("dn", "gn") if polarity == "n" else ("dp", "gp")
        lines.append(f"{instance} {drain} {gate} 0 0 {model} w={WIDTH} l={length} "
                     f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")
        vectors += [f"@m.{instance}.m{model}[{quantity}]" for quantity in QUANTITIES]
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(vectors),
        f"dc vg 0 1.8 0.005 vd {DRAIN_VOLTAGES[0]} {DRAIN_VOLTAGES[1]} {DRAIN_VOLTAGES[1] - DRAIN_VOLTAGES[0]}",
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def build(corner="tt", temp=None):
    temp = CORNERS[corner][0] if temp is None else temp
    TABLES.mkdir(parents=True, exist_ok=True)
    _, files = run_deck(deck(corner, temp, "sweep.txt"), ["sweep.txt"])
    data = np.loadtxt(files["sweep.txt"].splitlines())

    steps = int(round(1.8 / 0.005)) + 1
    rows = []
    for index, (name, _, _, length, _) in enumerate(instances()):
        block = data[:, 1 + index * len(QUANTITIES): 1 + (index + 1) * len(QUANTITIES)]
        for sweep, vds in enumerate(DRAIN_VOLTAGES):
            part = block[sweep * steps:(sweep + 1) * steps]
            for step, values in enumerate(part):
                current, gm, gds, cgg, vth = (abs(value) for value in values)
                rows.append([name, length, vds, round(step * 0.005, 4),
                             current / WIDTH, gm / WIDTH, gds / WIDTH, cgg / WIDTH, vth])

    path = table_path(corner, temp)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "l", "vds", "vgs", "id_w", "gm_w", "gds_w", "cgg_w", "vth"])
        writer.writerows(rows)
    return path


_cache = {}


def load(corner="tt", temp=None):
    path = table_path(corner, temp)
    if path not in _cache:
        if not path.exists():
            build(corner, temp)
        table = {}
        with path.open() as handle:
            for row in csv.DictReader(handle):
                key = (row["device"], float(row["l"]), float(row["vds"]))
                table.setdefault(key, []).append([float(row[column]) for column in
                                                  ("vgs", "id_w", "gm_w", "gds_w", "cgg_w", "vth")])
        _cache[path] = {key: np.array(value) for key, value in table.items()}
    return _cache[path]


def lookup(device, length, gm_id=None, vgs=None, vds=0.9, corner="tt", temp=None):
    """Per-micron figures of one device at a given gm/ID or |VGS|.

    Returns id_w (A/um), gm_id (1/V), gm_gds, vgs (V), cgg_w (F/um) and ft (Hz).
    A gm/ID target is looked up on the side of the curve above its peak, where it falls with VGS.
    """
    table = load(corner, temp)[(device, float(length), float(vds))]
    gate, current, gm, gds, cgg, vth = table.T
    valid = current > 1e-15
    gate, current, gm, gds, cgg, vth = (column[valid] for column in (gate, current, gm, gds, cgg, vth))
    ratio = gm / current

    if gm_id is not None:
        peak = int(np.argmax(ratio))
        falling = slice(peak, len(ratio))
        if not ratio[falling][-1] <= gm_id <= ratio[peak]:
            raise ValueError(f"gm/ID {gm_id} outside {ratio[falling][-1]:.1f}..{ratio[peak]:.1f} for {device} L={length}")
        vgs = float(np.interp(-gm_id, -ratio[falling], gate[falling]))
    elif vgs is None:
        raise ValueError("give gm_id or vgs")

    def at(column, logarithmic=False):
        if logarithmic:
            return float(np.exp(np.interp(vgs, gate, np.log(column))))
        return float(np.interp(vgs, gate, column))

    id_w = at(current, True)
    gm_w = at(gm, True)
    gds_w = at(gds, True)
    cgg_w = at(cgg)
    return {"vgs": vgs, "id_w": id_w, "gm_id": gm_w / id_w, "gm_gds": gm_w / gds_w,
            "cgg_w": cgg_w, "ft": gm_w / (2 * np.pi * cgg_w), "vth": at(vth)}


def vgs_for(device, length, width, current, vds=0.9, corner="tt", temp=None):
    """|VGS| at which a device of the given W carries the given current."""
    table = load(corner, temp)[(device, float(length), float(vds))]
    gate, density = table[:, 0], table[:, 1]
    valid = density > 1e-15
    return float(np.interp(np.log(current / width), np.log(density[valid]), gate[valid]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner", nargs="?", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    arguments = parser.parse_args()
    path = build(arguments.corner, arguments.temp)
    print(f"wrote {path.relative_to(ROOT)}")
    for name, _, _, length, _ in instances():
        figures = lookup(name, length, vgs=0.7 if name.endswith("lvt") else 0.9, corner=arguments.corner, temp=arguments.temp)
        print(f"{name:9s} L {length:<5g} at |VGS| {figures['vgs']:.2f} V: ID/W {figures['id_w'] * 1e6:8.3f} uA/um  "
              f"gm/ID {figures['gm_id']:5.1f}  gm/gds {figures['gm_gds']:6.1f}")


if __name__ == "__main__":
    main()
