# Cycle count of the ctgain bench

The ctgain bench runs the extracted first integrator with its bias, its phase generator and the
second integrator's input sampler at reltol 1e-5 without device bypass. Its 21 cycles are two
reset cycles, three to settle, eight without input and four with each step sign. CI makes this run
five times (tt, ss and ff in signoff/addsepd.toml, tt in signoff/integrator1.toml), so we tried
shorter patterns.

## Shorter patterns

The fits skip the transfers before cycle 4 (FIRST_FITTED_CYCLE) and need at least four transfers
of each kind on each branch (LEAST_TRANSFERS). The two step windows hold four already, so only
the window without input can be cut, from eight transfers down to four.

With 17 cycles the window without input holds cycles 4 to 7 and the steps come four cycles
earlier. That is one whole period of the bit pattern, so every cycle up to the first step sees the
same bits as in the 21-cycle deck. With 20 cycles the window holds seven transfers, and the bit
pattern was counted from two cycles before the first step, so that each step window sees its bits
in the same order as before. A second 20-cycle deck kept the count from reset.

## Criterion

We would take the shortest count at which, at tt, ss and ff, gain_error_pct (the ct_gain_error
row) moves by at most 0.02 points and held_pct by at most 0.03 points against the 21-cycle run,
and none of the six fit residuals grows by more than 10 %. measure/ctgain.py prints them in mV.
For each branch they are the rms misfit of the zero-input fit over the transfers without input,
and of each step gain over the transfers of its sign. Each is taken over its degrees of freedom
(transfers less fitted parameters, three for the zero-input fit and one for a step gain), because
a fit with fewer spare transfers would otherwise look tighter than it is.

## Results

The runs are `signoff sim signoff/addsepd.toml ctgain --corner C` on an export of commit 636bb18,
each deck in its own copy, in the folders named below under build/ctgcut/636bb18. The bench's
circuit is the same at 98f3be6, and later commits changed the phase generator. Timepoints are from
ngspice's rusage lines.

| Figure at tt | 21 cycles | 17 cycles | 20 cycles |
| --- | --- | --- | --- |
| gain_error_pct | 0.0267 | 0.0262 | 0.0198 |
| held_pct | 100.034 | 100.034 | 99.973 |
| residual_p_zero_mv | 0.0224 | 0.0352 | 0.0182 |
| residual_p_pos_mv | 0.0246 | 0.0244 | 0.0162 |
| residual_p_neg_mv | 0.0318 | 0.0320 | 0.0324 |
| residual_n_zero_mv | 0.0098 | 0.0180 | 0.0115 |
| residual_n_pos_mv | 0.0274 | 0.0279 | 0.0297 |
| residual_n_neg_mv | 0.0214 | 0.0233 | 0.0300 |
| accepted timepoints | 117,450 | 94,081 | 110,629 |
| run folder | c21/spec/ctgain/tt | c17/spec/ctgain/tt | c20/spec/ctgain/tt |

| Figure at ss | 21 cycles | 17 cycles | 20 cycles |
| --- | --- | --- | --- |
| gain_error_pct | 0.3446 | 0.3447 | 0.3346 |
| held_pct | 99.905 | 99.904 | 100.150 |
| residual_p_zero_mv | 0.1098 | 0.1745 | 0.1703 |
| residual_p_pos_mv | 0.1363 | 0.1359 | 0.2288 |
| residual_p_neg_mv | 0.2115 | 0.2098 | 0.2120 |
| residual_n_zero_mv | 0.0692 | 0.1062 | 0.1988 |
| residual_n_pos_mv | 0.1113 | 0.1145 | 0.1617 |
| residual_n_neg_mv | 0.0800 | 0.0797 | 0.2253 |
| accepted timepoints | 118,028 | 94,491 | 110,583 |
| run folder | c21/spec/ctgain/ss | c17/spec/ctgain/ss | c20/spec/ctgain/ss |

| Figure at ff | 21 cycles | 17 cycles | 20 cycles |
| --- | --- | --- | --- |
| gain_error_pct | 0.0750 | 0.0915 | 0.0792 |
| held_pct | 99.960 | 99.954 | 99.985 |
| residual_p_zero_mv | 0.0139 | 0.0024 | 0.0156 |
| residual_p_pos_mv | 0.0126 | 0.0145 | 0.0043 |
| residual_p_neg_mv | 0.0455 | 0.0473 | 0.0409 |
| residual_n_zero_mv | 0.0196 | 0.0117 | 0.0212 |
| residual_n_pos_mv | 0.0320 | 0.0338 | 0.0354 |
| residual_n_neg_mv | 0.0243 | 0.0277 | 0.0290 |
| accepted timepoints | 112,862 | 90,347 | 106,870 |
| run folder | c21/spec/ctgain/ff | c17/spec/ctgain/ff | c20/spec/ctgain/ff |

No shorter count meets the criterion. At 17 cycles the judged figures hold, with the largest move
0.017 points of gain error at ff, but the zero-input residuals grow by 53 to 83 % at tt and ss, and
two step residuals by 14 and 15 % at ff. Without input each transfer misses the fit by about as much
as in the 21-cycle runs, a ripple that changes sign from cycle to cycle (on the p branch about 0.02
mV at tt and 0.09 mV at ss). Four transfers against three unknowns leave one spare transfer instead
of five, which alone makes the residual 1.58 times larger. A plain rms over the transfers, without
that correction, still grows by 16 % on the n branch at tt (0.0078 to 0.0090 mV).

At 20 cycles the judged figures move more, held_pct by 0.061 points at tt and 0.245 at ss.
Counting the bits from the first step changes the levels of the settling cycles, and the p branch's
state then sits about 0.11 V lower through the whole run, so the fits see other transfers than
the 21-cycle deck. Counting them from reset keeps those cycles but starts each step window at
another point of the pattern, and at tt the gain error went from 0.027 to 0.098 % (c20b, 112,818
accepted timepoints). 18 and 19 cycles leave five and six transfers without input, whose residual
over two and three spare transfers is 1.25 and 1.12 times that over five for the same misfit, so
they were not run.

The same 17-cycle pattern was tried on two earlier designs. On commit 91096b3 at tt it moved
gain_error_pct from 0.0826 to 0.0848 %, and the zero-input residuals grew by 57 and 44 %
(build/ctgcut/91096b3/c21 and c17). On commit d317b4f, whose 21-cycle runs read 2.19 to 2.76 %
(build/ctgcut/d317b4f/c21), it moved gain_error_pct by 0.035 points at ss and 0.16 at ff
(build/ctgcut/d317b4f/c17ssff).

The bench stays at 21 cycles with its pattern unchanged. It now prints ngspice's rusage lines, so
that a run's log gives its accepted and rejected timepoints. The 17-cycle deck would have saved a
fifth of them.
