# Second transfer lost to a done2 latch that flipped

In the first build of the rebuilt sequencer, two half cycles of the 36-cycle cmfb run at
ss_passives_low had no second transfer at all, and cm_settle read 18 cycles against 16. The
block run of both integrators at ss lost one second transfer the same way, which made the fit
of the second integrator's p branch read a gain of 0.34 and a loss of 14 % a cycle.

A copy of the cmfb run that wrote out the sequencer's nets (build/dbg3) showed done2 rising
12 ns before done1, with set2_b steady high and every other input of the latch steady. tr2 then
never rose, because the window needs done2 low. done2's keeper had been changed to hold
whenever the phase is high, so the latch was bistable through the whole first transfer, and the
first ZCD's trip nearby let the simulator land it in its other state, as in
doc/notes/simulator-tolerance.md. In the old sequencer the keeper held only from the start of
the second transfer.

Fix: done2's keeper is nand(done2, done1), so the latch holds only inside the second window and
has no second state before it.
