# Second-integrator input gain lost to vtop

The model's block run (both integrators in open loop from a bit pattern, measure/transfers.py)
fitted the second integrator's input gain at 0.31 on the p branch and 0.40 on the n branch,
against C3/C4 = 0.5, while its DAC gain came out at 0.375 as designed (tt, 14 cycles,
build/scratch/t3). The ctgain bench never saw this, because its stand-in for C3 has its top
plate on vcm.

Cause: C3's bottom plate tracks vo1 through the preset and the ramp of the first transfer while
its top plate sits on vtop. About 0.47 uA of ramp current (1.5 pF at 0.31 V/us) flowed into vtop,
whose divider had a 380 kOhm source resistance and a 0.76 us time constant at tt. The ramp ends
after 1.5 to 3 us, so vtop was still moving when C3 sampled, by an amount that depends on how
long the ramp ran and so on vo1 itself. Probed at C3's sampling instant, vtop read 0.749, 0.788
and 0.814 V for vo1 = 0.910, 1.123 and 1.221 V (build/scratch/p1), so the sample lost about a
fifth of vo1.

Fix: the divider moves into its own cell (spice/islandref.spice) with 23 kOhm units in place of
232 kOhm. Its source resistance is 38 kOhm and its time constant about 76 ns at tt, so the ramp
current's offset (about 18 mV) settles within each ramp and is the same for every transfer. The
divider now draws about 1.8 uA from vcm into vrefn instead of 0.18 uA. With that change the same
block run fits 0.502 and 0.496 at tt and 0.505 and 0.500 at ss, with DAC gains of 0.372 to 0.374
and 0.3 to 0.7 mV rms residuals (build/scratch/v1 and v1ss, the divider units set to l=25 in the
deck). Transfers whose held output sat on a rail are left out of those fits.

The same block run shows a leak of the first integrator's state of about 1.1 % (p) and 0.9 %
(n) a cycle at tt and ss, where the 21-cycle ctgain bench gives -0.3 %. The likely cause is C3
returning to track vo1 at done2, which moves the floating first-integrator output and, through
the island's parasitic capacitance, part of C2's charge. It is not mended here; the model carries
the measured leak, so its effect shows in the model's SNDR.

In the CI run of 2026-12-24 with the new divider, the model bench's block runs fit the second
integrator's input gain at 0.491 to 0.509 over the three corners. cm_settle rose from 6 cycles
at every corner to 9, 8 and 9 at tt, ss and ff, set by the second integrator's loop (the first
settles in 4 at tt), still within the 16 of the row. The cause of that slower settling was not
looked into.

## The leak mended

The cause was C3 returning to track vo1 at done2 while vo1 floated on C2 and the first island.
The rebuilt sequencer (doc/notes/sequencer-rebuild.md) parks C3 from done2 to the next gap, its
top on vtop and its bottom on vcm, with Cd2's bottom on vcm too, so nothing touches vo1 once the
first transfer has ended. ctgain now loads the first integrator with the second integrator's own
sampler (spice/sampler2.spice), so it sees the same switch network as the modulator.

The model bench's block runs (`signoff sim signoff/addsepd.toml model --corner tt,ss,ff`, folder
build/model, designed loss 1 %) fit these first-integrator leaks a cycle:

| Corner | p branch | n branch |
| --- | --- | --- |
| tt | -0.12 % | +0.12 % |
| ss | -0.06 % | +0.03 % |
| ff | +0.03 % | -0.01 % |

Against 0.9 to 1.5 % before. Runs of the same bench on the two earlier loss sizes fit -0.06 to
+0.07 % at tt (build/model_l05 and build/model_l07), so the tt figures above scatter by about
0.1 % from run to run, about the precision of a 13-transfer fit of the leak, and their signs
differ between the branches.

The CI run of commit 0e2b113 (the preset resistor from tr1, the input switch after s1) fits
+0.06 and -0.08 % at tt, -0.06 and +0.04 % at ss and +0.03 and -0.01 % at ff (p and n), and its
ctgain runs hold 100.035, 99.907 and 99.960 % of the state a cycle, so both methods now give at
most 0.1 % at every corner in the same run. The tt fit is still within about 0.1 % of the fit's
run-to-run scatter, so the first integrator's leak is bounded at about 0.1 % and not resolved
below that.
