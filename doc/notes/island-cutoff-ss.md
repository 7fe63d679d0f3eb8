# Preset lift clipped by the island switches at ss

The islands first sat near vcm, because the top plates of C1, C3 and Cd2 sampled vcm (0.9 V). The
preset lifts an island through the NMOS switch of its integrating capacitor, and at ss (1.71 V,
-20 C) that switch stops conducting once the island reaches about 1.05 V. In steady state the
second integrator's threshold sat at 0.91 V, so the lift left the ZCD only about 0.14 V of
overdrive. In the cmfb bench at ss the common-mode kick moved that threshold to 1.02 V, the island
could no longer be lifted above it within the 250 ns preset, every p transfer of the second
integrator ended as a clip, and the loop fell into the clipping cycle of
doc/notes/overload-lockup-ss.md (cm_settle 41 cycles at ss, 6 at tt).

Fix: the top plates now sample vtop = 0.82 V, nine elevenths of the way from vrefn to vcm through
a res_high_po divider that draws 0.18 uA from the references. The common-mode loops then hold the
thresholds near 0.82 V instead of 0.91 V, and the ZCD's input pair keeps its tail headroom at
ss down to 0.8 V (benches/blocks/zcd.sp).

The first tries at 0.75 V and 0.82 V were made together with another change, C3 returning to
track vo1 only at the phase edge instead of at done2d. That pair turned the second integrator's
differential swing into common mode (5.5 % of it, against 0.4 % before), so its common mode
never settled inside the 25 mV band (cmfb bench at tt, 41 cycles). Either change alone settled in
6 cycles at tt (cmfb bench at tt with the top plates on vcm, and with C3 reconnecting at done2d),
so we kept the lower island level and left C3 reconnecting at done2d. Switching the islands with transmission gates would
have removed the limit but puts PMOS diffusions on the islands, which the design avoids (design
review R6).
