# Divider ratio of the test input

In production test the testmux drives the first integrator's inputs (outp, outn) in one of two
ways. With test_en high and test_sel low both are shorted to vcm, and with test_sel high they take
the taps of a res_high_po string of eight equal units (3:2:3) between vrefp and vrefn. The taps sit
at 1.0125 and 0.7875 V, so the quarter-scale input is 0.225 V differential. A count of ones over
1024 cycles is 512 (1 + vin / (vrefp - vrefn)), so one count is 1.76 mV of input, and a ratio
error of 0.1 % at quarter scale is 0.128 counts.

Two things move the quarter-scale ratio away from 0.25. The end switches add to the string's
resistance, which lowers the ratio by their share of the string, and unit mismatch scatters it.
The design review asks for the end switches to stay under 0.3 % of the string at ss_passives_low
and for a ratio sigma under 0.3 %. The source impedance of the references does not count. It
lowers the taps and the DAC levels together, so we take the ratio against the reference pins.

## The block run

`run_divider` in measure/divider.py writes a short ngspice deck of the testmux alone into a given
folder and runs it. It includes the header and netlist that a command bench gets in
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the testmux comes from the netlist and draws its own
mismatch. The model and test-count benches call it at their own corner and sample, and the
`divider` entry of benches/blocks/blocks.toml runs it alone:

    signoff sim benches/blocks/blocks.toml divider --corner tt --samples 0 --out build/divider/tt

The deck feeds the pins as the top level does. The references and vcm come through 1 kOhm, inp
and inn sit at 0.9 V behind 10 kOhm, and test_en and test_sel come through 100 Ohm. The outputs
are loaded by a copy of C1 (two 0.75 pF MIM units) with its input transmission gates and DAC
switches from integrator1. C1 samples inn in phase 1 and inp in phase 2, each time after 6 us on
the farther reference (vrefp before inn, vrefn before inp), so the selected switch settles the
largest step it can get. This is a transient and not an operating point, because C1 is a switched
load and only a transient shows whether the tap is settled at the sampling instant.

The run covers two cycles. The first is in zero mode, and test_sel rises at the start of the
second, which is in quarter-scale mode. A run takes about 2 s (1.1 to 1.8 s of transient
analysis) and about 4,230 accepted timepoints a cycle.

| Figure | Meaning |
| --- | --- |
| zero_diff_mv, zero_cm_v | difference and mean of what C1 holds for inp and inn in zero mode |
| quarter_diff_mv, quarter_cm_v | the same in quarter-scale mode |
| quarter_ratio | quarter_diff over vrefp - vrefn at the pins, 0.25 ideally |
| ratio_error_pct | quarter_ratio against 0.25 |
| quarter_error_counts, zero_error_counts | the same errors in counts of 1024 cycles |
| end_switch_pct | both end switches as a share of the string resistance |
| string_kohm, switch_top_ohm, switch_bottom_ohm | string and end switches, from the current through the vrefp source |
| zero_settle_uv, quarter_settle_uv | what C1 holds against the node its switch passes (vcm or a tap) |

Any ngspice error, failed measure, missing or unreadable sample line raises, and the bench then
exits non-zero. The values carry the seven digits of ngspice's measure, which resolves about
0.1 uV.

## Results

The runs below are on the testmux as mended in doc/notes/testmux-switches.md, with two ngspice
runs at a time:

    signoff sim benches/blocks/blocks.toml divider -j 2 --corner tt,ss,ff --samples 0 --out build/divider/corners
    signoff sim crossings/addsepd.toml divider -j 2 --corner ff_lowv_hot,ss_passives_low,ff_passives_high --samples 0 --out build/divider/crossings
    signoff sim benches/blocks/blocks.toml divider -j 2 --corner tt --samples 8 --out build/divider/mismatch
    signoff sim benches/blocks/blocks.toml divider -j 2 --corner tt --samples 40 --out build/divider/mismatch40

| Corner | quarter_ratio | ratio_error_pct | quarter_error_counts | end_switch_pct | string_kohm | switches (top, bottom) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | 0.249752 | -0.099 | -0.127 | 0.099 | 392.9 | 247, 143 Ohm |
| ss | 0.249723 | -0.111 | -0.142 | 0.111 | 432.9 | 310, 170 Ohm |
| ff | 0.249755 | -0.098 | -0.126 | 0.098 | 349.9 | 201, 142 Ohm |
| ff_lowv_hot | 0.249736 | -0.105 | -0.135 | 0.106 | 349.9 | 196, 174 Ohm |
| ss_passives_low | 0.249630 | -0.148 | -0.190 | 0.148 | 324.3 | 311, 170 Ohm |
| ff_passives_high | 0.249817 | -0.073 | -0.094 | 0.073 | 467.1 | 200, 142 Ohm |

At ss_passives_low the end switches take 0.148 % of the string, against the limit of 0.3 %. At
every corner the ratio error equals the end switches' share to within 0.001 %, because the units
are equal, and the zero-mode difference reads 0 (under 0.1 uV). The quarter-scale settling error
reads 0 and the zero-mode one at most 0.2 uV. The common mode is 0.900 V in zero mode and 0.8998
to 0.9000 V in quarter-scale mode, where the PMOS end switch drops a little more than the NMOS one.

Under mismatch at tt the ratio scatters as follows.

| Run | Samples | ratio_error_pct, mean and sigma | Range | quarter_error_counts, range | Wall time |
| --- | --- | --- | --- | --- | --- |
| mismatch | 8 | -0.123, 0.116 | -0.350 to 0.055 | -0.448 to 0.071 | 7 s |
| mismatch40 | 40 | -0.090, 0.112 | -0.350 to 0.121 | -0.448 to 0.155 | 38 s |

A unit of w=1 and l=150 has a mismatch sigma of 0.168 % in the kit's model (2.06 % um over the
root of its area). The ratio of two middle units to eight has 0.61 times that, 0.103 %, and the 40
samples give 0.112 %. The zero-mode difference reads 0 in every sample, because no current flows
through the zero-mode switches. The worst sample is 0.45 counts off at quarter scale, so the
divider takes less than a tenth of the ±6 counts of the test-count rows.

## Not run

- The whole modulator (dc bench) with the mended testmux.
- Mismatch at corners other than tt.
- The model and test-count benches, which are not built yet and will call `run_divider`.
