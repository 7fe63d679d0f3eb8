#!/usr/bin/env python3
"""Sizes of the conveyor (ZCD, ramp sink, preset switch), checked against spice/zcd.spice and spice/conveyor.spice."""

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import CORNERS, ROOT, library, lookup, run_deck, vgs_for  # noqa: E402

UNIT = 100e-9
BUDGET = 0.45e-6
TAIL_UNITS = 2
SINK_UNITS = 1.5
THRESHOLDS = (0.8, 1.1)
UNITS = 10
SLICES = 5
PRESET_LOAD = 3e-12


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def geometry(width):
    return f"ad={0.29 * width:.4g} as={0.29 * width:.4g} pd={2 * (width + 0.29):.4g} ps={2 * (width + 0.29):.4g}"


def bias_stand_in():
    return [
        "ibn vdd vbn 100n",
        f"xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 {geometry(1)}",
        "ibc vdd vbnc 100n",
        f"xbc vbnc vbnc foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 {geometry(1)}",
        "vfoot foot 0 0.2",
    ]


def zcd(sizes):
    # tail and second-stage sink
    sizes["xm7"] = ("nfet", TAIL_UNITS, 2, f"{TAIL_UNITS} units, {TAIL_UNITS * 50:.0f} nA a side")
    sizes["xm6"] = ("nfet", SINK_UNITS, 2, f"{SINK_UNITS:g} units, {SINK_UNITS * 100:.0f} nA sink; "
                    f"{(TAIL_UNITS + SINK_UNITS) * 100:.0f} nA of the {BUDGET * 1e9:.0f} nA budget leaves room for CLM")
    side = TAIL_UNITS * UNIT / 2

    # input pair, weak inversion for gm/ID
    target = 22.0
    pair_length = 2
    density = lookup("nfet", pair_length, gm_id=target)["id_w"]
    pair_width = round_up(side / density, 0.5)
    pair = lookup("nfet", pair_length, vgs=vgs_for("nfet", pair_length, pair_width, side))
    pair_vgs = {corner: vgs_for("nfet", pair_length, pair_width, side, corner=corner) for corner in CORNERS}
    tail_low = min(THRESHOLDS) - pair_vgs["ss"]
    sizes["xm1"] = sizes["xm2"] = ("nfet", pair_width, pair_length,
                                   f"gm/ID {pair['gm_id']:.1f} at {side * 1e9:.0f} nA, {pair_width * pair_length:g} um2 of gate "
                                   f"against flicker; tail at {tail_low:.2f} V for vt {min(THRESHOLDS)} V at ss")

    # cascodes on inm
    cascode_length = 0.5
    cascode_width = None
    for width in (1, 2, 4):
        room = min(pair_vgs[corner] - vgs_for("nfet_lvt", cascode_length, width, side, corner=corner) for corner in CORNERS)
        if room >= 0.1:
            cascode_width = width
            break
    sizes["xm1c"] = sizes["xm2c"] = ("nfet_lvt", cascode_width, cascode_length,
                                     f"lvt, pair Vds {room * 1e3:.0f} mV before body effect at the worst corner; "
                                     f"wider loads d1 and slows the trip")

    # mirror
    mirror_length = 1
    mirror_width = 1
    mirror = lookup("pfet", mirror_length, vgs=vgs_for("pfet", mirror_length, mirror_width, side))
    balance = {corner: CORNERS[corner][1] - vgs_for("pfet", mirror_length, mirror_width, side, corner=corner)
               for corner in CORNERS}
    sizes["xm3"] = sizes["xm4"] = ("pfet", mirror_width, mirror_length,
                                   f"gm/gds {mirror['gm_gds']:.0f} so the cascoded n1 keeps its gain; "
                                   f"n1 balance {balance['ss']:.2f} V at ss, {balance['tt']:.2f} V at tt")

    # second stage, tripping where the first stage balances
    mirror_vgs = vgs_for("pfet", mirror_length, mirror_width, side)
    output_length = 0.5
    density = lookup("pfet", output_length, vgs=mirror_vgs)["id_w"]
    output_width = max(0.42, round_up(SINK_UNITS * UNIT / density, 0.05))
    output_vgs = vgs_for("pfet", output_length, output_width, SINK_UNITS * UNIT)
    sizes["xm5"] = ("pfet", output_width, output_length,
                    f"carries the {SINK_UNITS * 100:.0f} nA sink at |Vgs| {output_vgs:.3f} V against the mirror's "
                    f"{mirror_vgs:.3f} V, so it trips at the n1 balance with a small gate")


def ramp_currents(corner="tt"):
    """Units carried by one W=10 device, by five W=2 slices and by ten W=1 units, at vbn from the unit diode."""
    temp, vdd = CORNERS[corner]
    lines = ["* sink slices", library(corner), f".temp {temp}", f"vdd vdd 0 {vdd}", *bias_stand_in(), "vd d 0 0.5"]
    layouts = {"single": [10], "slices": [UNITS / SLICES] * SLICES, "units": [1] * 10}
    probes = []
    for name, widths in layouts.items():
        lines.append(f"v{name} d {name} 0")
        for index, width in enumerate(widths):
            lines.append(f"x{name}{index} {name} vbn 0 0 sky130_fd_pr__nfet_01v8 w={width:g} l=2 {geometry(width)}")
        probes.append(f"i(v{name})")
    lines += [".control", "set num_threads=1", "op", "print " + " ".join(probes) + " i(vfoot)", ".endc", ".end"]
    stdout, _ = run_deck("\n".join(lines) + "\n")
    values = {name: abs(float(re.search(rf"i\(v{name}\)\s*=\s*(\S+)", stdout)[1])) / UNIT for name in layouts}
    return values


def compliance(cascode_width, source_width, enable, corner="tt"):
    """Sink current at vo = 0.35 V against vo = 1.0 V, and the drop across the enable switch."""
    temp, vdd = CORNERS[corner]
    lines = ["* sink compliance", library(corner), f".temp {temp}", f"vdd vdd 0 {vdd}", *bias_stand_in(),
             "vo vo 0 1.0", f"xen vo vdd c1 0 sky130_fd_pr__nfet_01v8 w={enable[0]} l={enable[1]} {geometry(enable[0])}"]
    for index in range(SLICES):
        lines.append(f"xcas{index} c1 vbnc c2 0 sky130_fd_pr__nfet_01v8 w={cascode_width:g} l=1 {geometry(cascode_width)}")
        lines.append(f"xsrc{index} c2 vbn 0 0 sky130_fd_pr__nfet_01v8 w={source_width:g} l=2 {geometry(source_width)}")
    lines += [".control", "set num_threads=1",
              "alter vo dc=0.35", "op", "let low = -i(vo)", "let drop = v(vo) - v(c1)", 'echo "low $&low $&drop"',
              "alter vo dc=1.0", "op", "let high = -i(vo)", 'echo "high $&high"', ".endc", ".end"]
    stdout, _ = run_deck("\n".join(lines) + "\n")
    low, drop = (float(value) for value in re.search(r"^low (\S+) (\S+)", stdout, re.M).groups())
    high = float(re.search(r"^high (\S+)", stdout, re.M)[1])
    return low, high, drop


def preset_width(length, corner="ss"):
    """Smallest W (0.5 um steps) that lifts 3 pF from 0.3 V to within 10 mV of vdd in 100 ns."""
    temp, vdd = CORNERS[corner]
    widths = [0.5 * step for step in range(2, 17)]
    lines = ["* preset", library(corner), f".temp {temp}", ".param width=1", f"vdd vdd 0 {vdd}",
             f"vg g 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)",
             f"xpre vo g vdd vdd sky130_fd_pr__pfet_01v8 w={{width}} l={length} ad={{0.29*width}} as={{0.29*width}} "
             "pd={2*(width+0.29)} ps={2*(width+0.29)}",
             f"cl vo 0 {PRESET_LOAD}", ".ic v(vo)=0.3",
             ".control", "set num_threads=1",
             "foreach width " + " ".join(f"{width:g}" for width in widths),
             "alterparam width=$width", "reset", "tran 0.1n 101.1n uic",
             "meas tran settled find v(vo) at=101.1n",
             'echo "preset $width $&settled"', "end", ".endc", ".end"]
    stdout, _ = run_deck("\n".join(lines) + "\n")
    for width, settled in re.findall(r"^preset (\S+) (\S+)", stdout, re.M):
        if vdd - float(settled) <= 0.01:
            return float(width), vdd - float(settled)
    raise RuntimeError("no preset width up to 8 um settles in 100 ns")


def conveyor(sizes):
    # ramp sink slices
    slice_width = UNITS / SLICES
    sizes["xcas1..5"] = ("nfet", slice_width, 1, "cascode slice, W=1 L=1 per unit as vbnc expects")
    currents = ramp_currents()
    sizes["xsrc1..5"] = ("nfet", slice_width, 2,
                         f"W=1 L=2 per unit; five slices carry {currents['slices']:.2f} units where one W=10 device "
                         f"carries {currents['single']:.2f} (another model bin) and ten unit devices {currents['units']:.2f}")

    # enable
    enable = (0.42, 0.15)
    low, high, drop = compliance(slice_width, slice_width, enable)
    sizes["xen"] = ("nfet", enable[0], enable[1],
                    f"minimum size, drops {drop * 1e3:.1f} mV at {low * 1e6:.2f} uA; sink at 0.35 V is "
                    f"{100 * (low / high - 1):+.2f} % of its value at 1.0 V")

    # preset
    length = 0.5
    leak_short = lookup("pfet", 0.15, vgs=0.0, corner="ff")["id_w"]
    leak_long = lookup("pfet", length, vgs=0.0, corner="ff")["id_w"]
    width, error = preset_width(length)
    sizes["xpre"] = ("pfet", width, length,
                     f"3 pF from 0.3 V to {error * 1e3:.1f} mV below vdd in 100 ns at ss; L={length} leaks "
                     f"{leak_long * 1e12:.3g} pA/um at ff, 85 C where L=0.15 leaks {leak_short * 1e9:.2g} nA/um")


def spice_sizes(path, units=UNITS):
    found = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^(x\S+)\s.*?sky130_fd_pr__(\w+)\s+w=(\S+)\s+l=(\S+)", line)
        if match:
            name, device, width, length = match.groups()
            width = eval(width.strip("{}"), {}, {"units": units})
            found[name] = (device.replace("01v8_", "").replace("_01v8", ""), float(width), float(length))
    return found


def check(sizes):
    found = spice_sizes(ROOT / "spice" / "zcd.spice") | spice_sizes(ROOT / "spice" / "conveyor.spice")
    wrong = []
    for name, (device, width, length, _) in sizes.items():
        names = [name] if ".." not in name else [f"{name.split('..')[0][:-1]}{index}" for index in range(1, SLICES + 1)]
        for instance in names:
            if found.get(instance) != (device, width, length):
                wrong.append(f"{instance}: netlist {found.get(instance)}, sizing ({device}, {width:g}, {length:g})")
    return wrong


def main():
    sizes = {}
    zcd(sizes)
    conveyor(sizes)
    print(f"{'device':10s} {'type':9s} {'W um':>6s} {'L um':>6s}  reason")
    for name, (device, width, length, reason) in sizes.items():
        print(f"{name:10s} {device:9s} {width:6.2f} {length:6.2f}  {reason}")
    wrong = check(sizes)
    if wrong:
        print("netlists disagree with these sizes:")
        for line in wrong:
            print(f"  {line}")
        return 1
    print("spice/zcd.spice and spice/conveyor.spice agree with these sizes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
