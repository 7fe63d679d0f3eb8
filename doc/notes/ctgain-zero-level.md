# ctgain measured steps from the vcm pin, not from the zero input

With the stiffer island divider (doc/notes/vtop-c3-coupling.md) the ctgain bench at tt gave a
gain error of 0.858 %, against 0.446 % before, with the p branch's gain at 0.2485 for the
positive step and 0.2522 for the negative one (build/run/ctgain_tt, and the same with bypass=0
in build/run/ctgain_tt_nobyp).

Cause: the divider now draws 1.8 uA from vcm through the bench's 1 kOhm, so the vcm pin sits
1.6 mV under the 0.9 V of the input sources, and the "zero" input reads +1.6 mV on both branches.
The fit took each step's size from the vcm pin (0.2266 and -0.2234 V) while the zero-input fit
had already put the 1.6 mV into the drift, so the drift was counted twice and the two step gains
split by about 0.4 mV over the step. The old divider's 0.18 uA left a tenth of that, which is part
of the 0.446 %.

Fix: measure/ctgain.py takes each step from the mean input of the transfers without a step. A
test with the zero input 1.6 mV off fails without the fix. On the same records the figures
become:

| Record | Before | After |
| --- | --- | --- |
| CI run of 2026-12-23, tt (old divider) | 0.446 % | 0.374 % |
| CI run of 2026-12-23, ss | 0.497 % | 0.430 % |
| CI run of 2026-12-23, ff | 0.401 % | 0.321 % |
| build/run/ctgain_tt (new divider) | 0.858 % | 0.150 % |

A fit of all transfers at once with a gain for each step sign gives the same figures within
0.03 %, so the two-step fit was kept.
