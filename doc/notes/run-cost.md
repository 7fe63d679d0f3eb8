# Whole-modulator run over its time budget

The dc run (160 cycles after two reset cycles) is the longest run and CI makes seven of them. The
budget is under 15 minutes at ss on one core. At the tolerances the circuit needs
(doc/notes/simulator-tolerance.md) a cycle takes about 3,300 accepted timepoints at about
5.5 ms each with several runs sharing the machine, so one dc run takes about 50 minutes.

Most timepoints go to events, not to the ramps. Counting the timepoints of a 12-cycle run at ss
by their place in the half cycle: about 560 at the phase edge (non-overlap, switch controls,
quantizer, DAC flip-flops, delay resets, presets), 200 around the end of the fixed preset, 450 to
520 around the first integrator's trip (its done latch, the 250 ns delay, C3's switching and the
second preset), 230 around the second trip and 130 at the stall timer's trip. The ramps and the
quiet rest of the phase cost under 100.

Attempts so far, each a 12-cycle copy of the dc deck:

| Change | Timepoints a cycle | Run |
| --- | --- | --- |
| baseline, gear, reltol 1e-4, trtol 1, at ss | 3,250 | 12 cycles at ss, 208 s |
| stall timer held in reset except during the first transfer, at tt | 3,030 | 12 cycles at tt, 246 s on a loaded machine |
| the same with the island level at 0.8 V, at ss | 2,920 | 12 cycles at ss |

The full dc runs after the first two changes: 3,271 timepoints a cycle and 5.56 ms each at ss
(49 minutes), 3,122 and 5.55 ms at ff. With the islands at 0.82 V the dc runs at tt, ss and ff
gave 3,245, 3,231 and 3,145 timepoints a cycle at 5.7 ms each, 48 to 50 minutes a run with nine
ngspice runs sharing eight cores. The MOSFET count is 446, under its budget of 450, but the
timepoint count per cycle would have to fall about threefold to meet the time budget, which the
event count of a transistor-level phase generator does not allow without changing how the logic
is simulated. The item stays open in signoff/pending.

## Second round

The phase generator was reworked to cut events at their source, without a change of function:

- the four 250 ns delays take 0.5 pF and 720 kOhm instead of 2 pF and 180 kOhm, with a 2 um reset
  nfet, so they empty within about 2 ns of the phase edge and their inverters switch together
  with the rest of the edge's logic
- the non-overlap delays rise at once (an nfet on ph1_rc and ph2_rc) and only their fall is
  delayed
- s1, the input switches and tr2 are one gate deep (nor2, nor2 and nor3 instead of a nand and an
  inverter)
- the quantizer's own RC-delayed clock is gone; it decides on the fall of ph2, holding each branch
  on its own capacitor (doc/notes/quantizer-hold.md)

| Change | Accepted (rejected) timepoints | Run |
| --- | --- | --- |
| before the rework | 37,137 (15,444) | 12-cycle copy of the dc deck (benches/accuracy/run.sp) at tt, schematic |
| the rework above | 35,851 (14,574) | same deck at tt, schematic |
| the rework, first integrator as extracted | 36,899 (15,112) | same deck at tt |
| regenerative pfet on each of the five RC delays, so its inverter snaps | 14,052 against 13,857 | 5-cycle copy at tt, schematic |

The rework saves 3.5 %, and the regenerative delays add 1.4 %, so they were not kept. The full
dc run at tt after the rework gave 3,285 accepted timepoints a cycle at 10.0 ms each with ten
ngspice runs sharing the eight cores, 84 minutes of wall time. The dc run at ss reached signoff's
90-minute limit under the same load.

To see which nodes set the step, each accepted step of cycles 3 and 4 of the 5-cycle run was
assigned to the node that moved most in it. The RC delay nodes take about 420 steps a cycle
(done1dd_rc and done2_rc, the two 5 ns break-before-make delays, about 180 of them), the ZCD
outputs and first stages about 370, and the inverters behind the delays about 270. The rest is
spread over the standard cells' internal nodes. Taking the two 5 ns delays out altogether (as a
measurement only, because they keep C3 from touching vcm and the island at once) saves 8 %
(12,724 timepoints on the 5-cycle run). Every distinct event of the sequence costs 20 to 50
steps, and a half cycle has about 30 of them in time order, so halving the count means halving the
events of the transistor-level sequencer. None of the changes tried comes near the 1,600
timepoints a cycle, so the item stays open in signoff/pending with 3,285 at tt as its best full-run
figure.

## Accuracy at the project's tolerances

`make accuracy` runs a 12-cycle copy of the dc deck at the project's tolerances and the same deck
with reltol 1e-5, chgtol 1e-14 and a 5 ns maximum step, and compares vx - vt at the end of every
transfer (20 an integrator) and the held states. At ss, on the design with the reworked phase
generator and the extracted first integrator, the ends agreed within 0.26 mV (first integrator)
and 0.12 mV (second), and the held states within 0.33 mV, against limits of 4 and 9 mV, the
scatter of doc/notes/simulator-tolerance.md. The run gave 3,141 timepoints a cycle against
21,018 for the reference, and took 32 minutes with eight other ngspice runs on the machine.
bypass=1 was not tried in this round.

## CI after the second round

In the CI run of 2026-12-23 the seven dc runs gave 3,151 to 3,335 accepted timepoints a cycle
(3,300 at tt, 3,312 at ss, 3,151 at ff) at 7.8 to 8.3 ms each, and the whole of `.ci/run` took
92.5 minutes on eight cores, against the 40 minutes this round aimed at.

## Third round: the solver and device bypass

ngspice here picks the Sparse 1.3 solver unless told otherwise, and evaluates every device at
every iteration. The [spice] options now add `klu bypass=1`. On a 5-cycle copy of the dc deck at
tt (two runs sharing the machine, `build/cost/` decks, not kept) the same 14,470 accepted
timepoints took 86.8 s as before, 66.1 s with bypass alone, 73.6 s with KLU alone and 57.0 s
with both, a 34 % cut in time with the timepoint count unchanged. Matrix load time fell from
56.6 s to 36.1 s and factor time from 17.7 s to 11.0 s.

Bypass skips a device whose terminal voltages moved less than the tolerances, so `make
accuracy` was run again at ss with the new options. The transfer ends agreed with the
reference within 0.25 mV (first integrator) and 0.18 mV (second), and the held states within
0.28 and 0.50 mV, against limits of 4 and 9 mV (ACCURACY PASS). The reference deck sets bypass=0
itself. The 12-cycle run took 37,412 accepted timepoints in 168 s.

The timepoint count is untouched, so the target of 1,600 a cycle is still missed. The time a
run takes falls by about a third.

About 29 % of the timepoints tried are rejected (5,900 of 20,400 on the 5-cycle copy). Raising
the Newton limit of a time step (itl4 = 40 in place of 10) left every count unchanged, 14,783
accepted and 6,001 rejected timepoints in 60 s against 59 s (build/cost/run3), so the rejections
come from the truncation-error test that trtol = 1 tightens, not from Newton failures.

## CI after the third round

In the CI run of 2026-12-24 (commit 1fe4f3e) the seven dc runs gave 3,116 to 3,325 accepted
timepoints a cycle (3,267 at tt, 3,325 at ss) at 3.94 to 4.05 ms each, about 35 minutes of
transient and 38 minutes with the post script's block runs and model. That run also carried the
model, test-count, logic and flow benches and the two new faults, and the whole of `.ci/run` took
52.5 minutes on eight cores (`make check` runs integrator1's configuration on one core beside
the main one). The target of 1,600 timepoints a cycle, 15 minutes at ss and CI under 45 minutes
are still missed, so the item stays in signoff/pending with these figures.

A second CI run on commit 32f4080 gave the same timepoint counts and figures at 5.05 ms a
timepoint, and `.ci/run` took 67.5 minutes, so the wall time of one design moves by a quarter
with the machine.

## Fourth round: where the timepoints go, and the sequencer rebuilt

To count the cost of each event, a 6-cycle copy of the dc deck at ss (the run.sp of `make
accuracy`, cut to 6 cycles, one thread, writing the sequencer's logic nets with wrdata) was run
before and after the rebuild of doc/notes/sequencer-rebuild.md, and `python3 -m measure.stepcost`
gave every accepted timepoint of cycles 3 to 6 to the cluster of events before it (events closer
than 60 ns merged). The runs are build/cost/prof/r_old (before), r_v6 (the rebuild with every
event merged into its trip) and r_v11 (the rebuild as kept).

| Cluster, in time order | Before (timepoints a half cycle) | All merged (r_v6) | As kept (r_v11) | Target |
| --- | --- | --- | --- | --- |
| phase edge: old phase off, gap, new phase on, first preset start | 629 | 536 | 678 | 270 |
| zcd rising inside a preset, when more than 60 ns after the edge | 62 | 44 | 43 | 30 |
| end of the first preset | 129 | 124 | 124 | 50 |
| first trip: done1, C1 off the island, ramp off | 334 | 404 (with the sample and the second preset start) | 269 | 120 |
| C3's sample and the second preset start | 202 (250 ns after the trip) | merged above | 343 (120 ns after the trip) | 80 |
| end of the second preset | 100 | 125 | 124 | 50 |
| second trip: done2, C3 parked, dumps | 348 | 305 | 284 | 150 |
| quiet steps at the 0.5 us maximum step | 54 | 55 | 55 | 50 |
| total | 1,858 (3,716 a cycle) | 1,591 (3,183 a cycle) | 1,921 (3,842 a cycle) | 800 (1,600 a cycle) |

The phase edge row adds the clusters that start at the fall of phase 1 and of phase 2, each of
which comes every other half cycle. The fully merged version took 14 % off the count of cycles 3
to 6, but it lost whole second transfers, put a kicked vo1 into C3's sample and failed `make
accuracy` (doc/notes/done2-latch-flip.md, doc/notes/sequencer-rebuild.md). Each fix gave back
an event: the 120 ns wait before C3's sample, and the second preset delay and the 120 ns delay
emptied at the phase edge. The kept version takes 3 % more timepoints a cycle than the old one
in this deck. Merging delays did not halve the cost of the events that remain: a trip still sets
off 30 to 40 gate transitions spread over a few nanoseconds, ngspice follows each with steps of
10 to 20 ps, and the analog nodes that the switches kick (islands, vo1, vo2, vtop, the ZCD
stages) relax over the next hundreds of nanoseconds at steps set by the truncation error.

Other levers, each on the same 6-cycle deck at ss:

| Change | Accepted timepoints (6 cycles) | Transfers | Run |
| --- | --- | --- | --- |
| baseline, before the rebuild | 18,019 | correct | build/cost/prof/r_old |
| trapezoidal method, trtol 1 | 13,026 (-28 %) | not checked | build/cost/prof/trap |
| trapezoidal method, trtol 1, merged rebuild | 9,524 | broken: second transfers ended up to 355 mV above the threshold | build/cost/prof/r_new2trap |
| gear with maxord 3 | 18,313 | ngspice kept order 2 | build/cost/prof/g3 |
| maximum step 2 us | 17,795 (-1.2 %) | correct | build/cost/prof/ms2 |
| reltol 3e-4, merged rebuild | 9,168 | broken: first transfers ended up to 334 mV above the threshold | build/cost/prof/r_rt3e-4 |
| reltol 5e-4, merged rebuild | 7,247 | broken, the same way | build/cost/prof/r_rt5e-4 |
| the rebuild as kept | 17,413 over the whole record (3 % more a cycle in cycles 3 to 6) | correct | build/cost/prof/r_v11 |

The trapezoidal method and a looser reltol both let the done latches and the ZCD trips go
wrong, as in doc/notes/simulator-tolerance.md, so the project keeps gear at reltol 1e-4 and
trtol 1. The target of 1,600 timepoints a cycle stays missed, and the item stays open in
signoff/pending with the figures of the CI run.

## Elapsed time against CPU time

The README's per-bench table sums ngspice's "Transient analysis time", which is elapsed time: a
small RC deck run on one core beside a busy loop on the same core printed 214.4 s of analysis
time, while `/usr/bin/time` counted 68 s user and 39 s system. In the CI run of commit 78f6f31
the sum over all runs came to 608.7 minutes, more than the 472 CPU minutes of the whole `.ci/run`;
that machine's /proc/stat, read after the run, counted 1,000,313 of its 4,855,633 ticks since
boot (three minutes before the run) as stolen by the host. The same netlists and the same
accepted timepoints took 77.6 minutes in the CI run of commit 0e2b113 and 90.9 minutes in that of
78f6f31. So the accepted timepoints are the machine-independent figure; the milliseconds a
timepoint say how fast the machine was during that run, steal included.
