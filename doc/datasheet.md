# addsepd datasheet

addsepd is a second-order switched-capacitor delta-sigma modulator in SKY130 for bridge and
biopotential readout. It samples a differential input at 12.8 kHz and gives one bit a cycle.
Both integrators process the two branches of the differential signal with one single-ended
comparator-based charge conveyor each, in alternate clock phases (SeP-D), so the conveyor's offset
and low-frequency noise are common to both branches.

## Operating conditions

| Quantity | Value |
| --- | --- |
| Supply vdd | 1.8 V (1.71 to 1.89 V) |
| Temperature | -20 to 85 C |
| Clock | 12.8 kHz, 50 % duty, high is phase 1 |
| vcm, vrefp, vrefn | 0.9 V, 1.35 V, 0.45 V, from the system |
| Input | ±0.9 V differential full scale around vcm |
| Loop coefficients | a1 = b1 = 0.25, a2 = 0.375, b2 = 0.5 |
| Capacitors (cap_mim_m3_1) | C1 1.5 pF, C2p and C2n 6 pF, C3 1.5 pF, Cd2 1.125 pF, C4p and C4n 3 pF |

## Performance

| Parameter | Condition | Value | Limit | From |
| --- | --- | --- | --- | --- |
| Ones density | 0.45 V differential DC input, 128 bits after 32 cycles | 0.742 at tt, ss and ff | 0.73 to 0.77 | dc |
| Ones density under mismatch | tt, 4 samples | 0.734 to 0.742 | 0.73 to 0.77 | dc |
| Supply power | tt (ss, ff) | 2.23 uW (1.73, 3.43) | at most 20 uW at tt | dc |
| Charge-transfer gain error, first integrator | against C1/C2 = 0.25 | 0.446 % at tt, 0.497 % at ss, 0.401 % at ff | within 1 % | ctgain, extracted layout |
| Input-referred offset, first integrator | tt, 8 mismatch samples | -2.67 to -2.44 mV | | ctgain, extracted layout before the vbn shield |
| Input-referred noise | 0.5 to 100 Hz, ss at 85 C | 25.5 uV rms | at most 40 uV rms | noise, schematic estimate |
| Common-mode settling | 0.25 V error to within 25 mV | 6 cycles at tt, ss and ff | at most 16 cycles | cmfb |
| Bias start-up | to within 5 % after a 10 us supply ramp | 14.0 us at tt, 15.8 us at ss, 12.2 us at ff | at most 50 us | startup |
| Overload recovery | 1.0 V differential for 16 cycles, back to 0.45 V, ss | 5 cycles | | overload |
| Latest done1, done2 after the phase edge | tt, ss, ff | 3.55, 4.32, 2.85 us; 7.12, 7.68, 6.23 us | | dc |
| Area of the first integrator | drawn | 297.7 um x 110.7 um | | layout |
| MOSFETs | standard cells included, schematic | 447 | | startup netlist |

The transistor figures are from the CI run of 2026-12-23, with the first integrator as extracted
and the other blocks as schematics. The offset is from `signoff sim signoff/addsepd.toml ctgain
--corner tt --samples 8` and the overload recovery from `make overload`, both made before the vbn
shield and the longer preset. The noise figure is an estimate of circuit noise alone (ZCD noise from
.noise plus kT/C), without quantization noise. SNDR, SFDR and the production-test counts need
the model's runs, which are not built yet. The test controller's sequence is in the README.

## Pins

| Pin | Direction | Description |
| --- | --- | --- |
| vdd, vss | supply | |
| clk | input | sampling clock |
| rst_n | input | low clears the integrators, their common-mode loops and the DAC history; hold it for two cycles |
| inp, inn | analog input | differential input; each is sampled on 1.5 pF through a switch of up to 50 kOhm |
| vcm, vrefp, vrefn | analog input | each switches a 1.5 pF capacitor twice a cycle |
| dout | output | one bit a cycle, valid from a few ns after the rising clock edge; it is the decision of the cycle before |
| test_en, test_sel | input | production test, zero input (0) or quarter scale (1); tie low in normal operation |
| test_sdo, test_done | output | production test count, 11 bits MSB first, read on the falling edge while test_done is high |

## Notes for use

The two branches are sampled half a cycle apart, so a common-mode input at frequency f appears as
a differential one attenuated by 2 sin(pi f T/2), about 38 dB at 50 Hz (calculated). A bridge or
electrode front end should keep its common mode steady at mains frequency.

A transfer whose ZCD already reads below its threshold after the preset (about 320 ns at tt)
ends at once with its output at vdd. A stalled first transfer is ended by a timer after 14 to
24 us (bias bench at the crossings, doc/notes/crossings.md). At ss the modulator leaves a 1.0 V
differential step within 5 cycles of the input's return, and a 0.9 V upset of either common mode
within 16 cycles, with no reset (doc/notes/overload-recovery.md). Only ss has been run, and
those runs predate the longer preset.
