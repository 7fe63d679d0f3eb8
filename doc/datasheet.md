# addsepd datasheet

addsepd is a second-order switched-capacitor delta-sigma modulator in SKY130 for bridge and
biopotential readout. It samples a differential input at 12.8 kHz and gives one bit a cycle, for
a 100 Hz signal band (OSR 64). Both integrators process the two branches of the differential
signal with one single-ended comparator-based charge conveyor each, in alternate clock phases
(SeP-D), so the conveyor's offset and low-frequency noise are common to both branches. A
production test controller counts the ones over 1024 cycles with the input shorted or at quarter
scale and shifts the count out, so a tester checks offset and gain without an analyser.

## Operating conditions

| Quantity | Value |
| --- | --- |
| Supply vdd | 1.8 V (1.71 to 1.89 V) |
| Temperature | -20 to 85 C |
| Clock | 12.8 kHz, 50 % duty, high is phase 1 |
| vcm, vrefp, vrefn | 0.9 V, 1.35 V, 0.45 V, from the system; vcm sources and vrefn sinks about 1.8 uA |
| Input | ±0.9 V differential full scale around vcm |
| Loop coefficients | a1 = b1 = 0.25, a2 = 0.375, b2 = 0.5 |
| Capacitors (cap_mim_m3_1) | C1 1.5 pF, C2p and C2n 6 pF, C3 1.5 pF, Cd2 1.125 pF, C4p and C4n 3 pF |

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | |
| clk | input | sampling clock |
| rst_n | input | low clears the integrators, their common-mode loops and the DAC history; hold it for two cycles |
| inp, inn | analog input | differential input; each is sampled on 1.5 pF through a switch of up to 50 kOhm |
| vcm, vrefp, vrefn | analog input | each switches a 1.5 pF capacitor twice a cycle; the island divider hangs between vcm and vrefn |
| dout | output | one bit a cycle, valid from a few ns after the rising clock edge; it is the decision of the cycle before |
| test_en, test_sel | input | production test, zero input (0) or quarter scale (1); tie low in normal operation |
| test_sdo, test_done | output | production test count, 11 bits MSB first, read on the falling edge while test_done is high |

In test mode the controller's mod_rst_n drives the modulator's rst_n; the README gives the
controller's ports and its sequence.

## Performance

Every row of the specification, with its limit and the figure at each corner it names. The
margin is that of the worst corner or sample. "Extracted" means the first integrator's layout
with capacitance extracted and every other block as schematic with estimated wire loads;
"schematic" means no block was drawn; "model" means the real-number model with parameters from
block runs at that corner (the first integrator extracted). Every figure is from the CI run
named below the table.

| Row | Limit | tt | ss | ff | Margin | From |
| --- | --- | --- | --- | --- | --- | --- |
| density_tt | 0.73 to 0.77 at tt | 0.742 | | | 0.012 | dc, extracted |
| density | 0.73 to 0.77 | 0.742 | 0.742 | 0.742 | 0.012 | dc, extracted |
| density_mismatch | 0.73 to 0.77, 4 samples at tt | 0.742 in every sample | | | 0.012 | dc, extracted |
| ct_gain_error | at most 1 % | 0.150 % | 0.203 % | 0.112 % | 0.80 % | ctgain, extracted |
| noise | at most 40 uV rms, ss at 85 C | | 25.5 uV rms | | 14.5 uV | noise, schematic estimate |
| noise_stretch | at most 20 uV rms (stretch) | | 25.5 uV rms (missed) | | -5.5 uV (stretch) | noise, schematic estimate |
| power | at most 20 uW at tt | 2.23 uW | (1.74 uW) | (3.42 uW) | 17.8 uW | dc, extracted |
| sndr_peak | at least 70 dB | 70.72 dB | 70.73 dB | 70.30 dB | 0.30 dB (ff) | model |
| sfdr | at least 80 dBc (stretch) | 83.2 dBc | 83.6 dBc | 83.6 dBc | 3.2 dB (tt) | model |
| model_agreement | density within 0.016 of the transistors' | 0 (0.742 both), 0 in every mismatch sample | 0 | 0 | 0.016 | model against dc, extracted |
| test_count_zero | 506 to 518, 8 samples at tt | 513 to 515 | | | 3 counts (sample 3 and 8) | model with the controller, untrimmed |
| test_count_quarter | 634 to 646, 8 samples at tt | 638 to 639 | | | 4 counts (samples 4 and 7) | model with the controller, untrimmed |
| cm_settle | at most 16 cycles | 9 | 8 | 9 | 7 cycles | cmfb, extracted |
| bias_startup | at most 50 us | 14.0 us | 15.8 us | 12.2 us | 34.2 us (ss) | startup, extracted |
| logic_bench | 0 failures | 0 | | | | logic, Icarus, RTL |
| logic_reset | 0 unknown outputs | 0 | | | | logic, Icarus, RTL and gate netlist |
| flow_violations | 0 | 0 | | | | flow, OpenROAD sky130hd |
| flow_setup_slack | at least 0 ns | 11,717.6 ns | | | | flow, slow and fast with 5 % derate |
| flow_hold_slack | at least 0 ns | 0.213 ns | | | | flow, slow and fast with 5 % derate |

All figures are from the CI run of 2026-12-24 (`.ci/run` on a fresh clone of commit 1fe4f3e, which
runs `make check`), in which signoff/addsepd.toml and signoff/integrator1.toml both ended SIGNOFF
PASS, with both planted faults of each caught. A second CI run on commit 32f4080
(bench scripts tidied, no circuit change) gave the same figures. The power at ss and ff is printed beside the row,
which the specification sets at tt. The sfdr and noise_stretch rows are stretch goals and gate
nothing.

## Other figures

| Quantity | Condition | Value | From |
| --- | --- | --- | --- |
| Ideal loop peak SNDR | same method, no circuit | 70.14 dB at -1.75 dBFS | model bench |
| Peak SNDR amplitude | fitted model | -1.5 dBFS at every corner (the ideal loop peaks at -1.75 dBFS) | model bench |
| Common-mode rejection | 50 Hz, fitted model | 39.1, 39.0 and 38.7 dB at tt, ss and ff | model bench |
| Overload recovery | 1.0 V differential for 16 cycles, back to 0.45 V | 0 cycles on the model; 8 cycles on the transistors at ss | model bench; `make overload` (doc/notes/overload-recovery.md) |
| Input-referred offset | block run of both integrators, tt, 8 samples | 3.35 to 6.21 mV | testcount |
| First-integrator state leak | block run, each branch | 0.9 to 1.5 % a cycle over the corners, against about -0.1 % in ctgain (doc/notes/vtop-c3-coupling.md) | model bench |
| Latest done1, done2 after the phase edge | tt, ss, ff | done1 3.87, 4.96 and 3.13 us and done2 7.31, 9.69 and 6.39 us at tt, ss and ff, up to 5.17 and 9.71 us under mismatch | dc |
| Held outputs | every corner and sample | 0.46 to 1.35 V (vo1) and 0.54 to 1.24 V (vo2) | dc |
| Reference power | tt | 1.41 uW from vcm and 0.018 uW from vrefp, and returns 0.72 uW into vrefn, most of it the island divider's 1.8 uA | dc |
| Area of the first integrator | drawn | 297.7 um x 110.7 um | layout |
| MOSFETs | standard cells included | 451 (schematic), 455 in the dc netlist (split devices of the drawn integrator) | dc |

## Plots

Output spectrum of the fitted model at its peak SNDR, tt (mean of the 12 seeds' spectra):

![Spectrum](img/spectrum.png)

SNDR against input amplitude, fitted model at each corner and the ideal loop:

![SNDR against amplitude](img/sndr_amplitude.png)

One cycle of the dc run on transistors at tt, with the preset, ramp and trip of each integrator in
both phases:

![Transfers](img/transfer.png)

Common-mode rejection of the fitted model at tt against the half-cycle sampling skew alone. Below
10 Hz the model levels off near 51 dB, where the branches' slightly different input gains in the
block run turn common mode into differential:

![Common-mode rejection](img/cm_rejection.png)

The first integrator as drawn:

![Layout of integrator1](img/integrator1_layout.png)

The model plots are drawn by `doc/model_plots.py` from the model bench's run folders (tt first),
the transfer by `doc/plots.py` from a dc run and a cmfb run, and the layout by
`doc/layout_image.py` from the GDS. All are generated files. The plots shown were drawn from the
CI run of 2026-12-24 (its model run folders at tt, ss and ff, and its dc and cmfb folders at tt).

## Notes for use

The two branches are sampled half a cycle apart, so a common-mode input at frequency f appears as
a differential one attenuated by 2 sin(pi f T/2), about 38 dB at 50 Hz. A bridge or electrode
front end should keep its common mode steady at mains frequency.

The island level divider draws about 1.8 uA from vcm into vrefn. With the bench's 1 kOhm
sources that lowers vcm and raises vrefn by about 1.8 mV each, which is common mode to both
branches.

A transfer whose ZCD already reads below its threshold after the preset (about 320 ns at tt)
ends at once with its output at vdd. A stalled first transfer is ended by a timer after 14 to
24 us (bias bench at the crossings, doc/notes/crossings.md). At ss the modulator leaves a 1.0 V
differential step within 8 cycles of the input's return, and a 0.9 V upset of either common mode
within 12 cycles, with no reset (doc/notes/overload-recovery.md). Only ss was run for these.
