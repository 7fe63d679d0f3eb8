# Cycle count of the model's block run

The model takes each integrator's transfer equation from one open-loop run of both integrators
(measure/transfers.py). Each branch of each integrator is fitted by least squares for its input
gain, DAC gain, zero-input step and leak over its transfers from cycle 2 to cycle 14, 13 of them.
In the first integrator 5 of them have no input, 4 a step of one sign and 4 a step of the other,
and both DAC levels occur in each group. The ZCD delays, ramp slopes and output levels are read
from the same run. CI makes this run 21 times, so we tried shorter counts.

We would have taken the shortest count at which, at tt, every figure of the fit moves by at most a
fifth of its spread over tt, ss and ff (the largest less the smallest of the three 14-cycle
values), and no branch's rms residual grows. The 14-cycle figures at the three corners are from
the model bench (`signoff sim signoff/addsepd.toml model --corner C`, folders
build/ci-cut/model_tt, model_ss and model_ff, commit 26516d9). The shorter runs are the same deck
ended after fewer cycles, on the header and netlist of build/ci-cut/model_tt. Run on those files
with 14 cycles (build/ci-cut/transfers_tt_14), the deck gives the bench's figures exactly.

| Figure | Spread over tt, ss, ff | 14 cycles (transfers_tt_14) | 13 cycles (transfers_tt_13) | Move in spreads |
| --- | --- | --- | --- | --- |
| g1u_p | 0.00020 | 0.25004 | 0.24958 | 2.31 |
| g1v_p | 0.00030 | 0.24829 | 0.24810 | 0.63 |
| drift1_p | 0.137 mV | 2.823 mV | 3.129 mV | 2.24 |
| leak1_p | 0.00205 | 0.01431 | 0.01513 | 0.40 |
| residual1_p | | 0.235 mV | 0.220 mV | |
| g1u_n | 0.00034 | 0.24889 | 0.24885 | 0.11 |
| g1v_n | 0.00027 | 0.24698 | 0.24697 | 0.06 |
| drift1_n | 0.176 mV | 1.777 mV | 1.857 mV | 0.45 |
| leak1_n | 0.00180 | 0.01057 | 0.01063 | 0.04 |
| residual1_n | | 0.265 mV | 0.276 mV | |
| g2u_p | 0.00608 | 0.50259 | 0.50136 | 0.20 |
| g2v_p | 0.00034 | 0.37352 | 0.37352 | 0.02 |
| drift2_p | 5.064 mV | -2.786 mV | -2.289 mV | 0.10 |
| leak2_p | 0.00156 | -0.00192 | -0.00365 | 1.11 |
| residual2_p | | 0.916 mV | 0.869 mV | |
| g2u_n | 0.01138 | 0.49156 | 0.49102 | 0.05 |
| g2v_n | 0.00135 | 0.37203 | 0.37201 | 0.01 |
| drift2_n | 4.202 mV | -3.414 mV | -3.005 mV | 0.10 |
| leak2_n | 0.00312 | 0.00435 | 0.00402 | 0.11 |
| residual2_n | | 0.567 mV | 0.579 mV | |
| vo1_cm | 7.1 mV | 0.9105 V | 0.9107 V | 0.02 |
| vo2_cm | 1.2 mV | 0.8928 V | 0.8929 V | 0.07 |
| zcd1_delay | 29.9 ns | 259.9 ns | 259.9 ns | 0.00 |
| ramp1_slope | 0.157 V/us | 0.279 V/us | 0.279 V/us | 0.00 |
| zcd2_delay | 43.4 ns | 198.3 ns | 198.4 ns | 0.00 |
| ramp2_slope | 0.182 V/us | 0.265 V/us | 0.265 V/us | 0.00 |

No shorter count passes. One cycle fewer moves the p branch's first-integrator input gain and
zero-input step by more than twice their corner spread, and both residuals of the n branch grow.
Shorter runs move more figures, and so does a 10-cycle pattern that starts the steps after two
cycles without input.

| Cycles | Run | Figures moved by more than a fifth of their spread | Largest move | Residuals that grew |
| --- | --- | --- | --- | --- |
| 13 | build/ci-cut/transfers_tt_13 | 7 | g1u_p, 2.31 spreads | residual1_n, residual2_n |
| 12 | build/ci-cut/transfers_tt_12 | 10 | drift1_p, 1.66 spreads | residual1_n |
| 10 | build/ci-cut/transfers_tt_10 | 17 | drift1_p, 5.30 spreads | none |
| 10, steps from cycle 3 | build/ci-cut/transfers_tt_10q2 | 16 | leak2_p, 4.88 spreads | none |

The cause is the fit's own scatter. In transfers_tt_14 the standard error of g1u_p is 0.0005 and
that of drift1_p 0.33 mV, against corner spreads of 0.0002 and 0.14 mV. Every gain, step and leak
of the first integrator but drift1_n has a corner spread of at most one and a half of its standard
error, so the corners differ by little more than the fit resolves. A run with fewer transfers
scatters more, so no shorter pattern can meet a criterion set by the corner spread. The ZCD
delays, ramp slopes and output levels hold within 0.4 of their spread in every run above, and it
is the four-parameter fits that need the transfers.

The scatter also reaches the judged rows. We ran the model bench's SNDR sweep with each run's
parameters and the bench's own floors, quantizer and noise. The 14-cycle run gives the bench's
figures again, and the SNDR peak at tt falls from 70.72 dB to 70.71, 70.61 and 70.42 dB at 13, 12
and 10 cycles, while its density over the dc window stays 0.742 (build/ci-cut/outcome_tt). The
fall at 10 cycles is as large as the margin of sndr_peak at ff (70.30 dB against 70).

The block run stays at 14 cycles with its pattern unchanged. The fits themselves refuse a branch
with fewer than 8 transfers (four unknowns) and an integrator with fewer than 4 ramps ended by its
ZCD, so 9 cycles is the least that the code takes, but every count below 14 moves the figures as
above.
