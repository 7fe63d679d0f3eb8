# Passive common-mode loops were too slow

The first common-mode loop sampled each output on a sense capacitor and shared its charge with a
held capacitor that set the ZCD threshold. A threshold step moves vo at once and then integrates
through C1/C2 (r), so the output common mode follows e(n) = e(n-1) + (1+r) w(n) - w(n-1) for a
threshold error w. A passive charge-sharing controller has a DC gain of at most one, and with
it one pole of the loop stays near 1 - r/(2 + r), 0.89 per cycle for r = 0.25, whatever the
capacitor ratio. That is about 20 cycles from 0.25 V to 25 mV, over the 16 the specification
allows. Feeding a common-mode capacitor on the island instead makes an undamped double
integrator (the second review's case R11).

Fix: the sense charge goes into the virtual ground of a small OTA integrator (50 nA), whose
output reaches the threshold through a hold switch once per cycle. The loop is then
z^2 + z(g(1 + r) - 2) + (1 - g) = 0 with g = 2Cs/Cc = 0.6, poles of radius 0.63. The cmfb bench
at tt measured 4 cycles (first integrator) and 8 (second) from a kick of about 0.38 V. In the design as it stands (islands at 0.82 V) the
cmfb runs at tt, ss and ff kick the first loop by 0.36, 0.33 and 0.41 V and the second by 0.33,
0.29 and 0.39 V, and both settle within 6 to 7 cycles at each corner.
