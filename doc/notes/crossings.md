# Crossings of the specification's ranges

The specification's corners pair slow transistors with high passives at low supply and cold (ss)
and fast transistors with low passives at high supply and hot (ff). The crossings take one range
the other way: the supply (ff_lowv_hot) or the passives (ss_passives_low, ff_passives_high). They
are run once outside CI, and the ss corner itself stands for the slow-and-cold crossing.
crossings/addsepd.toml adds the other three and takes in every bench of
benches/blocks/blocks.toml and signoff/addsepd.toml.

| Corner | Transistors | Supply | Temperature | R and C |
| --- | --- | --- | --- | --- |
| ss | ss | 1.71 V | -20 C | high |
| ff_lowv_hot | ff | 1.71 V | 85 C | low |
| ss_passives_low | ss | 1.71 V | -20 C | low |
| ff_passives_high | ff | 1.89 V | 85 C | high |

Each block's shortest bench is run at all four: startup (bias lines with the modulator's loads),
ctgain (first integrator, extracted), cmfb (second integrator and both common-mode loops) and the
five block benches. `make crossings` runs the whole set with two ngspice runs at a time. The runs
below were made one bench and corner at a time, each as

    signoff sim crossings/addsepd.toml BENCH --corner CORNER --samples 0 --out build/cross/BENCH-CORNER

on the design of commit 80d5810 (the vbn shield of doc/notes/vbn-kick.md and the cmfb kick on the
extracted net of doc/notes/cmfb-kick-extracted.md). The runs at ss_passives_low marked below were
repeated after the preset was lengthened (doc/notes/preset-passives-low.md), which is the design
as committed now. Two or three runs shared the machine's eight cores with other jobs (load
average near 10), and the wall times are for those conditions. No deck of this set prints rusage, so the timepoints a cycle below are ngspice's data
rows (every accepted timepoint is stored) divided by the cycles simulated.

## Rows of the specification

| Bench | Row | Limit | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- | --- | --- |
| startup | bias_startup (settle_us) | at most 50 us | 15.8 | 12.6 | 13.4 | 14.8 |
| ctgain | ct_gain_error (gain_error_pct) | at most 1 % | 0.497 | 0.445 | 0.620 (preset 320 ns) | 0.360 |
| cmfb | cm_settle (settle_cycles) | at most 16 cycles | 6 | 6 | 6 (preset 320 ns) | 7 (kick of the crossing) |

Every row holds at every crossing. cm_settle at ss_passives_low was missed (24 cycles, not
settled) until the preset was lengthened, and at ff_passives_high the bench's own kick was too
small to give a figure. Both are described under cmfb.

### startup

| Figure | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- |
| settle_us | 15.8 | 12.6 | 13.4 | 14.8 |
| vbn_us, vbp_us, vbnc_us | 14.1, 12.4, 15.8 | 11.2, 10.2, 12.6 | 11.9, 10.9, 13.4 | 13.0, 11.2, 14.8 |
| ifinal_na, ipfinal_na | 80.6, 81.8 | 123.5, 118.4 | 109.3, 111.7 | 93.9, 89.4 |
| vbnc_v | 0.834 | 0.813 | 0.877 | 0.768 |
| wall time | 96 s | 82 s | 97 s | 75 s |

Before the shield the same bench gave 88.1 us at all four corners (doc/notes/vbn-kick.md).
In every run the cascode line vbnc is the last to settle.

### ctgain

| Figure | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- |
| gain_error_pct | 0.497 | 0.445 | 0.619 (0.620 with preset 320 ns) | 0.360 |
| gain_p_pos, gain_p_neg | 0.24987, 0.25124 | 0.25023, 0.25111 | 0.24940, 0.25155 | 0.25021, 0.25090 |
| gain_n_pos, gain_n_neg | 0.25014, 0.24993 | 0.25043, 0.25046 | 0.25000, 0.25008 | 0.25041, 0.25032 |
| dac_gain_p, dac_gain_n | 0.24908, 0.24879 | 0.24920, 0.24928 | 0.24873, 0.24838 | 0.24918, 0.24928 |
| held_pct | 100.24 | 100.25 | 100.20 | 100.22 |
| offset_mv | -1.51 | -2.28 | -0.92 | -1.95 |
| vx1_peak_v, vx1_min_v | 1.188, 0.439 | 1.429, 0.501 | 1.171, 0.434 | 1.520, 0.527 |
| timepoints a cycle | 5,450 | 4,930 | 5,260 | 5,290 |
| wall time | 717 s | 585 s | 555 s | 615 s |

The first runs at ff_lowv_hot and ff_passives_high, made before the shield, gave 0.441 % and
0.360 %, so the shield does not move the gain.

### cmfb

| Figure | ss | ff_lowv_hot | ss_passives_low, preset 320 ns | ff_passives_high, kick of the crossing |
| --- | --- | --- | --- | --- |
| settle_cycles | 6 | 6 | 6 | 7 |
| cm1_step_mv, cm1_cycles | 319, 4 | 383, 4 | 499, 3 | 329, 4 |
| cm2_step_mv, cm2_cycles | 283, 6 | 364, 6 | 413, 6 | 359, 7 |
| cm1_level_v, cm2_level_v | 0.905, 0.898 | 0.906, 0.899 | 0.907, 0.901 | 0.906, 0.899 |
| timepoints a cycle | 3,260 | 2,950 | 3,180 | 3,120 |
| wall time | 1,127 s | 963 s | 1,092 s | 776 s |

The bench kicks each loop with a fixed charge (kick1 and kick2, 0.28 and 0.1 uA for 1 us). How far
that throws the common mode depends on the corner: 229 mV (first loop) at ff_passives_high,
319 mV at ss, 383 mV at ff_lowv_hot and 498 mV at ss_passives_low. At ff_passives_high 229 mV
is under the 0.25 V error that the row starts from, so the post script gave no figure (run
cmfb-ff_passives_high, 868 s). That corner now carries kick1 = 0.378u and kick2 = 0.135u in
crossings/addsepd.toml, which give 329 and 359 mV and settle in 7 cycles (run with
`--at` and the same currents, 776 s).

At ss_passives_low the first integrator fell into a clipping cycle after the kick and never
settled, with the bench's own kick (0.50 V, 24 cycles, 908 s) and with kicks of 0.29 V (24 cycles,
991 s) and 0.23 V (no figure, 790 s). The cause was a preset that the low resistors and
capacitors shortened to 167 ns, too short for a slow lift at ss to flip the ZCD. With the preset
resistors lengthened the bench's own kick settles in 6 cycles. The runs and the cause are in
doc/notes/preset-passives-low.md.

The first cmfb run at ff_lowv_hot, made before the kick reached the extracted net, gave no figure
(cm1 moved 4 mV, doc/notes/cmfb-kick-extracted.md).

## Block benches

None of these benches is in CI, so the ss corner was run too. They face no row of the
specification. Each has its own checks, listed with the figures.

### bias

| Figure | Check | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- | --- |
| iunit_na, iunitp_na | | 80.5, 81.9 | 123.4, 118.4 | 109.2, 111.7 | 93.9, 89.2 |
| icasc_na, vcasc_v | | 70.5, 0.199 | 113.2, 0.273 | 96.8, 0.223 | 85.4, 0.248 |
| ibias_ua | | 0.304 | 0.465 | 0.405 | 0.385 |
| timer_us | over 11 us (done1 budget) | 21.7 | 14.6 | 13.6 | 23.5 |
| treset_ns, tclear_ns | inside the 30 ns gap | 3.55, 0.51 | 3.65, 0.30 | 3.32, 0.53 | 3.65, 0.29 |
| wall time | | 4 s | 4 s | 3 s | 4 s |

The timer goes as R times C, so it spans 13.6 to 23.5 us across the crossings against 21.7 us at
ss. The shortest still clears the first transfer's budget of 11 us. The longest leaves about 15 us
of the phase for the second transfer after a stalled first one, which needs about 3 us at ff.

### zcd

| Figure | Check | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- | --- |
| delay_us | under 0.2 us | 0.087 | 0.120 | 0.087 | 0.131 |
| overshoot_mv | under 50 mV | 27.3 | 31.6 | 27.3 | 34.7 |
| preset_us, ramp_us | | 0.100, 2.67 | 0.102, 3.20 | 0.100, 2.67 | 0.115, 3.76 |
| izcd_na | | 413 | 355 | 413 | 359 |
| slope_v_us, vx_peak_v | | -0.311, 1.735 | -0.262, 1.736 | -0.311, 1.735 | -0.262, 1.880 |
| wall time | | 3 s | 3 s | 3 s | 2 s |

The bench biases the conveyor from ideal 100 nA sources and uses ideal capacitors, so it sees
only the transistor corner, supply and temperature, and ss and ss_passives_low give the same figures.

### phasegen

The bench was brought up to date with the phase generator before these runs. The qclk port is
gone, the stand-in quantizer output follows the ph2 fall, and decide_ns and decide_margin_ns
(clk rise to ph2 fall, and ph2 fall to the next ph1 rise) replace the qclk figures.

| Figure | Check | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- | --- |
| gap_ns | over 0 | 37.7 | 25.6 | 23.4 | 41.3 |
| decide_ns | | 0.7 | 0.3 | 0.7 | 0.2 |
| decide_margin_ns | over the quantizer's tdec_ns | 38.0 | 25.7 | 23.6 | 41.4 |
| bbm_violations | 0 | 0 | 0 | 0 | 0 |
| glitches | 0 | 0 | 0 | 0 | 0 |
| dac_errors | 0 | 0 | 0 | 0 | 0 |
| timeout_window_us | | 15.11 | 15.11 | 15.11 | 15.10 |
| iphase_ua | | 0.135 | 0.298 | 0.107 | 0.773 |
| timepoints a cycle | | 17,700 | 17,500 | 17,700 | 17,600 |
| wall time | | 175 s | 206 s | 228 s | 188 s |

The ss_passives_low run repeated with the 320 ns preset gave the same figures (268 s).

The non-overlap gap follows the res_high_po and MIM corners, so it is shortest at
ss_passives_low (23.4 ns). It still leaves ten times the quantizer's decision time before ph1
rises and the StrongARM precharges.

### quantizer

| Figure | Check | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- | --- |
| errors | 0 | 0 | 0 | 0 | 0 |
| sweeps_out_of_range | 0 | 0 | 0 | 0 | 0 |
| errors_edge | | 3 | 0 | 3 | 0 |
| tdec_ns (tdec1_ns, tdec100_ns) | under decide_margin_ns | 2.28 (2.28, 1.71) | 1.39 (1.39, 1.19) | 2.29 (2.29, 1.71) | 1.21 (1.21, 1.03) |
| offset_mv, hysteresis_mv | | -0.125, 0 | -0.125, 0 | -0.125, 0 | -0.125, 0 |
| offset_lo_mv, offset_hi_mv | | -0.25, -0.25 | -0.25, -0.25 | -0.25, -0.25 | -0.25, -0.25 |
| kick_mv | | 2.19 | 3.83 | 2.83 | 3.01 |
| istatic_na | | 0.08 | 3.15 | 0.08 | 3.68 |
| wall time | | 74 s | 72 s | 77 s | 74 s |

The offset and hysteresis sit below the sweep's 0.25 mV step at every corner. The three edge
errors at ss and ss_passives_low are the positive cases at a common mode of 0.6 V (10 and
30 mV) and 0.5 V (200 mV), which read as zero (a copy of the ss run that printed each wrong
case). With slow transistors at -20 C the input pair has no headroom below about 0.6 V. The held
outputs of the dc runs stay above 0.66 V, and the 0.75 V cases decide correctly.

### divider

The testmux divider run (doc/notes/divider-ratio.md) takes about 2 s a corner. The figures below
come from that note's corners and crossings runs, made after the end switches were widened
(doc/notes/testmux-switches.md). Before that, the end switches took 0.396 % of the string at
ss_passives_low.

| Figure | Check | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- | --- |
| end_switch_pct | at most 0.3 | 0.111 | 0.106 | 0.148 | 0.073 |
| quarter_ratio | | 0.249723 | 0.249736 | 0.249630 | 0.249817 |
| quarter_error_counts | | -0.142 | -0.135 | -0.190 | -0.094 |

## After the stiffer island divider

`make crossings` was run as one command on the design of commit b9013c9, with the 320 ns preset
and the 38 kOhm island divider of R27 (build/crossings, about 40 minutes on two cores, with an
overload and two cmupset runs beside it). Every row held at every crossing.

| Figure | ss | ff_lowv_hot | ss_passives_low | ff_passives_high |
| --- | --- | --- | --- | --- |
| ctgain gain_error_pct (at most 1) | 0.203 | 0.134 | 0.324 | 0.084 |
| ctgain offset_mv | -0.09 | -0.74 | 0.33 | -0.25 |
| cmfb settle_cycles (at most 16) | 8 | 9 | 10 | 9 |
| startup settle_us (at most 50) | 15.8 | 12.7 | 13.4 | 14.8 |
| bias timer_us | 21.7 | 14.6 | 13.6 | 23.5 |
| zcd delay_us, overshoot_mv | 0.087, 27.3 | 0.120, 31.6 | 0.087, 27.3 | 0.131, 34.7 |
| quantizer errors, errors_edge | 0, 3 | 0, 0 | 0, 3 | 0, 0 |
| divider quarter_error_counts | -0.142 | -0.135 | -0.190 | -0.094 |

The quantizer's three edge errors are the low-common-mode cases described above. The zcd bench
has no island divider, so its figures are those of the earlier runs.

## Not run

- With the 320 ns preset, only the ss_passives_low runs marked above and the runs listed at the
  end of doc/notes/preset-passives-low.md (cmfb and ctgain at ss, phasegen at ss and
  ff_passives_high). The other figures of this note come from the 250 ns preset, and
  `make crossings` repeats them all.
- The tt corner and the specification's ff corner, which CI runs for startup, ctgain and cmfb,
  and the block benches other than divider at tt and ff.
- The dc, noise, overload and cmupset benches at the crossings, and every mismatch sample.
- The sections before the last predate the island divider of R27; the last one repeats every
  bench and crossing of `make crossings` on the current design.
