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
| density_tt | 0.73 to 0.77 at tt | 0.750 | | | 0.020 | dc, extracted |
| density | 0.73 to 0.77 | 0.750 | 0.750 | 0.750 | 0.020 | dc, extracted |
| density_mismatch | 0.73 to 0.77, 4 samples at tt | 0.750 in every sample | | | 0.020 | dc, extracted |
| ct_gain_error | at most 1 % | 0.029 % | 0.341 % | 0.075 % | 0.66 % (ss) | ctgain, extracted |
| noise | at most 40 uV rms, ss at 85 C | | 25.5 uV rms | | 14.5 uV | noise, schematic estimate |
| noise_stretch | at most 20 uV rms (stretch) | | 25.5 uV rms (missed) | | -5.5 uV (stretch) | noise, schematic estimate |
| power | at most 20 uW at tt | 2.07 uW | (1.60 uW) | (3.28 uW) | 17.9 uW | dc, extracted |
| sndr_peak | at least 70 dB | 70.75 dB | 70.62 dB | 70.53 dB | 0.53 dB (ff) | model |
| sfdr | at least 80 dBc (stretch) | 83.6 dBc | 83.5 dBc | 84.1 dBc | 3.5 dB (ss) | model |
| model_agreement | density within 0.016 of the transistors' | 0 (0.750 both) | 0 | 0 | 0.016 | model against dc, extracted |
| test_count_zero | 506 to 518, 8 samples at tt | 510 to 513 | | | 4 counts (sample 8) | model with the controller, untrimmed |
| test_count_quarter | 634 to 646, 8 samples at tt | 640 to 641 | | | 5 counts (samples 1, 2, 4, 5 and 7) | model with the controller, untrimmed |
| cm_settle | at most 16 cycles | 6 | 8 | 9 | 7 cycles (ff) | cmfb, extracted |
| bias_startup | at most 50 us | 14.0 us | 15.8 us | 12.2 us | 34.2 us (ss) | startup, extracted |
| logic_bench | 0 failures | 0 | | | | logic, Icarus, RTL |
| logic_reset | 0 unknown outputs | 0 | | | | logic, Icarus, RTL and gate netlist |
| flow_violations | 0 | 0 | | | | flow, OpenROAD sky130hd |
| flow_setup_slack | at least 0 ns | 11,717.6 ns | | | | flow, slow and fast with 5 % derate |
| flow_hold_slack | at least 0 ns | 0.213 ns | | | | flow, slow and fast with 5 % derate |

All figures are from the CI run of 2026-12-25 (`.ci/run` on a fresh clone of commit 78f6f31, which
runs `make check`, 90.9 minutes on eight cores), in which signoff/addsepd.toml and
signoff/integrator1.toml both ended SIGNOFF PASS, with both planted faults of each caught. The
power at ss and ff is printed beside the row, which the specification sets at tt. The sfdr and
noise_stretch rows are stretch goals and gate nothing; the model's SFDR is read at its peak-SNDR
amplitude, -1.75 dBFS at every corner. The model_agreement row compares the model with the
transistors at tt, ss and ff; under mismatch the dc bench prints the density alone (0.750 in
every sample) and makes no comparison there.

The rows that moved with the sequencer rebuild (doc/notes/sequencer-rebuild.md): the density went
from 0.742 to 0.750 and the test counts toward their centres, because the first integrator no
longer loses about 1.1 % of its state a cycle; sndr_peak rests on the second integrator's designed
1 % loss (the ideal loop peaks at 70.14 dB by the same method), whose cost at small inputs is
given under the notes for use below.

## Other figures

| Quantity | Condition | Value | From |
| --- | --- | --- | --- |
| Ideal loop peak SNDR | same method, no circuit | 70.14 dB at -1.75 dBFS | model bench |
| Peak SNDR amplitude | fitted model | -1.75 dBFS at every corner | model bench |
| Common-mode rejection | 50 Hz, fitted model | 37.9, 37.7 and 38.5 dB at tt, ss and ff | model bench |
| Overload recovery | 1.0 V differential for 16 cycles, back to 0.45 V | 0 cycles on the model; 9 and 10 cycles on the transistors at ss and ff (commit c6b94cc) | model bench; `make overload` (doc/notes/overload-recovery.md) |
| Input-referred offset | block run of both integrators, tt, 8 samples | -2.63 to +2.10 mV | testcount |
| First-integrator state leak | block run, each branch | -0.08 to +0.06 % a cycle at tt, -0.06 to +0.04 % at ss, -0.01 to +0.03 % at ff; ctgain holds 100.035, 99.907 and 99.960 % | model bench, ctgain |
| Second-integrator loss | block run, each branch, designed 1 % | 0.98 and 1.18 % at tt, 0.74 and 1.32 % at ss, 0.80 and 1.12 % at ff | model bench |
| Differential-to-common-mode conversion | second integrator, each cycle's differential step, dc runs | held vo2: -0.14, -0.87 and -0.22 % at tt, ss and ff, -0.11 to -0.16 % in the mismatch samples; C4 voltage (the state): +0.02, +0.07 and -0.01 %, -0.03 to +0.01 % in the samples (CI run of commit 59eae72) | dc, `measure/cmconversion.py` (`--state` for the C4 voltage) |
| Latest done1, done2 after the phase edge | tt, ss, ff | done1 4.04, 4.82 and 3.24 us and done2 7.55, 8.92 and 6.51 us at tt, ss and ff, up to 5.52 and 10.25 us under mismatch | dc |
| Held outputs | every corner and sample | 0.57 to 1.24 V (vo1) and 0.61 to 1.18 V (vo2) | dc |
| Reference power | tt | 1.41 uW from vcm and 0.018 uW from vrefp, and returns 0.72 uW into vrefn, most of it the island divider's 1.8 uA | dc |
| Area of the first integrator | drawn | 297.7 um x 110.7 um | layout |
| MOSFETs | standard cells included | 473 (schematic), 475 in the dc netlist (split devices of the drawn integrator) | dc |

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
CI run of commit 78f6f31 (its model run folders at tt, ss and ff, and its dc and cmfb folders at tt).

## Notes for use

The two branches are sampled half a cycle apart, so a common-mode input at frequency f appears as
a differential one attenuated by 2 sin(pi f T/2), about 38 dB at 50 Hz. A bridge or electrode
front end should keep its common mode steady at mains frequency.

The island level divider draws about 1.8 uA from vcm into vrefn. With the bench's 1 kOhm
sources that lowers vcm and raises vrefn by about 1.8 mV each, which is common mode to both
branches.

The second integrator loses 1 % of its state a transfer by design (a 30 fF capacitor across C4
for the transfer, doc/notes/sequencer-rebuild.md). It lifts the peak SNDR of the ideal loop from
70.14 to 70.91 dB at no cost in DC gain, but it costs small inputs about 1 dB of in-band
quantization noise: the ideal loop gives 49.25 dB against 50.16 dB at -20 dBFS, and 28.72 dB
against 29.92 dB at -40 dBFS (12 seeds each, the review's loop model, build/review/smallsig.py).

A transfer whose ZCD already reads below its threshold after the preset (about 420 ns at tt)
ends at once with its output at vdd. A stalled first transfer is ended by a timer after 9.5 to
16.4 us, and a stalled second transfer 5.2 to 8.9 us after its ramp began, with its dump and
hold (bias bench at the crossings, doc/notes/second-stall.md). At ss and ff the modulator leaves a
1.0 V differential step within 9 and 10 cycles of the input's return, and a 0.9 V upset of either
common mode within 13 and 9 cycles, with no reset (doc/notes/overload-recovery.md, commit
c6b94cc).
