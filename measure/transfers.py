"""Transfer equations of both integrators from one short open-loop run, for the model."""

import subprocess
from pathlib import Path

import numpy as np

from measure import ctgain
from measure.cycles import FLOOR, RAIL_MARGIN, cycle_of, held_after_transfer, phase_windows, transfer_ends
from measure.waves import crossings, read_table, sample

CYCLES = 14
FIRST_FITTED_CYCLE = 2
LEAST_TRANSFERS = 8
DAC_STEP = 0.45
C3_SAMPLE_BEFORE_END = 0.5e-9
# C3 and Cd2 against C4: what a threshold move adds to a second-integrator transfer
SECOND_THRESHOLD_RATIO = (1.5 + 1.125) / 3.0
COLUMNS = ["v(ph1)", "v(ph2)", "v(tr1)", "v(tr2)", "v(vo1)", "v(vo2)", "v(xint1.vx1)", "v(xint1.vt1)",
           "v(xint2.vx2)", "v(xint2.vt2)", "v(refp1_b)", "v(refp2_b)", "v(inp)", "v(inn)", "v(vcm)"]

DECK = """* addsepd transfers: both integrators in open loop, DAC bits from a pattern
.include {header}
.include {netlist}

.param tclk=78.125u
.param trel={{2*tclk-tclk/4}}
.param plus={{2*tclk+5*tclk}}
.param minus={{2*tclk+9*tclk}}

* supply and pins
vsup vdd 0 {{vdd}}
vclk clk_s 0 pulse(0 {{vdd}} 0 5n 5n {{tclk/2-5n}} {{tclk}})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {{trel}} 0 {{trel+5n}} {{vdd}})
rrst rst_s rst_n 100

* Cycles 1 to 5 have no input, 6 to 9 get +0.225 V on the p branch and -0.225 V on the n
* branch, 10 to 14 the reverse. Each input moves in the middle of the phase that does not
* sample it.
vinp inp_s 0 pwl(0 0.9 {{plus+tclk/4}} 0.9 {{plus+tclk/4+100n}} 1.125 {{minus+tclk/4}} 1.125 {{minus+tclk/4+100n}} 0.675)
rinp inp_s inp 10k
vinn inn_s 0 pwl(0 0.9 {{plus+3*tclk/4}} 0.9 {{plus+3*tclk/4+100n}} 0.675 {{minus+3*tclk/4}} 0.675 {{minus+3*tclk/4+100n}} 1.125)
rinn inn_s inn 10k
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 1k
vrfp rfp_s 0 1.35
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 0.45
rrfn rfn_s vrefn 1k

* The quantizer's bit comes from a pattern that keeps both integrators off their rails (the
* second within about 0.5 V of its common mode): 1100 without input, 1110 with the p branch
* high and 0101 with it low. It changes 50 ns into phase 1, where the quantizer's own decision
* lands, so both branches of the second integrator take the same bit and the DAC history
* flip-flops still load the previous one.
.func bitcycle() {{floor((time-2*tclk-50n)/tclk)}}
.func mod4() {{bitcycle() - 4*floor(bitcycle()/4)}}
by1 y1_s 0 v={{vdd*((time < plus)*(mod4() < 1.5) + (time >= plus)*(time < minus)*(mod4() < 2.5) + (time >= minus)*((mod4() > 0.5)*(mod4() < 1.5) + (mod4() > 2.5)))}}
ry1 y1_s y1 1k
cy1 y1 0 10f
by1b y1b_s 0 v={{vdd}}-v(y1_s)
ry1b y1b_s y1_b 1k
cy1b y1_b 0 10f

* island level and bias decoupling, as in the top level
xisland vcm vrefn vtop 0 islandref
xdvbn vbn 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xdvbnc vbnc 0 sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

xbias vdd 0 vbn vbnc vbp tmr_clr tmr_join timeout bias
xphase vdd 0 clk rst_n zcd1 zcd2 timeout y1 y1_b
+ ph1 ph1_b ph2 ph2_b rst tmr_rst tmr_clr tmr_join dout
+ tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1
+ tr2 tr2_b trk c3o c3o_b c3m s2 refp2_b refn2 pre2_b ramp2 hold2 phasegen
xint1 vdd 0 vcm vtop inp inn vrefp vrefn vo1 zcd1 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1 integrator1
xint2 vdd 0 vcm vtop vo1 vrefp vrefn vo2 zcd2 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst c3o c3o_b tr2 tr2_b trk c3m s2 refp2_b refn2 pre2_b ramp2 hold2 integrator2
* the quantizer loads vo2 as in the top level, its decisions go nowhere
xquant vdd 0 vo2 ph1 ph1_b ph2 ph2_b ph2_b q q_b quantizer
cq q 0 5f
cqb q_b 0 5f
cdout dout 0 10f

.save {columns}
.tran 0.5u {{{cycles}*tclk+2*tclk+2u}}

.control
set num_threads=1
run
rusage accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata transfers.txt {columns}
.endc
.end
"""


def write_deck(folder, header, netlist):
    columns = " ".join(COLUMNS)
    path = Path(folder) / "transfers.sp"
    path.write_text(DECK.format(header=header, netlist=netlist, columns=columns, cycles=CYCLES))
    return path


def run_deck(path):
    """Run a deck in its own folder; a non-zero exit raises, and a table it did not write fails its reader."""
    path = Path(path)
    log = path.with_suffix(".log")
    with log.open("w") as handle:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=handle, stderr=subprocess.STDOUT)
    if done.returncode:
        raise ValueError(f"ngspice failed on {path} with exit code {done.returncode}, see {log}")
    return log


PHASES = {"p": "v(ph1)", "n": "v(ph2)"}
INPUTS = {"p": "v(inp)", "n": "v(inn)"}


def held_outputs(table, stage, phase, vdd):
    """(cycle, held output) of each transfer of one integrator in one phase."""
    time = table["time"]
    windows = phase_windows(time, table[phase], vdd, time[0] + ctgain.INPUT_BEFORE_PHASE, time[-1])
    ends = transfer_ends(time, table[f"v(tr{stage})"], windows, vdd)
    cycles = np.array([cycle_of(rise) for rise, _ in windows])
    return cycles, held_after_transfer(time, table[f"v(vo{stage})"], windows, ends)


def clipped_outputs(table, stage, phase, vdd):
    """True for each transfer whose held output sits at the top clip or on the sink."""
    _, held = held_outputs(table, stage, phase, vdd)
    return (held > vdd - RAIL_MARGIN) | (held < FLOOR)


def fitted(stage, branches, clips, ratio):
    reference = np.mean(np.concatenate([data[3] for data in branches.values()]))
    result = {}
    for name, data in branches.items():
        gain_u, gain_v, drift, leak, residual = fit_branch(*data, reference, ratio, clips[name])
        result.update({f"g{stage}u_{name}": gain_u, f"g{stage}v_{name}": gain_v, f"drift{stage}_{name}": drift,
                       f"leak{stage}_{name}": leak, f"residual{stage}_{name}_mv": residual * 1e3,
                       f"clipped{stage}_{name}": int(clips[name].sum())})
    return result


def first_integrator(table, vdd):
    """Per-branch input gain, DAC gain, zero-input step and leak of the first integrator."""
    branches = {name: ctgain.branch_transfers(table, PHASES[name], INPUTS[name], vdd) for name in PHASES}
    clips = {name: clipped_outputs(table, 1, phase, vdd) for name, phase in PHASES.items()}
    return fitted(1, branches, clips, ctgain.RATIO)


def second_transfers(table, phase, vdd):
    """(cycle, first-integrator output, DAC level, threshold, state after) of one branch's second transfers."""
    time = table["time"]
    windows = phase_windows(time, table[phase], vdd, time[0] + ctgain.INPUT_BEFORE_PHASE, time[-1])
    first_ends = transfer_ends(time, table["v(tr1)"], windows, vdd)
    ends = transfer_ends(time, table["v(tr2)"], windows, vdd)
    state = (held_after_transfer(time, table["v(vo2)"], windows, ends, ctgain.STATE_AFTER_DONE)
             - held_after_transfer(time, table["v(xint2.vx2)"], windows, ends, ctgain.STATE_AFTER_DONE))
    # C3's top opens one gate after done1, before the ramp stops and C1 leaves the island, which
    # moves vo1 and vx1 together by tens of mV. The sample is vo1 just before tr1 falls.
    sampled = (sample(time, table["v(vo1)"], first_ends - C3_SAMPLE_BEFORE_END)
               - sample(time, table["v(vcm)"], first_ends))
    middle = first_ends + 0.5 * (ends - first_ends)
    level = np.where(sample(time, table["v(refp2_b)"], middle) < vdd / 2, DAC_STEP, -DAC_STEP)
    threshold = sample(time, table["v(xint2.vt2)"], middle)
    cycles = np.array([cycle_of(rise) for rise, _ in windows])
    return cycles, sampled, level, threshold, state


def fit_branch(cycles, sampled, level, threshold, state, reference, ratio, clipped=None):
    """Least-squares input gain, DAC gain, zero-input step and leak of one branch of an integrator.

    Each transfer moves the state by gain_u u - gain_v v + drift - leak x_before, plus ratio
    times the threshold's move from reference, which the common-mode loop makes and which we
    take out first. A transfer that ended clipped, or started from a clipped state, follows no
    equation and is left out.
    """
    keep = cycles[1:] >= FIRST_FITTED_CYCLE
    if clipped is not None:
        keep &= ~(clipped[1:] | clipped[:-1])
    before = state[:-1][keep]
    change = np.diff(state)[keep] - ratio * (threshold[1:][keep] - reference)
    if change.size < LEAST_TRANSFERS:
        raise ValueError(f"only {change.size} transfers to fit")
    design = np.column_stack([sampled[1:][keep], -level[1:][keep], np.ones_like(before), -before])
    (gain_u, gain_v, drift, leak), *_ = np.linalg.lstsq(design, change, rcond=None)
    residual = change - design @ np.array([gain_u, gain_v, drift, leak])
    return float(gain_u), float(gain_v), float(drift), float(leak), float(np.sqrt(np.mean(residual ** 2)))


def second_integrator(table, vdd):
    branches = {name: second_transfers(table, phase, vdd) for name, phase in PHASES.items()}
    clips = {name: clipped_outputs(table, 2, phase, vdd) for name, phase in PHASES.items()}
    return fitted(2, branches, clips, SECOND_THRESHOLD_RATIO)


def zcd_timing(table, stage, vdd):
    """Median ZCD delay (island crossing its threshold to the transfer's end) and output slope there."""
    time = table["time"]
    island = table[f"v(xint{stage}.vx{stage})"] - table[f"v(xint{stage}.vt{stage})"]
    output = table[f"v(vo{stage})"]
    delays, slopes = [], []
    for phase in ("v(ph1)", "v(ph2)"):
        windows = phase_windows(time, table[phase], vdd, time[0] + ctgain.INPUT_BEFORE_PHASE, time[-1])
        ends = transfer_ends(time, table[f"v(tr{stage})"], windows, vdd)
        downs = crossings(time, island, 0.0, rising=False)
        for (rise, fall), end in zip(windows, ends):
            if cycle_of(rise) < FIRST_FITTED_CYCLE or end >= fall:
                continue
            before = downs[(downs > rise) & (downs < end)]
            if not before.size:
                continue
            trip = before[-1]
            delays.append(end - trip)
            early, late = sample(time, output, [trip - 0.3e-6, trip - 0.1e-6])
            slopes.append((early - late) / 0.2e-6)
    if len(delays) < 4:
        raise ValueError(f"only {len(delays)} ramps of integrator {stage} end on their ZCD")
    return {f"zcd{stage}_delay": float(np.median(delays)), f"ramp{stage}_slope": float(np.median(slopes))}


def output_levels(table, vdd):
    """Mean held output of each integrator over both branches, its common-mode level."""
    result = {}
    for stage in (1, 2):
        held = []
        for phase in PHASES.values():
            cycles, values = held_outputs(table, stage, phase, vdd)
            held.append(values[cycles >= FIRST_FITTED_CYCLE])
        result[f"vo{stage}_cm"] = float(np.mean(np.concatenate(held)))
    return result


def measure(path, vdd):
    table = read_table(path, COLUMNS)
    result = first_integrator(table, vdd)
    result.update(output_levels(table, vdd))
    result.update(second_integrator(table, vdd))
    for stage in (1, 2):
        result.update(zcd_timing(table, stage, vdd))
    return result


FLOOR_DECK = """* addsepd conveyor floor: each ramp runs with its island held above the threshold
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
xbias vdd 0 vbn vbnc vbp tmr_rst tmr_rst timeout bias
vtmr tmr_rst 0 0

* island above the threshold, so the ramp runs to the sink's floor
vvx vx 0 1.0
vvt vt 0 0.8
vpre pre_b 0 pwl(0 0 1u 0 1.01u {{vdd}})
vramp ramp 0 pwl(0 0 1.1u 0 1.11u {{vdd}})
xc1 vdd 0 vx vt vo1 zout1 pre_b ramp vbn vbnc conveyor units=10
xc2 vdd 0 vx vt vo2 zout2 pre_b ramp vbn vbnc conveyor units=6
cl1 vo1 0 1.5p
cl2 vo2 0 1p
cz1 zout1 0 3f
cz2 zout2 0 3f

* read where a ramp started at a phase edge would meet the next edge
.tran 10n 40u
.control
set num_threads=1
run
meas tran floor1 find v(vo1) at=40u
meas tran floor2 find v(vo2) at=40u
echo "floor1 = $&floor1"
echo "floor2 = $&floor2"
.endc
.end
"""


def printed_figures(text, names):
    """name = number lines of an ngspice log; a missing or unparsed one raises."""
    found = {}
    for name in names:
        lines = [line for line in text.splitlines() if line.startswith(f"{name} = ")]
        if len(lines) != 1:
            raise ValueError(f"the log holds {len(lines)} lines for {name}")
        try:
            found[name] = float(lines[0].split("=", 1)[1])
        except ValueError as error:
            raise ValueError(f"unreadable {name} line: {lines[0]}") from error
    return found


def sink_floor(folder, header, netlist):
    """Output of each conveyor after a ramp that never trips and runs for a whole phase.

    The stall timer ends a first ramp earlier, so for the first integrator this is the lowest
    level it can reach rather than where it stops.
    """
    path = Path(folder) / "floor.sp"
    path.write_text(FLOOR_DECK.format(header=header, netlist=netlist))
    log = run_deck(path)
    figures = printed_figures(log.read_text(), ["floor1", "floor2"])
    return {"vo1_floor": figures["floor1"], "vo2_floor": figures["floor2"]}
