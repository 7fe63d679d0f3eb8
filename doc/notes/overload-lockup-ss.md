# Second integrator locked in a clipping cycle after a large common-mode upset at ss

The first cmfb bench kicked both common-mode loops hard (0.35 uA and 0.1 uA for 1 us into their
integrating capacitors). At ss this threw the second integrator's common mode 0.77 V off, its p
branch hit the ramp sink's floor, and from then on its transfers alternated between a clip at vdd
(1.66 V) and the floor (0.24 V), a period-2 cycle the loop never left in the 40 cycles run. The n
branch and the first integrator settled normally. At tt and ff the same kicks settled in 8 and 9
cycles.

Cause: an upset that large takes the second integrator out of its range, and once it clips both
ways the second-order loop has a stable large cycle. Nothing in the design detects that and
restarts the integrators.

Fix for the bench: the kicks are now sized for the 0.25 to 0.4 V upset the cm_settle row asks
for (0.28 uA and 0.1 uA). The overload itself stays open: recovery from overload is part of the
1.0 V step test on the model and the transistors (design review R8), which is not built yet.

The second kick started at 0.05 uA and was raised to 0.07 and then 0.1 uA, because at ss it moved
the second common mode by only 227 and 243 mV, under the 0.25 V error that the row starts from.
The kick lands in phase 1 and mostly moves the n branch, so the common mode takes half of it.
At 0.1 uA the second loop moves by 294 mV at ss and settles in 6 cycles without clipping.

The same two kicks no longer lock the loop in the design as it stands. At ss they move the
common modes by 462 and 343 mV and both settle in 6 cycles, and single kicks that move either
common mode by more than 0.9 V settle too (doc/notes/overload-recovery.md).
