# vtop after a stalled first transfer

vtop is the top-plate bias that C1 and C3 sample. It comes from a 380 kOhm divider node with
2 pF of decoupling, so its time constant is about 2.3 us (2.9 us at ss). A stalled first ramp
is ended by the stall timer late in the phase, and C1's top plate then returns from an island
that is far from the threshold, which kicks vtop. C1 samples vtop again when the phase ends, so
the worry was that too little of the phase is left for vtop to settle.

## What the record shows

In normal running vtop is kicked in every phase, by about +150 mV when the preset lifts vo1 and
C3's bottom plate with it, and by up to -300 mV while vo1 ramps back. It is back within 1 mV
about 14 us into the phase, so C1 sees it within 0.03 mV of its level at every phase end of the
overload run (run overload1, below). Because vo1 returns to its held value before C3 samples,
most of that charge comes back too, and this kick is part of every dc run.

The 1.0 V step does not stall the first ramp at ss (no timer trip in 184 cycles). The stalls
come in the 0.9 V common-mode upset of the first integrator (run cmup1c, kick1 = 0.7 uA, ss),
where vo1 is pinned at ground in both transfers of the kicked cycle. The timer tripped 21.8 us
into each phase, about 17 us before the sample.

| Phase | Kick after the trip | vtop 4 us later | Offset at C1's sample | Next cycle's offset |
| --- | --- | --- | --- | --- |
| 1 | -405 mV | -62 mV | -3.32 mV | -0.06 mV |
| 2 | -135 mV | -21 mV | +0.47 mV | -0.02 mV |

The second transfer of the same phase kicks vtop again (-137 mV 8 us after the first trip), which
is why the offset at the sample is larger than one time constant alone would give.

## What it does to the state

A sample offset of dv on C1 puts C1/C2 times dv on that branch's state, so the worst case moves
vo1 by 0.83 mV once. That transfer is already clipped at ground, about 0.9 V away from where the
loop holds its common mode, and by the next cycle vtop is within 0.06 mV again. The first common
mode took 13 cycles to settle in that run, set by its own loop.

## A late second transfer

The upset of the second loop (run cmup2c, kick2 = 0.45 uA, ss) gave a larger offset without any
stall of the first transfer. In the kicked cycle vo2 runs down to ground in both transfers, the
second transfer of phase 1 ends late, and C3 returns to vtop from an island far from the
threshold. vtop was still 101 mV low 2 us before the phase end, and C1 sampled it 44.9 mV low
(5.6 mV in phase 2 of the same cycle). That puts about 11 mV on the p branch of vo1 once. In
every later cycle the offsets were under 0.06 mV, the first integrator stayed inside its range
(0.79 and 1.03 V in the next cycle), and both loops settled in 14 cycles.

So vtop does not stop the recovery in either case, and we leave it as it is. The one-cycle
error after a late second transfer is a few percent of full scale, in a cycle in which the
second integrator is already clipped. Stiffening vtop would need a lower divider impedance,
which costs reference current, or more decoupling, and was not tried.

## After the stiffer divider

The island divider now has a 38 kOhm source resistance (doc/notes/vtop-c3-coupling.md). In the
cmupset runs at ss on that design vtop moved by 0.049 and 0.040 mV, and by 0.023 mV in the
overload run (doc/notes/overload-recovery.md), against 3.3 and 44.9 mV above.
