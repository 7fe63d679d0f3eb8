# Sequencer rebuilt around C3's parking

The rebuilt sequencer keeps the function of the old one, parks C3 and Cd2 between transfers
instead of returning C3 to a floating vo1, ends a stalled second transfer a fixed time after its
own ramp began, lengthens both presets, and adds a designed loss in the second integrator. Its
break-before-make steps come from gate order instead of two 5 ns RC delays. It was also meant to
cut the whole-modulator run's timepoints by merging events, and it does not: the final version
takes about 3 % more timepoints a cycle than the old one (doc/notes/run-cost.md).

## Signals

| Signal | Gate | High while |
| --- | --- | --- |
| tmr_rst | nor(ph1, ph2) | both phases low, the 16 ns gap |
| tr1 | nor(tmr_rst, done1) | the first transfer |
| done1d | done1 through a 120 ns RC and two inverters | from C3's sample to the phase edge |
| win_b | nand(done1d, not done2) | low from C3's sample to done2 |
| trk | a21oi(done1d, not done2, tr2) | outside the second window, and until tr2 has fallen |
| c3o, c3o_b | nand(trk, not done2) and its inverse | C3's bottom tracks vo1 (TG) |
| c3m | not c3o | C3's bottom on vcm |
| tr2 | nor(win_b, trk, c3o) | the second transfer |
| s1 | nor(tmr_rst, c3o) | C1's top on vtop, from after C3's sample to the phase edge |
| inp_on, inn_on, hold1 | nor(ph2_rc, ph1_rc or ph2_b, not s1) | input switch of the sampling branch, CMFB1 hold |
| s2, hold2 | nor(tr2, not done2), nor(ph2_b, not done2) | dump and hold of CMFB2 |
| tmr_clr | nor(tr1, ramp2) | stall timer cleared |

done2's keeper is nand(done2, done1d), so its latch holds only inside the window
(doc/notes/done2-latch-flip.md). trk drives C3's top switch to vtop, Cd2's bottom switch to vcm
and the parking switches of the loss capacitor. tr2 drives C3's top switch to vx2, the DAC
switches of Cd2, the second preset and ramp and the loss capacitor's switches. Cd2 shares C3's
top plate, and the quantizer's hold capacitor Cq is switched by the phases inside the quantizer,
as before.

## A half cycle, event by event

1. Clock edge. The old phase falls and tmr_rst rises. The old branch's C2 and C4 switches open,
   s1 opens (the input sample), the quantizer decides on the fall of phase 2 and the DAC history
   loads on the clock buffer as before. The done latches, the 120 ns delay and the second preset
   delay clear. C3's bottom leaves vcm for vo1, which no C2 holds in the gap.
2. 16 ns later the new phase rises and tmr_rst falls. tr1 rises: C1 joins vx1, the new branch's
   C2 joins vx1 and vo1, and vo1 is preset to vdd with C3 on it. The first preset delay and the
   stall timer start.
3. zcd1 rises as the preset lifts vx1 above vt1.
4. The first preset delay ends (about 420 ns at tt) and vo1 ramps down.
5. zcd1 falls and sets done1. tr1 falls one gate later: the ramp stops, C1 leaves vx1, DAC1 is
   off and the stall timer clears. C3 still holds vo1 to vtop, so the switching kicks vo1 by only
   5 to 30 mV.
6. 120 ns later done1d rises. trk falls (C3's top leaves vtop, which takes the sample, and Cd2's
   bottom leaves vcm), then the TG opens, then c3m and tr2 rise: C3's bottom goes to vcm and its
   top to vx2, Cd2 takes the DAC2 level, and the second preset starts. s1 rises after the TG has
   opened, and C1's top and bottom go back to vtop and the input. The first preset delay empties.
7. zcd2 rises as the preset lifts vx2.
8. The second preset delay ends, vo2 ramps down and the stall timer starts again, now on half its
   capacitor.
9. zcd2 falls and sets done2. tr2 falls (C3 and the loss capacitor leave vx2, DAC2 off, ramp off),
   then trk rises (C3's top to vtop, Cd2's bottom to vcm, the loss capacitor parked) and s2 rises.
   C3's bottom stays on vcm until the next gap.

## C3's sample

C3's top opens 120 ns after the trip, before its TG. In the first build it opened one gate after
done1, and three faults showed up. The ramp's stop and C1's switch moved vo1 and vx1 together by
35 to 120 mV, because C3 no longer held vo1. C1's return to sampling kicked vtop by tenths of a
volt while C3's top sat on it, which put a signal-dependent error of 1 to 11 mV into the sample.
And the 12-cycle `make accuracy` run differed from its reference by up to 6 mV, set by where the
floating pair ended. With the 120 ns wait, C1's return after the sample and C3 holding vo1
through the trip, the sample sits 5.9 to 7.3 mV below vo1 (a nearly constant offset) over vo1 =
0.45 to 1.35 V in a 6-cycle run at ss (build/cost/prof/r_v10), and vo1 moves by under 31 mV after
the trip, as in the old sequencer.

## Input switch before C1's top

Commit 558d462 let the input switch and the hold follow C3's sample directly, two gates before s1
put C1's top back on vtop. In its CI run ctgain read a gain error of 1.43 % at ss, in the
negative steps of both branches: with C1's top floating, a large step drove that top below
ground and the island's switch leaked. The input switch and the hold now wait for s1 again, and
ctgain gives 0.027, 0.318 and 0.075 % at tt, ss and ff (build/ctgfinal).

## Stall timer

The timer (bias.spice) counts while tr1 is high and again while the second ramp runs, and it is
cleared between. Its capacitor is two 0.7 pF halves. The first transfer sees both (12.5 us at tt
in the bias bench, about 1.3 times the 11 us done1 deadline at ss), and the second ramp one
(6.8 us at tt), so a stalled second transfer ends about 7 us after its ramp began and still gets
its dump and hold. The second half is emptied by its own switch whenever tr1 is low, so it never
carries a count into the next transfer.

## Presets

Both preset delays are about 420 ns at tt (1.2 MOhm and 0.5 pF), up from 320 ns, so that at slow
transistors with low resistors and capacitors the preset lasts at least 30 % longer than the
island lift and the ZCD need there. The first is emptied with C3's sample and the second at the
phase edge. Emptying them at their own trips lost whole transfers, because the set term of a
done latch that had not yet caught went away with them.

## Designed loss

The ideal loop with the specified coefficients peaks at 70.13 dB, which leaves sndr_peak no
margin. A capacitor Cl = C4 l/(1 - l) of about 15 fF (l = 0.5 %) sits across the active C4 during
the second transfer, its top on vx2 and its bottom on vo2 through switches driven by tr2. It
leaves at done2 with vx2 on the threshold and takes the charge Cl (vo2 - vx2) with it, a loss of
l of the second integrator's state within the branch's own transfer, so the first integrator
still forces the mean and the DC gain is unchanged. Between transfers its top is parked on vtop
and its bottom on vcm, like C3.

## Review

The change was reviewed before it was built, and the findings are in doc/design_review.rst
(R28 to R34).

## Commits named in these notes

The rebuild was made in steps, and the notes name a run by the step it ran on: 91096b3, d317b4f,
636bb18, c6b94cc, 558d462 and 0e2b113. Those steps were committed together as one commit, 78f6f31, and
are not in the history; their run folders were not kept. After 0e2b113 came measure/cmconversion.py,
the re-aimed patch of the planted input-switch fault and the documents. The fresh-clone CI run of
78f6f31 gave every figure that the README and the datasheet had printed from the CI run of
0e2b113, to the digits printed, the same accepted timepoints in each bench's sum, and plots
byte for byte the same when drawn from its folders (README, "Simulation cost").
