# Ramp sink scaled by width fell into another model bin

The ramp current source was first one nfet of W = 10 um, L = 2 um, meant to carry ten 100 nA units. That width falls in a different model bin from the W = 1 um unit and carried 12.4 units at tt and 14.2 at ss. Using fingers (nf) stopped ngspice with a BSIM parameter error.

Fix: the sink and its cascode are five equal slices of W = units/5, which stay in the unit's bin and carry 10.2 units at tt.
