# Charge-transfer gain error near 1 % at ss

The ctgain bench runs the first integrator with its bias and phase generator and a made-up bit
pattern, and fits each branch's state change (x = vo1 - vx1, read 1 us after done) to its sampled
input, DAC level and previous state. The row allows 1 % against C1/C2 = 0.25. It is meant for the
extracted layout, which is not drawn yet, so the figures below are from the schematic.

## Cause

The per-branch fit left out the ZCD threshold vt1. Each transfer ends with the island a fixed
overshoot below vt1, and C1 leaves the island at that level, so every transfer moves the state by
C1/C2 times the threshold it ends on. The common-mode loop updates vt1 once per cycle (the hold
closes after the second transfer), and at ss it moves it by up to 4 mV from one cycle to the next,
following the bit pattern and the common mode of the two states. Both transfers of a cycle see the
same vt1, so the differential charge is untouched, but a single branch sees up to 1 mV of extra
state change with no input behind it. In the zero-input window that pattern repeats every four
cycles and the fit took it as a leak of 0.28 % per cycle. In the step windows the states sit
elsewhere, the pattern of vt1 changes, and the fit put the difference into the input gain.

The run below is the 49-cycle bench at ss with more nodes saved (ramp1, zcd1, vt1, both plates of
C1 and C2). We show one bit-pattern period of each window. "Trip" is zcd1 falling, the overshoot is
vt1 minus vx1 at done, the threshold is vt1 during the transfer against its mean, and the error is
the state change the fit does not explain once 0.25 u is taken off.

| Branch | Cycle | u (V) | v (V) | Ramp (us) | vo at trip (V) | vx at trip (V) | Trip to ramp end (ns) | Overshoot (mV) | Threshold (mV) | Error, old fit (mV) | Error, threshold removed (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| p | 24 | 0 | +0.45 | 3.03 | 0.906 | 0.8161 | 14.2 | 38.1 | 0.32 | +0.15 | -0.06 |
| p | 25 | 0 | -0.45 | 2.16 | 1.014 | 0.8176 | 14.1 | 37.2 | 0.88 | -0.15 | -0.02 |
| p | 26 | 0 | -0.45 | 1.83 | 1.130 | 0.8172 | 14.0 | 37.8 | 1.07 | +0.12 | -0.06 |
| p | 27 | 0 | +0.45 | 2.68 | 1.011 | 0.8143 | 14.1 | 37.4 | -2.17 | -0.17 | -0.02 |
| p | 32 | +0.225 | +0.45 | 2.43 | 0.960 | 0.8153 | 14.1 | 38.8 | 0.21 | -0.03 | -0.21 |
| p | 33 | +0.225 | +0.45 | 2.59 | 0.908 | 0.8172 | 14.1 | 38.1 | 1.47 | +0.25 | -0.11 |
| p | 34 | +0.225 | -0.45 | 1.98 | 1.074 | 0.8177 | 14.1 | 37.4 | 1.24 | -0.10 | -0.06 |
| p | 35 | +0.225 | +0.45 | 2.27 | 1.012 | 0.8139 | 14.1 | 37.4 | -2.60 | -0.40 | -0.02 |
| p | 40 | -0.225 | -0.45 | 2.64 | 0.852 | 0.8162 | 14.1 | 37.9 | 0.32 | -0.70 | -0.16 |
| p | 41 | -0.225 | -0.45 | 2.48 | 0.908 | 0.8171 | 14.1 | 38.2 | 1.41 | -0.37 | -0.24 |
| p | 42 | -0.225 | +0.45 | 4.00 | 0.741 | 0.8174 | 14.2 | 37.8 | 1.35 | +0.11 | -0.09 |
| p | 43 | -0.225 | -0.45 | 2.82 | 0.792 | 0.8134 | 14.1 | 37.9 | -2.55 | -1.68 | -0.29 |
| n | 24 | 0 | -0.45 | 2.49 | 0.904 | 0.8160 | 14.1 | 38.2 | 0.28 | +0.21 | +0.00 |
| n | 25 | 0 | +0.45 | 3.39 | 0.794 | 0.8169 | 14.2 | 37.8 | 0.81 | -0.21 | -0.08 |
| n | 26 | 0 | +0.45 | 3.71 | 0.683 | 0.8172 | 14.2 | 37.7 | 0.97 | +0.18 | +0.00 |
| n | 27 | 0 | -0.45 | 2.82 | 0.790 | 0.8137 | 14.1 | 37.9 | -2.22 | -0.23 | -0.08 |
| n | 32 | -0.225 | -0.45 | 2.65 | 0.847 | 0.8161 | 14.1 | 37.9 | 0.18 | +0.28 | +0.10 |
| n | 33 | -0.225 | -0.45 | 2.49 | 0.904 | 0.8171 | 14.1 | 38.2 | 1.41 | +0.39 | +0.03 |
| n | 34 | -0.225 | +0.45 | 4.02 | 0.737 | 0.8173 | 14.2 | 37.8 | 1.25 | -0.04 | -0.02 |
| n | 35 | -0.225 | -0.45 | 2.83 | 0.788 | 0.8133 | 14.1 | 37.9 | -2.61 | -0.40 | -0.02 |
| n | 40 | +0.225 | +0.45 | 2.45 | 0.956 | 0.8154 | 14.1 | 38.8 | 0.24 | -0.81 | -0.27 |
| n | 41 | +0.225 | +0.45 | 2.61 | 0.904 | 0.8171 | 14.1 | 38.1 | 1.35 | -0.27 | -0.14 |
| n | 42 | +0.225 | -0.45 | 2.00 | 1.069 | 0.8177 | 14.1 | 37.3 | 1.23 | +0.34 | +0.17 |
| n | 43 | +0.225 | +0.45 | 2.29 | 1.007 | 0.8137 | 14.1 | 37.6 | -2.66 | -1.50 | -0.09 |

The transfers with the largest error (cycle 43 on both branches, and every fourth cycle before it)
are exactly those that end on a threshold about 3.5 mV below the others, and the threshold of a
cycle is the same on both branches to within 0.05 mV. A fit of the difference of the two branches,
which needs no threshold, gives a gain error of 0.13 % and a leak of 0.03 % on the same record.

The other suspects were checked on the same record and ruled out:

| Suspect | What the record shows |
| --- | --- |
| NMOS island switches (vx1 up to 1.20 V) | The island's charge balance, C2 against C1 from both plates, closes to within 0.13 mV per transfer in every window. |
| Ramp sink at low vo1 | The island slope at the crossing stays within 0.167 to 0.180 V/us and the overshoot within 35.7 to 38.8 mV down to vo1 = 0.74 V, with no trend in vo1. The ZCD delay is 193 to 199 ns. |
| C3 and its tracking | The state moves by at most 0.23 mV between done and its read, with no trend in the windows. |
| Reference switches | At done C1's bottom plate sits 5.1 mV (vrefp) and 1.6 mV (vrefn) short of the reference, steady to 0.2 mV, so it ends up in the DAC gain (0.249 instead of 0.25). |
| Read instants | The input read 20 ns before the phase matches the voltage C1 holds to within 0.17 mV. |

## Fix

measure/ctgain.py reads vt1 in the middle of each transfer and takes C1/C2 times its deviation off
the state change before the fit, so the fit sees only what input, DAC level and state do. The
circuit is unchanged. The bench also saves v(xint1.vt1), so the drawn integrator must keep that net
by name, as it keeps vx1.

## Attempts

| Attempt | tt | ss | ff | Run |
| --- | --- | --- | --- | --- |
| first fit, project tolerances (reltol 1e-4) | 1.42 % | | | ctgain at tt |
| bench at reltol 1e-5, because each transfer's end scattered by 0.7 mV at 1e-4 (1 % of a step) | 0.38 % | 1.24 % | | ctgain at tt and ss |
| C3 back to tracking only at the phase edge, top plates at 0.75 V | 0.18 % | 1.01 % | | ctgain at tt and ss |
| the same with the top plates at 0.82 V | 0.11 % | 1.21 % | | ctgain at tt and ss |
| top plates at 0.82 V, C3's tracking change undone (doc/notes/island-cutoff-ss.md) | 0.115 % | 1.212 % | 0.168 % | ctgain, 49 cycles, at each corner |
| threshold taken out in the fit, same 49-cycle record | | 0.303 % | | 49-cycle ctgain deck at ss with extra nodes saved, run by hand |
| threshold taken out, bench cut to 21 cycles | 0.117 % | 0.156 % | not run | `signoff sim signoff/addsepd.toml ctgain --corner X`, schematic as committed |
| the same on the extracted first integrator, before the vbn shield and the longer preset | 0.447 % | 0.495 % | 0.409 % | `signoff sim signoff/addsepd.toml ctgain --corner X --samples 0` |
| extracted, vbn shield and 320 ns preset | | 0.497 % | | crossing run at ss (doc/notes/crossings.md) |

On the 21-cycle record the fit without the threshold gives 0.74 % at tt and 1.37 % at ss, because
the zero-input window now starts at cycle 4 while the common-mode loop is still settling. With the
threshold taken out that settling no longer matters.

In the 21-cycle runs a branch keeps 99.98 % of its state over a swap at tt and 99.96 % at ss, and
vx1 peaks at 1.40 V at tt and 1.20 V at ss.

## Bench length

The bench now runs 21 cycles instead of 49: two reset cycles, three to settle, eight without input
for the fit, then four with each step sign. Four cycles are one period of the bit pattern, so each
step window averages over the whole pattern. The run keeps reltol 1e-5. At ss it took 29 minutes
with five other ngspice runs on the machine, where the 49-cycle bench had gone past signoff's
40-minute limit under the same load.

## Offset under mismatch

ctgain prints the input-referred offset, the difference of the two branches' zero-input drifts
over the mean input gain. At tt on the extracted integrator (before the vbn shield and the longer
preset) the nominal run gives -2.57 mV, and eight mismatch samples
(`signoff sim signoff/addsepd.toml ctgain --corner tt --samples 8`) give -2.67 to -2.44 mV with a
sigma of 0.076 mV, and a gain error of 0.390 to 0.501 %. The worst offset, -2.67 mV, is the one
the test-count rows take. The spread is small because both branches share the conveyor, so its
mismatch lands on both and only the switches and capacitors of each branch differ.
