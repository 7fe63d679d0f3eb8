# Supply current through the first preset delay

The CI run of commit 558d462 gave 4.39 uW at tt against 2.23 uW before the sequencer rebuild
(dc bench, density 0.750). The first preset delay's 1.2 MOhm resistor is driven by ph, which is
high for the whole phase, and since the rebuild its reset switch closes with C3's sample and stays
closed to the phase edge. From then on about 1.5 uA flows from ph through the resistor into the
switch, some 2 uW at 1.8 V. The old sequencer closed that switch only in the 16 to 30 ns gap.

The power row is still met (at most 20 uW). The fix is to drive the resistor from a signal that
falls before the sample, so the reset switch holds a node with no source behind it.

## Fix

The resistor now hangs from tr1 instead of ph. tr1 rises with ph at the end of the gap (both one
gate from tmr_rst), so the preset starts and lasts as before, and it falls at the trip, 120 ns
before the emptying switch closes. In those 120 ns st1_rc sags through the resistor to about
80 % of the supply, well above the inverter's threshold, so st1d stays high until the sample as
the done latch needs. done1d_b was the first idea, but it rises at the start of the gap, which
would have started the preset about 16 ns early and cut the margin at ss_passives_low.

Runs on the fixed netlist:

| Run | Figure | Before |
| --- | --- | --- |
| dc at tt (build/pdfix_dc) | 2.07 uW, density 0.750, 3,307 timepoints a cycle | 4.39 uW, 0.750 (CI run of 558d462) |
| phasegen crossing bench at tt (build/pdfix_pg) | every check passed, gap 15.9 ns, supply -0.162 uA | |
| cmfb at ss_passives_low (build/pdfix_cmfb) | preset margin 31.5 % (281.6 ns against 214.1 ns), cm_settle 10 cycles | 30.2 %, 10 cycles |
| make accuracy at ss (build/accuracy) | PASS, 0.26 and 2.99 mV (limits 4 and 9), 3,169 timepoints a cycle | PASS, 0.21 and 2.24 mV, 3,127 |
| integrator1 faults (`signoff run signoff/integrator1.toml --only faults`) | both faults caught | |

The last row also covers the patch of the planted input-switch fault, which had gone stale when
the input switch was made to wait for s1 (the CI run of a9f56e9 stopped on it).
