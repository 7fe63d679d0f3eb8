# Latch flips and misplaced ZCD trips at default tolerances

With ngspice's default tolerances (reltol 1e-3, trtol 7) the whole modulator ran, but some
transfers ended while the ZCD still read vx above the threshold, and others ended hundreds of
nanoseconds late. Saving every node around one such event showed the done latch (a NAND3 and a
NAND2 of the standard cells) switching to its other stable state within one 22 ns step, with all
its inputs steady. The cells' internal nodes carry almost no capacitance, so the charge-based
truncation check lets such a jump through, and the Newton iteration can land in either state of
the latch. The ZCD's first-stage output node is small in the same way, so its trip time was
placed loosely too.

We judged each setting by the island voltage against the threshold at the end of every transfer
(20 transfers an integrator). A correct run ends every transfer about
60 mV (first integrator) and 49 mV (second) below the threshold, the ZCD overshoot. The
transfer-by-transfer comparison was against a run with reltol 1e-5, vntol 1e-7 and a 5 ns
maximum step.

| options | first integrator, vx - vt at done (mV) | second | run time |
|---|---|---|---|
| default | -81 to +95 | -220 to +59 | 40 s |
| reltol 1e-4 | -47 to +76 | -135 to +99 | 89 s |
| gear, reltol 1e-4 | +2 to +69 | -277 to +84 | 106 s |
| gear, trtol 1 | -59 to +66 | -47 to +37 | 107 s |
| gear, chgtol 1e-16 | -44 to +54 | -5 to +94 | 113 s |
| gear, reltol 1e-5 | -61 to -57 | -53 to -44 | 241 s |
| gear, reltol 1e-4, trtol 1 | -61 to -57 | -53 to -44 | 212 s |

The runs were 12-cycle copies of the dc deck at tt on one core.

Fix: every bench runs with method=gear, reltol=1e-4 and trtol=1 ([spice] options in
signoff/addsepd.toml). Extra capacitance on the latch nodes (20 fF) and on the ZCD's first stage
(50 fF) was tried and did not make the default tolerances safe, and the 50 fF slowed the ZCD past
the fixed preset. The cost of the tighter tolerances is in the README.
