# Charge-transfer gain error near 1 % at ss

The ctgain bench fits each branch's state change to its sampled input, DAC level and previous
state over 47 cycles of the first integrator with its bias and phase generator, and reads the
input gain of each branch for a +0.225 V and a -0.225 V step. The row allows 1 % against
C1/C2 = 0.25 (it is meant for the extracted layout, which is not drawn yet).

| Attempt | tt | ss | Run |
| --- | --- | --- | --- |
| first fit, project tolerances (reltol 1e-4) | 1.42 % | | ctgain at tt |
| bench at reltol 1e-5: the 0.7 mV scatter of each transfer's end at 1e-4 was 1 % of a step | 0.38 % | 1.24 % | ctgain at tt and ss |
| C3 back to tracking only at the phase edge, top plates at 0.75 V | 0.18 % | 1.01 % | ctgain at tt and ss |
| the same with the top plates at 0.82 V | 0.11 % | 1.21 % | ctgain at tt and ss |
| design as it stands: top plates at 0.82 V, C3's tracking change undone (doc/notes/island-cutoff-ss.md) | 0.115 % | 1.212 % | ctgain at tt, ss and ff (ff 0.168 %), `signoff sim signoff/addsepd.toml ctgain --corner X`, schematic |

In the last run the branch that holds its state over a swap keeps 99.98 % of it at tt and 99.72 %
at ss, and vx1 peaks at 1.40 V (tt), 1.20 V (ss) and 1.51 V (ff).

At ss the error always shows in the second step window, on the p branch with its negative step
(about +1.2 %) and the n branch with its positive step (about -1.0 %), while the first window
stays within 0.3 %. The transfers at ss still scatter by about 0.5 mV at reltol 1e-5 and the part
of the error that follows the state is small (1 to 3 mV per volt), so the cause is not found yet.
The row stays open in signoff/pending with its best figure.
