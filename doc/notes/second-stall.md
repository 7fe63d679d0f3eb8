# Second transfer that never trips

A second transfer that never trips used to run to the phase edge, because its end, its dump (s2)
and its hold all waited for done2. The second common-mode loop then lost its feedback exactly
when vo2 sat on the sink's floor, and the phase edge ended the transfer while Cd2 could still
switch under tr2.

Fix: the stall timer (bias.spice) now also counts while the second ramp runs, on half its
capacitor, and its timeout sets done2 as it sets done1. A stalled second transfer so ends a fixed
time after its own ramp began, with its dump and hold. The first transfer sees both halves, which
brings its timeout from 21.8 us to about 15 us at ss, toward 1.3 times the 11 us done1 deadline.
The half that only the first transfer uses is emptied by its own switch whenever tr1 is low.

| Corner | First transfer's timeout | Second ramp's timeout | Run |
| --- | --- | --- | --- |
| tt | 12.5 us | 6.8 us | bias block bench, build/blk |
| ss | 15.2 us | 8.3 us | bias block bench at the crossings, build/blkc |
| ff | 10.2 us | 5.6 us | build/blkc |
| ss, low resistors and capacitors | 9.5 us | 5.2 us | build/blkc |
| ff, high resistors and capacitors | 16.4 us | 8.9 us | build/blkc |

The timer follows the core resistor and the MIM, like the ramps' capacitors, so its ratio to the
longest second ramp (about 4.5 us at ss in the dc runs) stays near its ss value. After a first
transfer stalled at ss, the second one still ends by about 15.2 + 0.4 + 8.3 = 24 us, well inside
the 39 us phase.
