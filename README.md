# addsepd

addsepd is a second-order switched-capacitor delta-sigma modulator for the readout channel of a
bridge and biopotential sensor chip in SKY130. It converts a differential input of up to ±0.9 V
around a 0.9 V common mode at 12.8 kHz into one bit a cycle, aiming at 70 dB SNDR in a 100 Hz
band, under 20 uW from 1.8 V. Each integrator is one comparator-based charge conveyor that serves
the positive branch in phase 1 and the negative branch in phase 2 (single-ended processed
differential, SeP-D), with one sampling capacitor shared by both branches. The offset and flicker
noise of that shared conveyor land equally on both branches and cancel in the difference.

```
 inp, inn                vcm, vrefp, vrefn (from the bench)
    |                          |
 +---------+ vinp  +-------------+  vo1  +-------------+  vo2  +-----------+
 | testmux |------>| integrator1 |------>| integrator2 |------>| quantizer |
 +---------+ vinn  | C1, C2p/n,  |       | C3, Cd2,    |       | Cq,       |
  test_en,         | conveyor,   |       | C4p/n,      |       | StrongARM,|
  test_sel         | CMFB        |       | conveyor,   |       | SR latch  |
                   +-------------+       | CMFB        |       +-----------+
                     ^        |zcd1      +-------------+             | y1
                     |        v            ^        |zcd2            v
 clk, rst_n --> +--------------------------------------------------------+
                |  phasegen: phases, presets, self-timed sequence,      |--> dout
                |  DAC history y(n-1), y(n-3), output register           |
                +--------------------------------------------------------+
                     | stall timer reset     ^ timeout
                +---------+
                |  bias   |  vbn, vbnc to every conveyor and CMFB
                +---------+
```

## Results

`signoff` is the project's sign-off tool and judges these rows from `signoff/addsepd.toml` and
`signoff/integrator1.toml`. Only a last line of SIGNOFF PASS is signed off, and a run whose only
failures stand in `signoff/pending` ends SIGNOFF OPEN. The items in `signoff/pending` now are the
project's own (the run cost, the noise stretch goal, the second integrator's differential-to-common-mode
conversion and one fault of signoff itself), which signoff
does not judge. The figures below are from the CI run of 2026-12-25 (`.ci/run` on a fresh clone of
commit 78f6f31, which runs `make check`), in which both configurations ended SIGNOFF PASS with
both planted faults of each caught. The first integrator is simulated from its extracted layout
(capacitance only) in every bench that includes it, and every other block from its schematic with
estimated wire loads. The model rows use the real-number model with parameters from block runs at
the same corner (the first integrator extracted). The datasheet (doc/datasheet.md) holds the same
table with the margins.

| Row | Limit | tt | ss | ff | From |
| --- | --- | --- | --- | --- | --- |
| density_tt | 0.73 to 0.77 at tt | 0.750 | | | dc, extracted |
| density | 0.73 to 0.77 | 0.750 | 0.750 | 0.750 | dc, extracted |
| density_mismatch | 0.73 to 0.77, 4 samples at tt | 0.750 in every sample | | | dc, extracted |
| ct_gain_error | at most 1 % | 0.029 % | 0.341 % | 0.075 % | ctgain, extracted |
| noise | at most 40 uV rms, ss at 85 C | | 25.5 uV rms | | noise, schematic estimate |
| noise_stretch | at most 20 uV rms (stretch) | | 25.5 uV rms (missed) | | noise, schematic estimate |
| power | at most 20 uW at tt | 2.07 uW | (1.60 uW) | (3.28 uW) | dc, extracted |
| sndr_peak | at least 70 dB | 70.75 dB | 70.62 dB | 70.53 dB | model |
| sfdr | at least 80 dBc (stretch) | 83.6 dBc | 83.5 dBc | 84.1 dBc | model |
| model_agreement | within 0.016 | 0 (0.750 both) | 0 | 0 | model against dc |
| test_count_zero | 506 to 518, 8 samples at tt | 510 to 513 | | | model with the controller |
| test_count_quarter | 634 to 646, 8 samples at tt | 640 to 641 | | | model with the controller |
| cm_settle | at most 16 cycles | 6 | 8 | 9 | cmfb, extracted |
| bias_startup | at most 50 us | 14.0 us | 15.8 us | 12.2 us | startup, extracted |
| logic_bench | 0 failures | 0 | | | logic, Icarus |
| logic_reset | 0 unknown outputs | 0 | | | logic, Icarus |
| flow_violations | 0 | 0 | | | flow, OpenROAD |
| flow_setup_slack | at least 0 ns | 11,717.6 ns | | | flow |
| flow_hold_slack | at least 0 ns | 0.213 ns | | | flow |

The power at ss and ff is printed beside the row, which the specification sets at tt. The dc runs
also give the latest done after the phase edge (done1 4.04, 4.82 and 3.24 us and done2 7.55, 8.92
and 6.51 us at tt, ss and ff, up to 5.52 and 10.25 us under mismatch) and keep the held outputs
within 0.57 to 1.24 V (vo1) and 0.61 to 1.18 V (vo2) at every corner and sample. At tt the
modulator draws 1.41 uW from vcm and 0.018 uW from vrefp, and returns 0.72 uW into vrefn, most of
it the island divider's 1.8 uA. The model bench's block runs give an input-referred offset of
0.27, -0.45 and 0.21 mV at tt, ss and ff, and the ctgain runs -0.32, 0.06 and 0.35 mV; they fit
the first integrator's state leak at +0.06 and -0.08 % a cycle (p and n branch) at tt, -0.06 and
+0.04 % at ss and +0.03 and -0.01 % at ff, where ctgain holds 100.035, 99.907 and 99.960 % of its
state a cycle. The second integrator's designed loss (1 %) fits at 0.74 to 1.32 %. The ideal
loop, run by the same bench with the same method, peaks at 70.14 dB at -1.75 dBFS, and the fitted
model peaks at -1.75 dBFS at every corner. In the dc runs, the common mode of the second
integrator's held output vo2 takes -0.14, -0.87 and -0.22 % of each differential step at tt, ss
and ff and -0.11 to -0.16 % in the mismatch samples (`python3 -m measure.cmconversion` on their
run folders), and the common mode of its C4 voltage vo2 - vx2, the integrator's state, takes
+0.02, +0.07 and -0.01 % and -0.03 to +0.01 % (`--state`, on the dc folders of the CI run of
commit 59eae72). The difference at ss is a shift of vx2 and vo2 floating together after each
transfer, which the state does not carry (doc/notes/cm-conversion.md). The 0.4 % aimed at is met
by the state and missed by the held vo2 at ss, and the item stays open in `signoff/pending`.

Overload, common-mode upsets and the crossings of the ranges are run outside CI (`make overload`,
`make cmupset`, `make crossings`). On the rebuilt sequencer (commit c6b94cc), a 1.0 V differential
step recovered 9 and 10 cycles after the input returned at ss and ff, and a 0.9 V upset of either
common mode settled within 13 cycles at ss and ff, one of them through two stalled first transfers
(doc/notes/overload-recovery.md). The later steps (seven MOSFETs fewer, the input switch after
s1, the preset resistor from tr1) repeated only the first-integrator upset at ss (9 cycles, commit
558d462). These commits are steps of the rebuild that were committed together as 78f6f31
(doc/notes/sequencer-rebuild.md). `make crossings` was last run as a whole on commit b9013c9, before the rebuild
(doc/notes/crossings.md); since the rebuild its cmfb bench at ss_passives_low has been run alone
(preset margin 31.5 %, cm_settle 10 cycles, doc/notes/preset-delay-current.md). The model runs
the same step at every corner (0 cycles by the rule of doc/notes/sndr-method.md).

## How it works

Each cycle runs the loop

    x1(n) = x1(n-1) + 0.25 u - 0.25 v(y(n-3))
    x2(n) = x2(n-1) + 0.5 x1(n) - 0.375 v(y(n-1))
    y(n)  = sign(x2p - x2n)

for each branch, with u the branch input and v the DAC level (±0.45 V), both from vcm. The first
integrator's feedback is delayed by one more cycle than in a plain second-order loop because the
quantizer only decides once both branches of the second integrator are done. It holds each
branch's vo2 on its own capacitor as that branch's phase ends and decides on the fall of phase 2.

A transfer presets its conveyor output to vdd for a fixed time (about 420 ns at tt, from an RC
delay), which lifts the island above the threshold, and then sinks a constant current (1.0 uA in
the first integrator, 0.6 uA in the second) until the ZCD sees the island cross its threshold.
The first transfer of each phase starts at the phase edge. C3 samples vo1 120 ns after the first
trip, and the second transfer starts at once after the sample, so the sequence is self-timed
from the two ZCDs. Every break-before-make step comes from the order of the gates, not from a
delay. A ZCD that already reads below the threshold after the preset ends the transfer at once,
a clean clip at vdd. A timer from the bias current ends a transfer that stalls, a first one after
about 15 us at ss and a second one about 8 us after its ramp began (doc/notes/second-stall.md).

Every capacitor joins an island only for its own transfer, and both plates of the integrating
capacitors are switched, so the idle branch's charge floats untouched. Between transfers C3 and
Cd2 are parked, C3's top on vtop and both bottom plates on vcm, and C3's bottom goes back to vo1
only in the gap before the next preset drives vo1. A C3 that returned to the floating vo1 at
done2 used to take about 1 % of the first integrator's state a cycle
(doc/notes/vtop-c3-coupling.md). The second integrator loses 1 % of its state a transfer by
design, through a 30 fF capacitor across C4 for the transfer, which gives the SNDR row its
margin at no cost in DC gain (doc/notes/sequencer-rebuild.md). The top plates of the sampling
capacitors sample vtop (0.82 V, from the islandref divider between vcm and vrefn), which sets
where the islands rest. The NMOS island switches stop passing the preset lift near 1.05 V at ss,
so the islands must rest well below that. C3's bottom plate rides vo1 through the first preset
and ramp while its top plate sits on vtop, so the divider is kept at 38 kOhm and its offset
settles within each ramp. It draws about 1.8 uA from vcm into vrefn. The common mode of each
integrator is held by its own loop: a sense capacitor rides on vo during the transfer, dumps
into a small OTA integrator, and a hold passes the result to the ZCD threshold once per cycle.
The threshold step moves vo at once, which damps that loop.

The common-mode rejection at low frequency is set by the half-cycle between the two branches'
sampling instants, about 38 dB at 50 Hz (the model gives 39.1 dB at tt).

## Real-number model

`model/addsepd_model.sv` runs the loop once a phase on per-branch states. A transfer of either
integrator moves its branch's state by

    x <- (1 - leak) x + gu u - gv v + z

and holds it inside the conveyor's range, from the ramp sink's floor up to vdd less a ZCD's
overshoot (its delay times the ramp's slope). u is the sampled input for the first integrator
(plus a seeded noise sample) and the first integrator's new state for the second, v the branch's
DAC level, and z the branch's share of the zero-input transfer. Each integrator's common-mode
loop takes 0.6 of its pair's common mode out once a cycle. The quantizer compares the two held
second-integrator states with its offset and hysteresis at the end of phase 2, and the DAC
history and dout follow the phase generator's flip-flops (y(n-1) to the second integrator, y(n-3)
to the first, dout carries y(n-2)). The p branch samples inp at the rising edge and the n branch
inn at the falling edge, so the half-cycle skew of the two branches is in the model too. It runs
in Verilator for the SNDR sweep and in Icarus with the test controller, and both give the same
bits.

The parameters come from short block runs at the corner and sample of the bench that uses them
(`measure/modelparams.py`), never from another bench's results.

| Parameter | Meaning | Block run |
| --- | --- | --- |
| g1u, g1v, leak1, z1 (each branch) | first integrator's input and DAC gains, state leak, zero-input step | both integrators in open loop from a bit pattern, 14 cycles (`measure/transfers.py`) |
| g2u, g2v, leak2, z2 | the same for the second integrator | same run |
| zcd1_delay, ramp1_slope, zcd2_delay, ramp2_slope | loop delay from the island's crossing to the ramp's stop, and the output slope there | same run |
| vo1_cm, vo2_cm | common-mode level of the held outputs | same run |
| vo1_floor, vo2_floor | output after a ramp that never trips, at the end of a phase | each conveyor alone, 40 us |
| quantizer_offset, quantizer_hysteresis | threshold of two sweeps from either side, 3 mV steps | quantizer bench with two sweeps |
| noise_rms | input-referred noise a branch and a transfer, white, that gives the noise estimate in band | the noise bench's estimate at the corner's temperature, without mismatch |

Only the difference of the two branches' zero-input steps enters z, because the common-mode
loops hold the common part. The block run's fits leave out transfers whose held output sits on a
rail. The model bench (`benches/model.py`) makes these runs, then the SNDR sweep of the ideal
loop and of the fitted model (measure/sweep.py and measure/spectrum.py, method in
doc/notes/sndr-method.md), the 1.0 V overload step and the common-mode rejection. At each corner
the dc bench's post script makes the same block runs and runs the model over the dc run's 160
cycles for `density_error`. The model_agreement row is not judged under mismatch, so a mismatch
sample prints the transistors' figures only and makes no block runs. The testcount bench adds the
divider run of the testmux (measure/divider.py) and runs one whole production test of each kind
with the controller in Icarus (`model/tb_testcount.sv`). The block run stays at 14 cycles because
a shorter one moves the fitted parameters by more than they differ between corners
(doc/notes/block-run-cycles.md).

## Waveforms

One cycle of the dc run at tt: each transfer presets its output to vdd, ramps down and trips, and
the second integrator starts once the first is done.

![Transfers of cycle 100](doc/img/transfer.png)

The held outputs of both branches over the whole dc run at tt:

![Integrator states](doc/img/states.png)

The output common modes in the cmfb run at tt, after both loops are kicked in cycle 12:

![Common-mode settling](doc/img/cm_settle.png)

The three plots are generated files, drawn by `doc/plots.py` from the dc and cmfb runs at tt of
the CI run of 2026-12-24 (`build/venv/bin/python doc/plots.py DC_RUN_FOLDER CMFB_RUN_FOLDER`).
The datasheet's model plots come from `doc/model_plots.py` on the same run's model folders.

## Blocks

| Block | File | Function | MOSFETs |
| --- | --- | --- | --- |
| First integrator | spice/integrator1.spice | C1 (2 x 0.75 pF), C2p and C2n (8 x 0.75 pF each), switches, conveyor, CMFB | 47 |
| Second integrator | spice/integrator2.spice, spice/sampler2.spice | C3 (4 x 0.375 pF) and Cd2 (3 x 0.375 pF) with their switches (sampler2), C4p and C4n (8 x 0.375 pF each), loss capacitor, switches, conveyor, CMFB | 52 |
| Charge conveyor | spice/conveyor.spice | ZCD, cascode ramp sink, preset switch | 21 (in each integrator) |
| ZCD | spice/zcd.spice | two-stage comparator, cascoded NMOS input pair | 9 (in each conveyor) |
| CMFB | spice/cmfb.spice | sense capacitor, OTA integrator, hold | 10 (in each integrator) |
| Quantizer | spice/quantizer.spice | a hold capacitor a branch, StrongARM latch, SR latch | 38 |
| Bias | spice/bias.spice | constant-gm reference with res_high_po, start-up, cascode bias, stall timer | 37 |
| Phase generator | spice/phasegen.spice | sky130_fd_sc_hd cells and RC delays: phases, sequencers, DAC history, output register | 273 |
| Test input | spice/testmux.spice | normal path, zero and quarter-scale divider (held in normal mode) | 26 |
| Island level | spice/islandref.spice | res_high_po divider for vtop, 2 pF decoupling | 0 |
| Top | spice/addsepd.spice | the modulator | 473 |

The MOSFET counts include the standard cells' transistors and come from `measure/devices.py` on
spice/addsepd.spice with the standard cells of a model run. The drawn first integrator splits its
ZCD input pair and cascodes into halves, so its extracted netlist has 51, and the dc run of the
CI run of commit 78f6f31 counted 475 (its post log), against 473 in the schematic. That is
under the budget of 480; the unit current sources of the next step add at least 13, which would
take it over. Sizes are derived by `sizing/gmid.py` (gm/ID tables from ngspice sweeps),
`sizing/conveyor.py` (ZCD and ramp sink) and `sizing/switches.py` (every switch, from
on-resistance at ss and off-leakage at ff). `make sizing` reruns them.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | 1.8 V (1.71 to 1.89 V) |
| clk | input | 12.8 kHz sampling clock, 50 % duty, high is phase 1 |
| rst_n | input | low clears the integrators and the DAC history |
| inp, inn | analog input | differential input, ±0.9 V full scale around vcm |
| vcm | analog input | 0.9 V |
| vrefp, vrefn | analog input | 1.35 V and 0.45 V |
| dout | output | one bit a cycle, changes on the rising edge of clk |
| test_en, test_sel | input | production test mode, zero input (0) or quarter scale (1), tie low in normal operation |
| test_sdo, test_done | output | production test count, MSB first, and its valid flag (from the test controller) |

## Production test controller

The test controller (`rtl/test_ctrl.sv`) lets a tester check offset and gain without an
analyser. It runs on the modulator clock and owns the modulator's reset. When test_en rises, or
test_sel changes while test_en is high, it resets the modulator for two cycles, lets it settle
for 32 cycles, counts the ones of dout over exactly 1024 cycles and shifts the 11-bit count out
on test_sdo. The test input itself is selected by testmux straight from the pins, so the
controller only has to restart when they change. With test_en low the controller is idle and
mod_rst_n follows rst_n.

| Port | Direction | Description | Edge |
| --- | --- | --- | --- |
| clk | input | modulator clock, 12.8 kHz, high is phase 1 | both |
| rst_n | input | chip reset, clears the controller and the modulator at once | asynchronous, released in phase 2 |
| test_en | input | high runs the test, a rise restarts it | sampled on the rising edge through two flip-flops |
| test_sel | input | zero input (0) or quarter scale (1), a change with test_en high restarts the test | sampled on the rising edge through two flip-flops |
| dout | input | modulator output | sampled on the falling edge, half a cycle after it changes |
| mod_rst_n | output | to the modulator's rst_n, low while rst_n is low and for two cycles at each restart | changes on the falling edge |
| test_sdo | output | the count, MSB first, low outside the frame | changes on the rising edge |
| test_done | output | high during exactly the 11 bits of the frame | changes on the rising edge |

mod_rst_n moves on the falling edge so that the modulator leaves reset in phase 2, clear of the
phase 1 edge that clocks its own flip-flops, much as the transistor benches release rst_n.

### Test sequence

Cycle n starts at rising edge n, and edge 0 is the first rising edge that samples the new level
of test_en or test_sel. After a chip reset with test_en high, edge 0 is the first rising edge
after rst_n is released, so a tester can also hold test_en high through reset.

| Cycles | What happens |
| --- | --- |
| 0 and 1 | the new level passes the synchroniser, and the previous test (if any) carries on |
| 2 | the controller restarts, and mod_rst_n falls at the falling edge of cycle 2 |
| 3 and 4 | the modulator is held in reset over rising edges 3 and 4, and mod_rst_n rises at the falling edge of cycle 4 |
| 5 to 36 | modulator cycles 1 to 32, which settle and are not counted |
| 37 to 1060 | modulator cycles 33 to 1056, whose dout is sampled at each falling edge and counted |
| 1062 to 1072 | test_done is high and test_sdo carries bit 10 in cycle 1062 down to bit 0 in cycle 1072 |
| from 1073 | test_done and test_sdo stay low until the next restart |

A whole test takes 1073 cycles (83.8 ms). A restart in mid-count or mid-frame drops the old
count, and its frame is never finished. Taking test_en low stops the test in cycle 2 in the same
way, and the modulator then runs on in normal mode without a reset.

### Reading the frame

The tester takes test_sdo at each falling edge of clk while test_done is high, MSB first, and
must see exactly 11 bits. For example, a count of 640 reads 01010000000 and 513 reads
01000000001. The specification expects 512 ± 6 with test_sel low and 640 ± 6 with it high.

### Verification

`benches/logic.py` is the `logic` bench. It compiles with Icarus (`iverilog -g2012`) and runs
two testbenches around the real-number model, testmux_model and the controller. The
self-checking bench (`benches/logic/tb_test_ctrl.sv`) keeps its own timeline of every pin change
and checks mod_rst_n, test_done and test_sdo in the middle of every phase. It counts the ones of
dout itself over the window above and compares the frame with that count bit by bit. It covers
zero input, quarter scale, a restart by test_en in mid-count, a test_sel change in mid-count and
in mid-frame, a chip reset in mid-count and test_sel changes with test_en low. The reset bench
(`benches/logic/tb_test_ctrl_reset.sv`) starts with a reset that comes and goes while the clock
is stopped, then runs a whole test, a restart and a second reset, and counts every unknown output
at four points a cycle. It runs on the RTL and on a generic Yosys netlist of the controller,
because RTL simulation takes an unknown condition as false and can hide a register without a
reset.

`flow/run.py` is the `flow` bench. It copies `flow/config.mk`, `flow/constraint.sdc` and the RTL
into the run folder and runs the stock OpenROAD flow there on one core, with CORNERS = slow fast
(ss_100C_1v60 and ff_n40C_1v95, which bracket the specification's supply and temperature range)
and a 5 % derate, early and late, in the SDC. Slack is then timed at each corner with only that
corner's Liberty loaded, on the flow's extracted parasitics. The violation count is the detailed
router's last DRC report plus the antenna check after routing. Run outside signoff,
`python3 benches/logic.py` works in build/logic and `python3 flow/run.py` in build/flow.

| Figure | Value | Run |
| --- | --- | --- |
| logic.failures | 0 of 55,545 checks | `signoff run signoff/addsepd.toml --only spec --items=logic_*` |
| logic.reset_unknowns | 0 (10,327 checks on the RTL and 10,327 on the gate netlist) | same run |
| Model counts in the bench (ideal model parameters) | 513 at zero input, 640 at quarter scale | same run |
| flow.drc_violations | 0 (router and antenna) | `signoff run signoff/addsepd.toml --only spec --items=flow_*` |
| flow.setup_slack_ns | 11,717.6 ns (slow), 11,718.3 ns at fast | same run |
| flow.hold_slack_ns | 0.213 ns (fast), 0.692 ns at slow | same run |
| Cells | 171 (35 flip-flops), 1,923 um2 in an 80 um x 80 um die | same run |
| Wall time | logic 2 s, flow 106 s | the two runs above |

The worst setup path runs from rst_n through one gate to mod_rst_n, between the SDC's input
budget (a quarter period after the falling edge) and its output budget (10 % of the period), so
the large figure only reflects the slow clock. The bench also holds the ideal model's counts
within the specification's ± 6, which shows that test_sel reaches the test input. The planted
fault `tests/faults/count_window_1023.patch` closes the count one cycle early. It was caught by
logic_bench with 69 failed checks in signoff's faults check, first on a copy of
signoff/addsepd.toml without the transistor benches (116 s) and then in the CI run of 2026-12-24.
The configuration's other planted fault, `tests/faults/cd2_unit_left_out.patch`, leaves one unit
of Cd2 out of the second integrator, so a2 falls to 0.25. The model's block run picks that up
(DAC gain 0.250) and the model's SNDR falls to 56.3 dB at tt (sndr_peak, caught in the same CI
run; 56.3 dB is from `signoff sim` on a patched copy).

## Getting started

The tools come with the machine: ngspice, the SKY130 PDK under `$PDK_ROOT` and `signoff`, the
project's sign-off command. `signoff` is required; a run is only signed off when its last line
reads SIGNOFF PASS.

    make dc       # the whole modulator at typical: prints density, power and the cost figures
    make layout   # draws the first integrator into build/layout/integrator1.gds
    make check    # unit tests, the layout, then signoff run on each configuration, then the pending list

Both set up a Python environment in `build/venv` first. `make check` is what CI runs
(`.ci/run`). Two longer runs at ss stay outside CI: `make overload` (the 1.0 V step in and out,
about 80 minutes) and `make -j2 cmupset` (a 0.9 V common-mode upset of each integrator, about
20 minutes each). Their results are in doc/notes/overload-recovery.md.

## Layout of the first integrator

The first integrator is drawn by `layout/integrator1.py`, a gdstk script that places every shape
by hand from the tables at its top (device sizes, the row order, the capacitor array and the
metal-2 tracks), so a change of a width or of the array is a one-line edit. `make layout` writes
`build/layout/integrator1.gds` (top cell integrator1), and `signoff/integrator1.toml` judges it with
KLayout's and Magic's full DRC, netgen LVS and a capacitance-only extraction. Every bench that
includes integrator1 then simulates the extracted netlist, because `signoff/addsepd.toml` gives the
cell its layout.

![Layout of integrator1](doc/img/integrator1_layout.png)

The 0.75 pF units of C1, C2p and C2n sit in an array of 11 columns and 4 rows (top of the picture).
Each inner column holds two units of one capacitor, in the order C2n C2p C2n C2p C1 C2p C2n C2p C2n,
so C1 is at the centre and both C2 halves share its centroid. A ring of dummy units with both
plates on vss surrounds them. Each column takes its bottom plate (metal 3) down the channel on its
left and its top plate (capm, via3 to metal 4) down the channel on its right, to metal-2 buses
above the transistors. The top plates are the island side (c1t, c2pt, c2nt), as in the schematic.
The CMFB's three capacitors stand to the right of the array.

The 47 transistors and the taps stand in one row under the array, gates down to the clock and
bias tracks and diffusions up to the signal tracks, with metal-3 risers for nets that need both
(vx1, vt1 and the mirror gates). A piece of vss runs under the vbn track in the gate channel, so
the switch controls below it (s1, tr1 and rst) can't kick the bias line at the phase edges
(doc/notes/vbn-kick.md). The ZCD's input pair and its cascodes are split into halves placed
ABBA, so they are common-centroid, and the ten ramp-sink slices alternate cascode and source. Every
nwell holds an ntap to vdd and ptaps to vss sit between the groups, so the block ties its own wells
and substrate. Every port is labelled on its metal-2 track with the schematic's name.

| Figure | Value | Run |
| --- | --- | --- |
| Size | 297.7 um x 110.7 um (32,956 um2) | `signoff run signoff/integrator1.toml --only drc,lvs,pex` |
| DRC, KLayout sky130A_mr.drc and Magic drc(full) | no violation | same run |
| LVS, netgen | unique match (shorted dummy units dropped) | same run |
| Wiring capacitance | 1,265 fF | same run |

Magic counts metal 4 over metal 3 across every MIM unit as wiring (84 aF/um2), which adds
67.4 fF to C1, 269 fF to C2p and 267 fF to C2n, about 4.5 % of each. It is the same for every
unit, so the ratio C1/C2 holds within 0.05 %. The picture is a generated file, drawn by
`doc/layout_image.py` from the GDS (`make layout-image`).

## Simulation cost

| Figure | tt | ss | Budget |
| --- | --- | --- | --- |
| MOSFETs in the modulator, standard cells included (dc netlist) | 475 | 475 | under 480 |
| Accepted timepoints a cycle, dc run | 3,307 | 3,339 | 1,600 |
| Milliseconds a timepoint (elapsed), dc run | 6.84 | 6.54 | |
| Wall time of CI (`.ci/run`, eight cores, empty HOME, fresh clone) | 90.9 min | | 60 min |
| CPU time of CI (user and system, `/usr/bin/time`) | 472 min | | |

These are from the CI run of commit 78f6f31 (2026-12-25), whose dc runs took 6.5 to 6.8 ms a
timepoint. The same netlists took 4.9 to 5.6 ms a timepoint, 77.6 minutes and 506 CPU minutes in
the CI run of commit 0e2b113 a day earlier (a step of the rebuild, doc/notes/sequencer-rebuild.md),
with the same accepted timepoints to the point. ngspice's transient time is elapsed time (a run
sharing one core with a busy loop printed 214 s against 107 s of CPU), and on the machine of the
later run /proc/stat, read after it, counted a fifth of all its time since boot, three minutes
before the run, as stolen by the host, so the same work took longer though it used less CPU. The
CI run of commit 59eae72, whose dc bench saves two more nodes, took 60.4 minutes and 381 CPU
minutes, its dc runs 3.8 to 4.1 ms a timepoint, with the same timepoints in every bench and the
same values.csv. Per bench, over every ngspice run of both configurations
(`python3 -m measure.costtable build/signoff/addsepd build/signoff/integrator1`, a generated
table; the dc row includes the block runs of its post script, the model row those of the planted
Cd2 fault, and "untimed" logs print their timepoints but not their transient time):

| Bench | ngspice runs | Accepted timepoints | Transient time (elapsed) | ms a timepoint |
| --- | --- | --- | --- | --- |
| dc | 19 | 4,069,206 | 426.9 min (9 untimed) | n/a |
| testcount | 40 | 964,812 | 69.6 min (24 untimed) | n/a |
| model | 24 | 672,167 | 18.1 min (18 untimed) | n/a |
| ctgain | 5 | 580,879 | 59.8 min | 6.18 |
| cmfb | 3 | 340,195 | 30.8 min | 5.43 |
| startup | 3 | 23,919 | 3.4 min | 8.60 |
| noise | 1 | 1 | 0.0 min (1 untimed) | n/a |
| all | 95 | 6,651,179 | 608.7 min | |

The runs other than the seven dc transients add up to about 2.9 million timepoints, against
about 1.1 million for two dc runs, so that target is missed too. The block run of the model
(14 cycles) and ctgain (21 cycles) were not cut, because every shorter pattern moved the fits
(doc/notes/block-run-cycles.md, doc/notes/ctgain-cycles.md). The whole-modulator count a cycle
is about where it was before the sequencer rebuild, for the reasons in doc/notes/run-cost.md, and
the item stays in `signoff/pending`. `make accuracy` compares the ends of every transfer of a
12-cycle run at the project's tolerances with a tight reference (reltol 1e-5, 5 ns maximum step).
It runs outside CI. On commit 0e2b113 (the netlists of 78f6f31) at ss it agreed within 0.26 mV
(first integrator) and 2.99 mV (second) against limits of 4 and 9 mV, at 3,169 timepoints a cycle (build/accuracy).

Every bench runs with method=gear, reltol=1e-4 and trtol=1, with the KLU solver and device
bypass. Looser settings let latches of the standard cells flip inside a time step and misplace
ZCD trips (doc/notes/simulator-tolerance.md). The ctgain bench runs at reltol 1e-5 with bypass
off because a transfer's end scatters by 0.7 mV at 1e-4. The SystemVerilog model builds with
Verilator into each model run's own folder, and an SNDR sweep of 108 runs of 2^18 cycles takes
under a minute on one core.

## Noise

The noise bench gives an estimate of circuit noise alone, without quantization noise: the first
ZCD's threshold noise from .noise (with the flicker part of two decisions half a period apart
cancelled by the differential) plus kT/C of the sampling capacitors at the corner's temperature,
referred to the input over 0.5 to 100 Hz. ngspice has no periodic noise analysis, so this is not
a simulation of the clocked circuit.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| spice | one block a file |
| benches | the signoff benches; benches/blocks holds block benches used while sizing and benches/logic the controller's testbenches |
| measure | Python that turns bench output into figures, with tests in tests/ |
| sizing | gm/ID tables and sizing scripts |
| layout | the gdstk script of the first integrator |
| rtl | the production test controller |
| flow | the OpenROAD flow script of the test controller |
| signoff | configuration, the locked limits and the pending list |
| doc | design review table, design notes, datasheet |
