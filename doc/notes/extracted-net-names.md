# Kick lost on the extracted integrator

After the first integrator was drawn, the cmfb bench at tt stopped with "cm1 was disturbed by
4 mV only". The bench kicks each common-mode loop by a current pulse into the CMFB's integrating
node, named as in the schematic (xdut.xint1.xcm.vi). The extracted netlist is flat, and the same
net is called xcm_vi there. ngspice took the old name as a new node of its own, so the pulse went
nowhere and the first loop saw only what reached it through C3.

The measurement's own check (a kick must move the common mode by at least 250 mV) refused the run,
so no figure was reported. The bench now kicks xdut.xint1.xcm_vi. The ctgain bench reads vx1 and
vt1, which keep their names because the layout labels them. A probe on an inner net of the drawn
integrator must use the extracted name, and a run that sees no effect of the probe must fail.
