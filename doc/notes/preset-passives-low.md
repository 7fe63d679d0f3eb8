# First integrator clipping after a common-mode upset at ss_passives_low

At the crossing of slow transistors with low resistors and capacitors (ss_passives_low: ss,
1.71 V, -20 C, low R and C) the cmfb bench missed cm_settle. After the kick the first
integrator fell into a cycle of three to five transfers in which one branch ended as a clip at
vdd (1.62 V), and its common mode kept swinging between 0.60 and 1.27 V to the end of the
record. The second integrator followed it. Every run of it is in the table.

| Kick currents (first, second loop) | First kick of cm1 | settle_cycles | Run |
| --- | --- | --- | --- |
| 0.28 uA, 0.1 uA (the bench's own) | 0.50 V | 24, not settled | cmfb at ss_passives_low |
| 0.2 uA, 0.072 uA | 0.29 V | 24, not settled | the same with `--at` |
| 0.168 uA, 0.06 uA | 0.23 V | no figure (cm2 moved 211 mV), cm1 not settled | the same with `--at` |

At ss, with the same kick, both loops settle in 6 cycles.

A shortened copy of the run (18 cycles) that wrote out vx1, vt1, zcd1 and pre1_b showed the
first clip in cycle 15, phase 2. The loop's first correction had lifted the threshold vt1 to
0.946 V (0.877 V before the kick). The preset lifts the island through the NMOS switch of its
integrating capacitor, which at ss stops conducting near 1.05 V
(doc/notes/island-cutoff-ss.md), so vx1 crept from 0.87 to 1.00 V and crossed vt1 only about
60 ns into the preset. The ZCD flipped some 150 ns after that, but the preset had already ended:
the RC delay that sets it gave 167 ns here instead of 250 ns, because it follows the low
resistor and MIM corners while the lift and the ZCD follow the slow transistors. The sequencer
read the ZCD low, ended the transfer as a clip, and the clip's common-mode step threw the loop
off again.

Attempt: the preset resistors (xst1r, xst2r in spice/phasegen.spice) go from l=760 to l=980, which
makes the preset about 320 ns at tt and about 215 ns at ss_passives_low (scaled from the 167 ns
measured there). The stall timer counts from the end of the preset and the ramps have microseconds
to spare, so the longer preset costs only its own 70 ns. With it:

| Run | settle_cycles | Wall time |
| --- | --- | --- |
| cmfb at ss_passives_low, bench's own kick (0.50 V) | 6 (cm1 3, cm2 6) | 1,092 s |
| cmfb at ss_passives_low, 0.2 uA and 0.072 uA (0.28 V) | 6 (cm1 4, cm2 6) | 1,039 s |
| cmfb at ss | 6 (cm1 4, cm2 6), as before | 1,029 s |

The phasegen bench passes its checks at ss, ss_passives_low and ff_passives_high with the same
gap and decision figures as before (its supply current at ff_passives_high goes from 0.773 to
0.890 uA). ctgain gives 0.620 % at ss_passives_low (0.619 % before) and 0.497 % at ss, as before.

Fix: the longer preset is kept. The dc runs and the other benches at tt and ff have not been
repeated with it.

## Margin measured at the crossing

The 215 ns above was scaled, not measured, and left about 2 % over the 210 ns the lift and the
ZCD needed. Both preset delays now take l = 1290 (about 420 ns at tt), and the cmfb post script
measures the margin in every run: the shortest preset of the record against the longest time
from a preset's start to the last rise of its ZCD, over every transfer that ends the preset with
its ZCD high (a clip counts apart).

| Run | Shortest preset | Longest need | Margin | cm_settle |
| --- | --- | --- | --- | --- |
| cmfb at ss_passives_low, bench's own kick (build/cmfb_spl) | 279.7 ns | 214.7 ns (first integrator, after the kick) | 30.2 % | 10 cycles |

The second integrator needed at most 91.6 ns there and clipped once, in the kicked cycles. That
run had the designed loss at 0.5 %, whose size does not reach the first integrator's preset.
