# Differential to common-mode conversion in the second integrator

A late return of C3 once turned 5.5 % of the second integrator's differential swing into common
mode (doc/notes/island-cutoff-ss.md). The rebuilt sequencer parks C3 and Cd2 on fixed levels
between transfers (doc/notes/sequencer-rebuild.md), so neither carries a branch's level into the
other. The conversion asked for is under 0.4 %.

We read the conversion from the model bench's block run of both integrators
(measure/transfers.py): a differential input d reaches the p branch as g2u_p d/2 and the n branch
as -g2u_n d/2, so the common mode takes (g2u_p - g2u_n)/(g2u_p + g2u_n) of it. The same holds for
the DAC gains and, as half the difference, for the losses.

| Corner | g2u_p | g2u_n | Input conversion | DAC conversion | Loss difference / 2 | Run |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.5030 | 0.4948 | +0.82 % | +0.01 % | -0.03 % | build/model (designed loss 1 %) |
| ss | 0.4934 | 0.5058 | -1.24 % | -0.08 % | -0.17 % | build/model |
| ff | 0.5028 | 0.4987 | +0.41 % | +0.06 % | -0.16 % | build/model |

The input figures are over 0.4 % at tt and ss. The same fit on the old sequencer gave +1.11 %
at tt (g2u_p 0.5026, g2u_n 0.4916, doc/notes/block-run-cycles.md), and the fit's own scatter in
g2u is several tenths of a percent, so this run cannot show the conversion under 0.4 % either
way. The cmfb bench, which kicks the common mode directly, settles in the cycles given in the
README. The item stays open in signoff/pending.

## The CI run of commit 0e2b113

The same fit in the model bench of that CI run (build/signoff/addsepd/spec/model in its clone):

| Corner | g2u_p | g2u_n | Input conversion | DAC conversion | Loss difference / 2 |
| --- | --- | --- | --- | --- | --- |
| tt | 0.4971 | 0.4980 | -0.09 % | +0.04 % | -0.10 % |
| ss | 0.4947 | 0.5035 | -0.88 % | +0.12 % | -0.29 % |
| ff | 0.5022 | 0.4982 | +0.40 % | +0.06 % | -0.16 % |

spice/integrator2.spice and spice/sampler2.spice are the same as on commit c6b94cc; between the
two runs the phase generator (the s1 inverter of the input switch, the preset resistor from tr1),
the bias (timer halves joined) and the block run's start window changed. The tt figure moved from
+0.82 to -0.09 % and kept its sign at ss and ff, so the fit does not settle the question at the
0.4 % level either way. A direct measurement, not a fit of two gains from about six transfers
each, is what would show it.

## Measured in closed loop

`python3 -m measure.cmconversion` reads the dc runs' held second-integrator outputs over the 128
measured cycles and fits cm(k) = a cm(k-1) + c (d(k) - d(k-1)) + b, with cm the mean of the two
branches and d their difference, so c is the part of each cycle's differential step that lands in
the common mode; a test checks it on synthetic records with a known c. On the seven dc runs of
the CI run of commit 0e2b113, and the same to the last digit printed on those of the CI run of
commit 78f6f31 (`python3 -m measure.cmconversion` on its seven dc folders):

| Run | c | a | cm rms | Residual | d rms |
| --- | --- | --- | --- | --- | --- |
| tt | -0.14 % | 0.04 | 1.15 mV | 1.07 mV | 195 mV |
| ss | -0.87 % | 0.36 | 4.74 mV | 4.11 mV | 189 mV |
| ff | -0.22 % | 0.31 | 0.56 mV | 0.14 mV | 184 mV |
| tt samples 1 to 4 | -0.11 to -0.16 % | -0.10 to 0.06 | 0.88 to 1.28 mV | 0.78 to 1.22 mV | 183 to 190 mV |

So the conversion is under 0.4 % at tt, ff and in the four mismatch samples, and about 0.87 % at
ss, where the block-run fit also gave -0.88 %: at ss it is a property of the circuit, not of the
fit. At ss the residual is four times that at tt; an exploratory fit with the first integrator's
own common-mode step added explains about 0.3 of that step in the second integrator's common mode
(the expected path through C3) and leaves 3.6 mV, and a term in d squared leaves 3.8 mV, so most
of the movement at ss is still unexplained. The cause at ss has not been found, no circuit change
has been tried for it, and the item stays open in signoff/pending. cm_settle is 8 cycles at ss in
the same CI run.

Sorting the cycles by the lower of the two held outputs (`python3 -m measure.cmconversion
--by-level` on the same run folders) shows the shape of the movement (one ss cycle in 0.90 to
0.95 V left out of the table):

| Lower branch | Cycles at ss | cm against its mean, ss | tt | ff |
| --- | --- | --- | --- | --- |
| 0.60 to 0.65 V | 5 | -4.3 mV | -1.9 mV | -1.4 mV |
| 0.65 to 0.70 V | 14 | -4.1 mV | -0.9 mV | -0.9 mV |
| 0.70 to 0.75 V | 14 | -4.7 mV | -0.1 mV | -0.5 mV |
| 0.75 to 0.80 V | 17 | -4.7 mV | +0.3 mV | +0.1 mV |
| 0.80 to 0.85 V | 36 | +0.6 mV | +0.2 mV | +0.3 mV |
| 0.85 to 0.90 V | 41 | +4.9 mV | +0.3 mV | +0.4 mV |

At ss the common mode is about 9 mV lower when the lower branch sits under 0.80 V than when both
are within 0.05 V of the common mode (0.85 to 0.90 V). The n branch is the low one in 95 of the
128 cycles, because the 0.45 V input holds the difference positive, and the p branch never falls
much under 0.79 V, so this record cannot tell a level-dependent error of the held outputs (an
even-order one, the same in both branches) from one of the n branch alone. Either way the linear
fits above take a slice of it. The next step is a block run of the second integrator at ss that
reads each transfer's end against its start level (ramp slope, ZCD delay and overshoot against
vo2); the section below reads the model bench's block runs that way.

## The held output against the C4 voltage

The record above reads vo2 100 ns after each transfer ends. At that point vx2 and vo2 float
together on C4: the conveyor, Cl, C3's top and the CMFB's sense switch have all let go at done2,
so besides C4 the pair sees only junctions, gates and 36 fF of estimated wire load. Two
things happen after done2 that can move it. The CMFB's hold switch closes at the same edge, so
vt2 steps to the OTA's new output, and vt2 is also the gate of the ZCD's cascodes; and the ZCD's
output falls back over about 90 ns after the trip. Which of the two couples into vx2, or how
much each, was not separated; vo2 follows vx2 through C4, which keeps its charge.

Read from the block runs of the model bench at tt, ss and ff in the CI run of commit 78f6f31
(build/signoff/addsepd/spec/model/CORNER/blocks/transfers.txt, which save vo2, vx2, vt2 and tr2),
from 5 ns before each of the last 24 second transfers ends to 1 us after:

| Corner | vo2 moves by | vo2 - vx2 (the state) moves by |
| --- | --- | --- |
| tt | spread 12.5 mV | spread 1.1 mV |
| ss | -17.0 mV (held 0.45 V) to +11.7 mV (held 1.00 V), spread 28.6 mV | +0.7 to +5.3 mV, spread 4.6 mV |
| ff | spread 13.3 mV | spread 0.8 mV |

At ss the move of vo2 is not monotonic in the held level: it rises from -17 mV at 0.45 V to
+12 mV near 1.0 V and falls back to -6 mV at 1.33 V, an even-order shape that a
differential record turns into common mode, as in the table by level above. A copy of that block
deck run again outside signoff for 10 cycles with the CMFB, Cl, C3 and ZCD nodes saved
(build/probe_conv, not kept) shows the order of events at one transfer that ended at 0.947 V:
tr2 falls, the switch charge drops vo2 and vx2 by about 25 and 20 mV at once, hold2 rises in
the same nanosecond, vt2 climbs 14 mV toward the OTA's output over 50 ns, and vo2 and vx2 climb
by 31 and 23 mV over the next 110 ns, while vo2 - vx2 ends 1.7 mV above its value 12 ns
before the edge.

So most of the level-dependent common mode in the held vo2 at ss is a shift of the floating
pair, which the next transfer does not see: the branch is preset and ramped again, and only C4's
charge carries over. The part that does reach the state is the spread of vo2 - vx2, 4.6 mV at
ss, which peaks near 1.0 to 1.1 V. What that gives for the conversion of the state in closed
loop is not yet measured: the dc bench now also saves vx2 and vt2 (the same run gives the same
timepoints and values to the last digit with or without them, checked outside signoff on a
copy of the ss dc deck cut to two cycles), and `python3 -m measure.cmconversion --state` reads vo2 - vx2 at the held instants
from a dc run folder. No circuit change has been made for this. The quantizer does read vo2
itself, so the floating shift reaches its decisions, but there it is an error at the loop's
output, shaped by both integrators.

## The C4 voltage in closed loop

The CI run of commit 59eae72 saved vx2 in its seven dc runs (its timepoints and held vo2 figures
are those of the CI run of 78f6f31 to the last digit printed). `python3 -m measure.cmconversion
--state` on its dc folders:

| Run | c, held vo2 | c, vo2 - vx2 | a | cm rms | Residual |
| --- | --- | --- | --- | --- | --- |
| tt | -0.14 % | +0.02 % | 0.16 | 0.82 mV | 0.81 mV |
| ss | -0.87 % | +0.07 % | 0.20 | 1.77 mV | 1.70 mV |
| ff | -0.22 % | -0.01 % | 0.56 | 0.14 mV | 0.11 mV |
| tt samples 1 to 4 | -0.11 to -0.16 % | -0.03 to +0.01 % | 0.03 to 0.18 | 0.63 to 0.75 mV | 0.62 to 0.73 mV |

(a, cm rms and residual in this table are those of the C4 voltage.) The state converts under
0.1 % of each differential step at every corner and sample, and its common mode at ss moves by
1.77 mV rms against 4.74 mV for the held vo2. The 0.87 % at ss belongs to the held output, not to
what the integrator carries from cycle to cycle. The item stays open in signoff/pending, with both
figures, because the quantizer does read the held vo2.
