# Testmux switches at the slow-transistor, low-resistor crossing

The first runs of the divider bench (doc/notes/divider-ratio.md) on the testmux of commit 8c6a85b
missed the end-switch limit of the design review at ss_passives_low. The end switches took
0.396 % of the string there, against at most 0.3 %. The PMOS end switch (w=8) passes 1.35 V with
1.71 V on its well and 0 V on its gate, which at ss and -20 C is 928 Ohm, and the NMOS one (w=4)
adds 356 Ohm. Low resistors shrink the string to 324 kOhm, so the share rises from 0.296 % at ss
to 0.396 %. The quarter-scale ratio read 0.24896 (-0.53 counts).

The same runs showed that C1 did not fully settle onto the 1.0125 V tap at ss. It held 169 uV
less than the tap at the end of its 33 us window (44 uV at ss_passives_low, none at tt and ff).
The tap switch was an NMOS alone (w=0.42), and with its source at 1.0125 V and body effect it has
only a few tens of mV of overdrive at ss, so it settles with a time constant of a few us. The
error is below a tenth of a count but depends on the DAC level C1 starts from, so it is
signal-dependent.

| Figure | ss | ss_passives_low |
| --- | --- | --- |
| end_switch_pct | 0.296 | 0.396 |
| switch_top_ohm, switch_bottom_ohm | 925, 355 | 928, 356 |
| quarter_ratio | 0.24907 | 0.24896 |
| quarter_error_counts | -0.48 | -0.53 |
| quarter_settle_uv | 169 | 44 |

These are from `signoff sim crossings/addsepd.toml divider -j 2 --corner
tt,ss,ff,ff_lowv_hot,ss_passives_low,ff_passives_high --samples 0 --out build/divider/before`,
with the testmux of commit 8c6a85b.

Fix: the PMOS end switch goes to w=24 and the NMOS one to w=8, which gives 311 and 170 Ohm at
ss_passives_low, so both ends take 0.148 % of the string, half the limit. Both quarter-scale
switches get a PMOS half (lvt, w=0.42, l=0.35), driven by a new inverter on quarter_on, so they
are transmission gates like the normal path. With these the quarter-scale settling error reads 0
(under the 0.1 uV resolution of the measure) at every corner and crossing, and the ratio error at
ss_passives_low is -0.148 % (-0.19 counts). The figures of the mended design are in
doc/notes/divider-ratio.md.

The testmux now has 26 MOSFETs (22 before). The change adds only off devices and junction
area to vinp and vinn in normal mode. The dc bench has not been rerun with it.
