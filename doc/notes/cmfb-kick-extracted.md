# First common-mode loop left unkicked on the extracted integrator

The cmfb bench kicks each loop with a current pulse into the CMFB's integrating node,
xdut.xint1.xcm.vi and xdut.xint2.xcm.vi. Since the first integrator got its layout, its benches
simulate the extracted netlist, in which Magic names that net xcm_vi. The source on xcm.vi then
hung on a node of its own, the first loop saw no kick, and the post script stopped with "cm1 was
disturbed by 4 mV only" (cmfb at ff_lowv_hot, commit fba28eb). cm_settle gets no value at any
corner that way, and since signoff counts a missing figure as a failure the row failed rather
than passing unchecked. The ctgain bench was not affected, because vx1 and vt1 carry their own
labels in the layout and keep their names.

Fix: benches/cmfb.sp now drives xdut.xint1.xcm_vi. The kick into the second integrator still
uses xcm.vi, because that block is simulated from its schematic.

The cmupset bench had the same source. Its first run at ss (kick1 = 0.7 uA) moved the first
output common mode by 3.5 mV, as with no kick. It now drives xdut.xint1.xcm_vi too, and the same
kick moves the first threshold by 545 mV and the first output common mode by 909 mV
(doc/notes/overload-recovery.md).
