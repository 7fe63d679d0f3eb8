"""Quarter-scale ratio and zero-input balance of the testmux, from a block run of its own."""

import math
import os
import re
import subprocess
from pathlib import Path

from measure.dc import run_cost
from measure.report import print_figures, run

PERIOD = 78.125e-6
HALF = PERIOD / 2
GAP = 30e-9
EDGE = 5e-9
TRANSFER = 6e-6
READ_BEFORE_OPEN = 40e-9
VREFP = 1.35
VREFN = 0.45
VCM = 0.9
REFERENCE_SOURCE_OHM = 1e3
IDEAL_RATIO = 0.25
# ones over 1024 cycles are 512 (1 + vin / (vrefp - vrefn))
COUNTS_PER_FULL_SCALE = 512
MODES = ("zero", "quarter")
DECK_NAME = "divider.sp"
LOG_NAME = "divider.log"

# C1 samples inn in phase 1 and inp in phase 2, and each mode gets one cycle
CYCLE = {"zero": 0, "quarter": 1}
HALF_OF_BRANCH = {"n": 0, "p": 1}
SOURCE = {("zero", "p"): "v(vcm)", ("zero", "n"): "v(vcm)",
          ("quarter", "p"): "v(xdut.thi)", ("quarter", "n"): "v(xdut.tlo)"}
PINS = {"refp": "v(vrefp)", "refn": "v(vrefn)", "top": "v(xdut.rtop)", "bottom": "v(xdut.rbot)"}

SAMPLE_LINE = re.compile(r"^sample (\w+) = (\S+)\s*$")
# ngspice often reports a failed measure or a stopped analysis with an exit code of 0
FAILURE = re.compile(r"error|failed|abort|too small|singular|no such vector|not found", re.I)

DECK = """* testmux alone in both test modes, loaded by C1 as in the first integrator
.include {header}
.include {netlist}

* supply, test controls and pins as the top level sees them
vsup vdd 0 {{vdd}}
vten ten_s 0 {{vdd}}
rten ten_s test_en 100
vtsl tsl_s 0 pwl(0 0 {select} 0 {select_high} {{vdd}})
rtsl tsl_s test_sel 100
vrfp rfp_s 0 {vrefp}
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 {vrefn}
rrfn rfn_s vrefn 1k
vvcm vcm_s 0 {vcm}
rvcm vcm_s vcm 1k
vinp inp_s 0 0.9
rinp inp_s inp 10k
vinn inn_s 0 0.9
rinn inn_s inn 10k

xdut vdd 0 inp inn vcm vrefp vrefn test_en test_sel outp outn testmux
cw_outp outp 0 6f
cw_outn outn 0 6f

* C1 and its switches, copied from integrator1
* The bottom plate goes to the reference farther from the input that C1 samples next (vrefp
* before inn, vrefn before inp), so the selected switch settles the largest step it can get.
xc1a c1t c1b sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
xc1b c1t c1b sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21
xinpn c1b inp_on outp 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinpp c1b inp_on_b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinnn c1b inn_on outn 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinnp c1b inn_on_b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrefp c1b refp_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98
xrefn c1b refn vrefn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtcm c1t vdd vtop 0 sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
vvtop vtop 0 0.82

* switch controls
vrefp_b refp_b 0 {refp_b}
vrefn refn 0 {refn}
vinn_on inn_on 0 {inn_on}
vinn_on_b inn_on_b 0 {inn_on_b}
vinp_on inp_on 0 {inp_on}
vinp_on_b inp_on_b 0 {inp_on_b}

.save {saved}

.control
set num_threads=1
tran 20n {stop}
rusage accept trantime
* Every measure has a name of its own, so a failed one can't leave an older value behind,
* and print keeps all seven digits of a measure where echo rounds to six.
{measures}
.endc
.end
"""


class DividerError(ValueError):
    pass


def micro(seconds):
    return f"{seconds * 1e6:.4f}u"


def pulse(start, width, active_high=True):
    """A control that is active from start for width in each period, with its edges."""
    low, high = ("0", "{vdd}") if active_high else ("{vdd}", "0")
    return f"pulse({low} {high} {micro(start)} {EDGE * 1e9:g}n {EDGE * 1e9:g}n {micro(width)} {micro(PERIOD)})"


def sample_time(mode, branch):
    """Sampling instant of one branch in one mode, just before its input switch opens."""
    return CYCLE[mode] * PERIOD + (HALF_OF_BRANCH[branch] + 1) * HALF - GAP - READ_BEFORE_OPEN


def sample_name(mode, branch, probe):
    return f"{probe}_{branch}_{mode}"


def probes(mode, branch):
    return {"c1": "v(c1b)", "source": SOURCE[mode, branch], **PINS}


def deck_text(header, netlist):
    measures, saved = [], set()
    for mode in MODES:
        for branch in "np":
            for probe, vector in probes(mode, branch).items():
                name = sample_name(mode, branch, probe)
                saved.add(vector)
                measures += [f"meas tran {name} find {vector} at={micro(sample_time(mode, branch))}",
                             'echo -n "sample "', f"print {name}"]

    window = HALF - TRANSFER - 2 * GAP - EDGE
    return DECK.format(
        header=header, netlist=netlist, vrefp=VREFP, vrefn=VREFN, vcm=VCM,
        select=micro(PERIOD), select_high=micro(PERIOD + EDGE),
        refp_b=pulse(GAP, TRANSFER - GAP, active_high=False), refn=pulse(HALF + GAP, TRANSFER - GAP),
        inn_on=pulse(TRANSFER + GAP, window), inn_on_b=pulse(TRANSFER + GAP, window, active_high=False),
        inp_on=pulse(HALF + TRANSFER + GAP, window),
        inp_on_b=pulse(HALF + TRANSFER + GAP, window, active_high=False),
        stop=micro(2 * PERIOD + 0.5e-6), saved=" ".join(sorted(saved)), measures="\n".join(measures))


def parse_samples(text):
    """Named samples from the deck's 'sample NAME = VALUE' lines; any failure report raises."""
    failures = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failures:
        raise DividerError(f"ngspice reports: {failures[0]}")

    samples = {}
    for line in text.splitlines():
        if not line.startswith("sample "):
            continue
        match = SAMPLE_LINE.match(line)
        if not match:
            raise DividerError(f"unreadable sample line: {line.strip()}")
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError as error:
            raise DividerError(f"sample {name} is not a number: {value}") from error
        if not math.isfinite(number):
            raise DividerError(f"sample {name} is {value}")
        if name in samples:
            raise DividerError(f"sample {name} is printed twice")
        samples[name] = number

    expected = [sample_name(mode, branch, probe) for mode in MODES for branch in "np" for probe in probes(mode, branch)]
    missing = [name for name in expected if name not in samples]
    if missing:
        raise DividerError(f"the run printed no {', '.join(missing)}")
    return samples


def figures(samples):
    """Differential and common mode of what C1 holds in each mode, and the quarter-scale ratio.

    The ratio is taken against the reference pins and not against the ideal 0.9 V. The string's
    current through the source impedance lowers the DAC levels that C1 uses by the same amount.
    """
    def held(mode, branch, probe="c1"):
        return samples[sample_name(mode, branch, probe)]

    result = {}
    span = {}
    for mode in MODES:
        positive, negative = held(mode, "p"), held(mode, "n")
        result[f"{mode}_diff_mv"] = (positive - negative) * 1e3
        result[f"{mode}_cm_v"] = (positive + negative) / 2
        span[mode] = sum(held(mode, branch, "refp") - held(mode, branch, "refn") for branch in "pn") / 2
    if min(span.values()) <= 0:
        raise DividerError("the reference pins are reversed or shorted")

    ratio = result["quarter_diff_mv"] * 1e-3 / span["quarter"]
    result["quarter_ratio"] = ratio
    result["ratio_error_pct"] = (ratio / IDEAL_RATIO - 1) * 100
    result["quarter_error_counts"] = COUNTS_PER_FULL_SCALE * (ratio - IDEAL_RATIO)
    result["zero_error_counts"] = COUNTS_PER_FULL_SCALE * result["zero_diff_mv"] * 1e-3 / span["zero"]

    # At the inp sample C1 draws nothing, so the vrefp source carries the string current alone.
    top_drop = held("quarter", "p", "refp") - held("quarter", "p", "top")
    bottom_drop = held("quarter", "p", "bottom") - held("quarter", "p", "refn")
    string = held("quarter", "p", "top") - held("quarter", "p", "bottom")
    current = (VREFP - held("quarter", "p", "refp")) / REFERENCE_SOURCE_OHM
    if string <= 0 or current <= 0:
        raise DividerError("no current flows down the divider string in quarter-scale mode")
    result["end_switch_pct"] = (top_drop + bottom_drop) / string * 100
    result["string_kohm"] = string / current * 1e-3
    result["switch_top_ohm"] = top_drop / current
    result["switch_bottom_ohm"] = bottom_drop / current

    # what C1 holds against the node that the selected switch passes (vcm or a tap)
    for mode in MODES:
        result[f"{mode}_settle_uv"] = max(abs(held(mode, branch) - held(mode, branch, "source"))
                                          for branch in "pn") * 1e6
    return result


def run_divider(folder, header, netlist, simulator="ngspice"):
    """Write and run the testmux deck in folder and return its figures; any failure raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (DECK_NAME, LOG_NAME):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK_NAME).write_text(deck_text(header, netlist))

    try:
        finished = subprocess.run([simulator, "-b", DECK_NAME], cwd=folder, capture_output=True, text=True)
    except OSError as error:
        raise DividerError(f"{simulator} did not start: {error}") from error
    text = finished.stdout + finished.stderr
    (folder / LOG_NAME).write_text(text)
    if finished.returncode:
        raise DividerError(f"{simulator} exited with code {finished.returncode}, see {folder / LOG_NAME}")

    result = figures(parse_samples(text))
    result["points_per_cycle"] = run_cost(text, 2)["points_per_cycle"]
    return result


def main():
    result = run_divider(Path(os.environ["SIGNOFF_DIR"]) / "divider", os.environ["SIGNOFF_HEADER"],
                         os.environ["SIGNOFF_NETLIST"])
    print_figures(result)


if __name__ == "__main__":
    run(main, "divider")
