# Model common mode runs away

The real-number model updates each branch's states on their own, and only the quantizer couples
the branches, through their difference. Nothing acts on the branch mean, so any common-mode input
is integrated in x1 and then again in x2, without bound. In the ideal model the states are only
limited at about ±1000 V, and once x2 reaches that limit the differential path breaks.

We saw this in two runs of the committed model. With a 0.45 V peak common-mode sine at 50 Hz and
no differential input (`python3 -m measure.sweep --out build/spectrum/ideal --measure
common-mode`), the stream held its idle pattern for about 410 cycles and then carried a
full-scale tone, which reads as -6 dB of rejection at every frequency from 1 to 100 Hz. The
sine testbench also gives the loop a small common mode of its own, because the two branches are
sampled half a cycle apart. Starting the sine at phase 0 keeps that drift under the limit over
one record, but a copy of tb_sine that starts the sine at another phase drove x2 to the limit
within the record, and the SNDR at -1.75 dBFS fell to about 49 dB with 10 dB of scatter over
36 phases. With fitted parameters an equal zero-input transfer in both branches drifts the same
way, and at the 17 mV a cycle of the first integrator's overshoot x1 would reach the top of the
conveyor range (about 0.7 V above its level) in about 40 cycles. That is a calculation, not a run.

## Fix

The model needs each integrator's common-mode loop. In a copy we added, at the end of phase 2,
after the n branch's transfers, a correction that takes 0.6 times the branch mean (the CMFB's
gain per cycle in the landed design) off both branches of each integrator. The differential is
untouched, so at phase 0 the copy's stream at -1.75 dBFS is bit for bit the committed model's.
Its common-mode rejection matched the half-cycle sampling skew, -20 log10(2 sin(pi f / 2 fs)),
within 0.06 dB.

| Frequency (Hz) | Rejection, copy (dB) | Sampling skew (dB) |
| --- | --- | --- |
| 0.49 | 78.43 | 78.43 |
| 0.98 | 72.41 | 72.41 |
| 2.00 | 66.17 | 66.17 |
| 4.98 | 58.26 | 58.26 |
| 10.01 | 52.19 | 52.19 |
| 20.02 | 46.17 | 46.17 |
| 50.00 | 38.20 | 38.22 |
| 100.00 | 32.14 | 32.20 |

Both changes are now in model/: each integrator's loop takes 0.6 of its common mode out once a
cycle (cm_gain1 and cm_gain2, the CMFB's designed gain, not a block-run figure), and tb_sine
starts the sine at a phase set by the seed. The model bench prints cmrr_50hz_db at each corner,
39.1, 39.1 and 38.7 dB at tt, ss and ff (build/run/model_tt and build/run/model_ssff). Below
10 Hz the fitted model's rejection levels off near 51 dB, where the two branches' different input
gains in the block run (0.2500 and 0.2489 at tt) turn common mode into differential.
