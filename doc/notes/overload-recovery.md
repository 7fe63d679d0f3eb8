# Overload and common-mode recovery at ss

The modulator has no overload detector. It leaves an overload by itself because a transfer that
finds its ZCD already below the threshold after the preset ends at once with vo at vdd, the
stall timer ends a first ramp that never trips, and both common-mode loops integrate back to
their level. We checked that on the transistors at ss (1.71 V, -20 C), with the first integrator
simulated from its extracted netlist and every other block as a schematic.

## How the runs are judged

Both measurements read the held outputs after every transfer. A cycle counts as clipping when
either integrator holds a state within 0.1 V of vdd or below 0.35 V (the ramp sink's floor is
near 0.24 V at ss), or when a transfer stalls. A stalled first transfer is one that the stall
timer ended, and a stalled second transfer is one that runs into its phase end.

| Case | Deck and measurement | Passes when |
| --- | --- | --- |
| 1.0 V step | benches/overload.sp, measure/overload.py | the step clips at least once, and the 128 bits that start after the recovery have a ones density of 0.75 ± 0.02 |
| Common-mode upset | benches/cmupset.sp, measure/cmupset.py | the kicked output common mode moves by at least 0.75 V, both loops settle inside the record, and no cycle of the last eight clips |

The step is 1.0 V differential for cycles 9 to 24, with 0.45 V before and after. The recovery
count starts at cycle 25, which counts as 1, and is the later of the last clipping cycle and the
cycle after which each common mode stays within 25 mV of its level over the last 32 cycles.
With a DC input the mean of the two branches ripples with the bit pattern by about 10 mV, so a
loop that is still moving is found by comparing the two halves of those 32 cycles. The upset
is a charge kick into one loop's CMFB integrator early in cycle 12, and settling counts from
there against the level held in cycles 8 to 11. The second common mode ripples by about 15 mV
peak to peak at ss even without a kick (run cmup1), so the end of that record is judged by the
means of its last two groups of four cycles. Each measurement prints its figures and exits
non-zero when the case fails.

Both cases are make targets outside CI (`make overload`, `make -j2 cmupset`), because one run
takes 18 to 80 minutes on a loaded machine.

## Results

Every run below is `signoff sim benches/overload.toml BENCH --corner ss --samples 0 --out
build/over/RUN` with the --at values given, at ss. The timepoints are ngspice's accepted
timepoints over the whole transient divided by its clock periods (two of them in reset). Wall
times are with eight to ten ngspice runs sharing eight cores.

| Run | Bench, --at | Wall time | Timepoints a cycle | Result |
| --- | --- | --- | --- | --- |
| overload1 | overload | 4,798 s | 3,300 | pass: recovery in 5 cycles, density 0.7422 |
| cmup1 | cmupset, kick1=0.7u | 1,182 s | 3,270 | void: the kick went to a net that does not exist in the extracted netlist (doc/notes/cmfb-kick-extracted.md) |
| cmup1b | cmupset, kick1=0.7u | 1,337 s | 3,279 | pass: first common mode 909 mV off, both settle in 16 cycles |
| cmup1c | cmupset, kick1=0.7u, vtop saved | 1,348 s | 3,279 | pass, same figures as cmup1b |
| cmup2 | cmupset, kick2=0.28u | 1,094 s | 3,260 | too small: the second common mode moved by 517 mV |
| cmup2b | cmupset, kick2=0.45u | 1,085 s | 3,240 | pass: second common mode 914 mV off, settled in 14 cycles |
| cmup2c | cmupset, kick2=0.45u, vtop saved | 1,109 s | 3,240 | pass, same figures as cmup2b, vtop_disturbed_mv 44.9 |
| cmup12 | cmupset, kick1=0.35u, kick2=0.1u | 1,270 s | 3,276 | no lockup: both settle in 6 cycles (upsets of 462 and 343 mV) |

The overload1 deck was started before the measurement was attached as its post, so its figures
come from running `python3 -m measure.overload` on its folder. The cmup1b, cmup2 and cmup2b
records hold no vtop, and their settling and clipping figures come from the measurement's own
functions run on those folders. cmup2c ran with the final measurement as its post.

### 1.0 V step (overload1)

| Figure | Value |
| --- | --- |
| step_clip_cycles (cycles 9 to 24) | 11 |
| clip_cycles after the return | 3 |
| last_clip_cycle | 3 |
| cm1_cycles, cm2_cycles | 2, 5 |
| recovery_cycles | 5 |
| density (cycles 30 to 157) | 0.7422 (95 of 128) |
| stalls (whole run) | 0 |
| vtop_disturbed_mv, vtop_settled_mv | 0.027, 0.005 |

During the step the first integrator's n branch runs down to 0.16 to 0.23 V and its p branch up
to 1.65 V, while the second integrator stays between 0.54 and 1.26 V. Neither ramp stalls, and
the second integrator never clips. Three cycles after the input returns the first integrator
is back inside its range, and the second common mode, which swings up by 35 mV, is settled two
cycles later.

### Common-mode upsets

| Figure | cmup1c (first loop) | cmup2c (second loop) |
| --- | --- | --- |
| threshold move (upset1_mv, upset2_mv) | 545, 296 mV | 9, 405 mV |
| output common-mode excursion (cm1_step_mv, cm2_step_mv) | 909, 495 mV | 12, 914 mV |
| cm1_cycles, cm2_cycles | 13, 16 | 0, 14 |
| clip_cycles, last_clip_cycle | 5, 11 | 8, 10 |
| clip_cycles_tail | 0 | 0 |
| stalls of the first transfer | 2 | 0 |
| vtop_stall_mv, vtop_disturbed_mv | 3.3, 3.3 | 0, 44.9 |

The first kick pins vo1 at ground in both transfers of cycle 13, and the stall timer ends both.
The first threshold stops near 0.32 V, the low end of the CMFB OTA's output, so the output
common mode moves further than the threshold. Both loops then ring back without locking, and
the last clip comes in the eleventh cycle after the kick. The second kick pulls vo2 to ground in
both transfers of cycle 13. Two second transfers stall (cycles 14 and 18) and three cycles clip
at vdd on the way back, and the last clip comes in the tenth cycle.

The period-2 cycle of doc/notes/overload-lockup-ss.md did not appear with the kicks of that note
(run cmup12). In the design as it stands they upset the common modes by only 462 and 343 mV, and
the larger single kicks of cmup1c and cmup2b, which move a common mode by more than 0.9 V, settle
too. vtop after the stalls of cmup1c and the late second transfer of cmup2c is covered in
doc/notes/vtop-after-stall.md.

## After the longer preset and the stiffer island divider

`make -j2 cmupset` and `make overload` were run again at ss on the design of commit b9013c9 (the 320 ns preset of R22
and the 38 kOhm island divider of R27), in build/cmupset1 and build/cmupset2.

| Run | Upset | Settled | Clipping | vtop |
| --- | --- | --- | --- | --- |
| cmupset1, kick1=0.7u | first common mode 912 mV off, second 475 mV | 12 cycles (first 9) | 3 cycles, the last in cycle 4, none in the last 8; 2 stalls | disturbed 0.049 mV |
| cmupset2, kick2=0.45u | second common mode 916 mV off | 11 cycles | 4 cycles, the last in cycle 7, none in the last 8 | disturbed 0.040 mV |

Both recover by themselves within the 16 cycles of the plan, and vtop now moves by hundredths of
a millivolt where the old divider left 44.9 mV. `make overload` at ss on the same design (build/overload): the 1.0 V step clipped in 7 cycles,
the last clip came 8 cycles after the step and the loops recovered in 8 cycles (first common mode
1 cycle, second 8), with no stall, and the density over the next 128 bits was 0.742. vtop moved
by 0.023 mV. Before R22 and R27 the same step recovered in 5 cycles.

The model runs the same 1.0 V step at every corner in the model bench. By the rule of
doc/notes/sndr-method.md the fitted model is back within 0.02 of its density in the first
128-bit window after the step (0 cycles at tt, ss and ff in the CI run of 2026-12-24), and the
ideal loop after 20 cycles.

## After the sequencer rebuild

`make overload` and both upsets of `make cmupset` now run at ss and ff. They were run on the
design of commit c6b94cc (C3 parked between transfers, the 120 ns sample, the designed 1 % loss,
the split stall timer; doc/notes/sequencer-rebuild.md) in build/overload, build/cmupset1 and
build/cmupset2. Commit 558d462 then took seven MOSFETs out of the phase generator without
changing the order of the transfers (C1's top, the holds and the input switches follow C3's sample
by a few gates, and the timer halves are joined by the second preset's delay).

| Run | Corner | Upset | Settled | Clipping | Stalls |
| --- | --- | --- | --- | --- | --- |
| overload, 1.0 V step in and out | ss | step clipped 7 cycles | 9 cycles (first common mode 1, second 9), density 0.75 after | 9 cycles, the last in cycle 9 | 0 |
| overload | ff | step clipped 7 cycles | 10 cycles (1, 8), density 0.75 after | 10 cycles, the last in cycle 10 | 0 |
| cmupset1, kick1=0.7u | ss | first common mode 913 mV off, second 287 mV | 13 cycles (first 7) | 4 cycles, the last in cycle 6 | 2 first-transfer stalls |
| cmupset1 | ff | first 761 mV off, second 392 mV | 9 cycles (first 8) | 1 cycle | 0 |
| cmupset2, kick2=0.45u | ss | second common mode 915 mV off | 11 cycles | 4 cycles, the last in cycle 7 | 0 |
| cmupset2 | ff | second 829 mV off | 9 cycles | 2 cycles, the last in cycle 3 | 0 |

cmupset1 at ss was run again on commit 558d462 (build/cmupset1_final): it settled in 9 cycles
(first common mode 7, second 9) with 3 cycles clipped, the last in cycle 5, and the same 2 stalls.

Every run recovers by itself within the 16 cycles of the plan, and the upset with two stalled
first transfers at ss settles with the second transfers ended by their own timer. vtop moves by
under 0.06 mV in every run.

## Not run

Before the rebuild only ss was run on the transistors. The settling figures here are not the
cm_settle row, which applies to upsets of 0.25 to 0.4 V.
