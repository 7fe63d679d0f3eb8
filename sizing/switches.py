#!/usr/bin/env python3
"""Switch sizes from on-resistance sweeps at ss, 1.71 V, -20 C, with off-leakage at ff, 85 C."""

import sys
from itertools import product
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import CORNERS, DEVICES, library, run_deck  # noqa: E402

WIDTHS = (0.42, 0.5, 0.6, 0.7, 0.84, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0, 5.0, 6.0, 8.0)
FAMILIES = (("nfet", 0.15), ("nfet_lvt", 0.15), ("pfet", 0.15), ("pfet", 0.35), ("pfet", 0.5),
            ("pfet_lvt", 0.35), ("pfet_lvt", 0.5), ("pfet_lvt", 1.0))
STEP = 0.01

# name, kind, lowest and highest signal (V), R_on limit (Ohm), off leakage limit (A, Vgs 0 at ff),
# families allowed, reason
SWITCHES = (
    ("c1_input_tg", "tg", 0.45, 1.35, 50e3, 1e-6, None, "settles 1.5 pF of C1 to the input within the phase"),
    ("c1_vrefp", "p", 1.35, 1.35, 20e3, 1e-9, None, "DAC reference onto C1, 1.35 V passes a pfet well"),
    ("c1_vrefn", "n", 0.45, 0.45, 20e3, 1e-9, (("nfet", 0.15), ("nfet_lvt", 0.15)), "DAC reference onto C1, 0.45 V passes an nfet well"),
    ("c1_top_vcm", "n", 0.9, 0.9, 20e3, 1e-9, (("nfet_lvt", 0.15),), "C1 top plate sampling at mid-supply, lvt"),
    ("c1_top_vx", "n", 0.9, 0.9, 10e3, 1e-9, (("nfet_lvt", 0.15),), "C1 top plate onto the island, carries the ramp current"),
    ("c2_island", "n", 0.9, 0.9, 10e3, 1e-9, (("nfet_lvt", 0.15),), "C2/C4 island side at mid-supply, lvt"),
    ("c2_output_tg", "tg", 0.35, 1.8, 20e3, 20e-9, None, "C2/C4 output side follows vo; off while vo is preset, so it must not leak"),
    ("c3_bottom_tg", "tg", 0.35, 1.8, 20e3, 1e-6, None, "C3 bottom plate samples vo1 over its whole swing"),
    ("c3_bottom_vcm", "n", 0.9, 0.9, 20e3, 1e-9, (("nfet_lvt", 0.15),), "C3 bottom plate to vcm during the transfer"),
    ("c3_top_vcm", "n", 0.9, 0.9, 20e3, 1e-9, (("nfet_lvt", 0.15),), "C3/Cd2 top plate sampling at vcm"),
    ("c3_top_vx2", "n", 0.9, 0.9, 20e3, 1e-9, (("nfet_lvt", 0.15),), "C3/Cd2 top plate onto the second island"),
    ("cd2_bottom_vcm", "n", 0.9, 0.9, 20e3, 1e-9, (("nfet_lvt", 0.15),), "Cd2 bottom plate to vcm while sampling"),
    ("cd2_bottom_vrefp", "p", 1.35, 1.35, 20e3, 1e-9, None, "DAC reference onto Cd2"),
    ("cd2_bottom_vrefn", "n", 0.45, 0.45, 20e3, 1e-9, (("nfet", 0.15), ("nfet_lvt", 0.15)), "DAC reference onto Cd2"),
    ("reset", "n", 0.9, 0.9, 50e3, 1e-9, (("nfet_lvt", 0.15),), "reset to vcm only, speed hardly matters"),
    ("cmfb_sense_tg", "tg", 0.35, 1.8, 200e3, 1e-9, None, "CMFB sense plate follows vo; 0.3 pF settles through 200 kOhm, leakage would bias the loop"),
    ("cq_tg", "tg", 0.35, 1.8, 1e6, 1e-9, None, "Cq holds x2p while vo2 is preset, so its switch must not leak; 0.2 pF through 1 MOhm still settles in the phase"),
)


def instance(family, width, index, drain, source, gate_on, gate_off, on):
    device, length = family
    model, polarity, _ = DEVICES[device]
    gate = gate_on[polarity] if on else gate_off[polarity]
    bulk = "0" if polarity == "n" else "vdd"
    area, perimeter = 0.29 * width, 2 * (width + 0.29)
    return (f"x{index} {drain} {gate} {source} {bulk} {model} w={width:g} l={length:g} "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def keys():
    return [(family, width) for family in FAMILIES for width in WIDTHS]


def on_conductance(corner="ss"):
    """Conductance of every family and width against the signal voltage."""
    temp, vdd = CORNERS[corner]
    lines = ["* switch on-resistance", library(corner), f".temp {temp}", f"vdd vdd 0 {vdd}",
             "vsw a 0 0.9", "eb bx 0 a 0 1", f"vofs bx b {STEP}"]
    probes = []
    for index, (family, width) in enumerate(keys()):
        lines.append(f"vm{index} a a{index} 0")
        lines.append(instance(family, width, index, f"a{index}", "b", {"n": "vdd", "p": "0"}, None, True))
        probes.append(f"i(vm{index})")
    lines += [".control", "set num_threads=1", "set wr_singlescale",
              f"dc vsw {STEP} {vdd} {STEP}", "wrdata ron.txt " + " ".join(probes), ".endc", ".end"]
    _, files = run_deck("\n".join(lines) + "\n", ["ron.txt"])
    data = np.loadtxt(files["ron.txt"].splitlines())
    voltage = data[:, 0]
    return voltage, {key: np.abs(data[:, 1 + index]) / STEP for index, key in enumerate(keys())}


def off_leakage(corner="ff", vds=0.9):
    """Off-state drain current of every family and width with |Vds| = 0.9 V."""
    temp, vdd = CORNERS[corner]
    lines = ["* switch leakage", library(corner), f".temp {temp}", f"vdd vdd 0 {vdd}",
             f"vlo lo 0 {vds}", f"vhi hi 0 {vdd - vds}"]
    probes = []
    for index, (family, width) in enumerate(keys()):
        polarity = DEVICES[family[0]][1]
        drain, source = ("lo", "0") if polarity == "n" else ("hi", "vdd")
        lines.append(f"vm{index} {drain} d{index} 0")
        lines.append(instance(family, width, index, f"d{index}", source, None, {"n": "0", "p": "vdd"}, False))
        probes.append(f"i(vm{index})")
    lines += [".control", "set num_threads=1", "op", "wrdata leak.txt " + " ".join(probes), ".endc", ".end"]
    _, files = run_deck("\n".join(lines) + "\n", ["leak.txt"])
    values = np.loadtxt(files["leak.txt"].splitlines()).ravel()
    return {key: abs(values[1 + 2 * index]) for index, key in enumerate(keys())}


def choose(kind, low, high, limit, leak_limit, allowed, voltage, conductance, leakage):
    """Smallest gate area meeting the R_on and leakage limits."""
    span = (voltage >= low - 1e-6) & (voltage <= high + 1e-6)
    polarity = {"n": ["n"], "p": ["p"], "tg": ["n", "p"]}[kind]
    families = allowed or [family for family in FAMILIES if DEVICES[family[0]][1] in polarity]
    groups = [[key for key in keys() if key[0] in families and DEVICES[key[0][0]][1] == side] for side in polarity]
    options = []
    for parts in product(*groups):
        worst = 1.0 / sum(conductance[part] for part in parts)[span].min()
        leak = sum(leakage[part] for part in parts)
        if worst <= limit and leak <= leak_limit:
            area = sum(width * family[1] for family, width in parts)
            options.append((area, leak, worst, parts))
    if not options:
        raise RuntimeError(f"nothing up to {max(WIDTHS)} um meets {limit:g} Ohm and {leak_limit:g} A")
    area, leak, worst, parts = min(options)
    return worst, parts, leak


def main():
    voltage, conductance = on_conductance()
    leakage = off_leakage()
    print(f"R_on at ss, {CORNERS['ss'][1]} V, {CORNERS['ss'][0]:g} C (worst over the signal range); "
          f"leakage at ff, {CORNERS['ff'][0]:g} C, |Vds| 0.9 V")
    print(f"{'switch':17s} {'range V':>10s} {'limit':>6s}  {'devices':44s} {'R_on':>6s} {'leak':>7s}  reason")
    for name, kind, low, high, limit, leak_limit, allowed, reason in SWITCHES:
        worst, parts, leak = choose(kind, low, high, limit, leak_limit, allowed, voltage, conductance, leakage)
        devices = " + ".join(f"{family[0]} W={width:g} L={family[1]:g}" for family, width in parts)
        span = f"{low:g}" if low == high else f"{low:g}..{high:g}"
        leak_text = f"{leak * 1e9:.0f} nA" if leak > 1e-9 else f"{leak * 1e12:.0f} pA"
        print(f"{name:17s} {span:>10s} {limit / 1e3:5.0f}k  {devices:44s} {worst / 1e3:5.1f}k {leak_text:>7s}  {reason}")
    middle = np.argmin(abs(voltage - 1.0))
    print(f"At 1.0 V and ss an nfet_lvt gives {1 / conductance[(('nfet_lvt', 0.15), 1.0)][middle] / 1e3:.0f} kOhm um "
          f"and a standard pfet of L=0.35 {1 / conductance[(('pfet', 0.35), 1.0)][middle] / 1e6:.1f} MOhm um. "
          f"A pfet_lvt of L=0.35 leaks {leakage[(('pfet_lvt', 0.35), 1.0)] * 1e9:.0f} nA/um with Vgs 0 at ff, 85 C "
          f"and one of L=1 {leakage[(('pfet_lvt', 1.0), 1.0)] * 1e9:.1f} nA/um, which matters where vo is preset to vdd "
          f"while the switch is off.")
    return 0


if __name__ == "__main__":
    sys.exit(main())
