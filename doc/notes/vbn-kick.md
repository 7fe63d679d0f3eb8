# Bias line kicked by s1 in the drawn first integrator

Once the first integrator was drawn, the startup bench missed bias_startup at every corner it was
run at: 88.1 us at ss, ss_passives_low, ff_lowv_hot and ff_passives_high against the limit of
50 us (startup at each corner, layout of commit fba28eb). The figure is the last time a line was
outside its band, and 88.1 us is the clock edge after the one at 49.1 us, so the lines settled
and were then thrown out again at every phase edge.

A copy of the ss run that wrote out the lines showed vbn falling by 1.7 mV within 0.3 ns,
0.6 ns after ph2 fell, and recovering over about 1 us. The unit mirror on vbn read a spike of
+22 % for under 1 ns (its own gate-drain capacitance carrying the fast edge) followed by a dip
of -4 % in its real current. The extracted netlist gave the cause: 2.18 fF from s1 to vbn. In
the gate channel under the row, the vbn track (170 to 256 um) ran 1.8 um above the s1 track
(152 to 245 um), with the two tracks between them empty over that stretch. s1 swings the full
supply as tmr_rst rises at every phase edge, and 2.18 fF times 1.71 V on the roughly 1.5 pF of
vbn gives the step that was seen. The schematic runs in the README predate the layout, which is
why they showed 9 to 11 us.

Fix: a vss piece now runs on the ph1 level under vbn, over the length of the vbn track, tied to
the upper vss track by a metal-3 riser at each end (layout/integrator1.py). The extraction gives
0.06 fF from s1 to vbn. DRC, LVS and extraction pass
(`signoff run signoff/integrator1.toml --only drc,lvs,pex` on the new GDS), and the size is
unchanged. With it the startup bench at ss gives 15.8 us (vbn 14.1 us, vbnc 15.8 us). The other
corners are in doc/notes/crossings.md.
