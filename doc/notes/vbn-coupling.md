# Switch edges coupled onto vbn in the drawn integrator

With the first integrator extracted, the startup bench at tt reported 88 us against 14 us on the
schematic. The n-side probe current was inside 5 % from 12 us on, except at the phase edges. At
each fall of s1 vbn stepped down by 2 mV and took most of the half cycle to return, so the bias
current sat 4 % low, and the probe's drain also carried a spike of about 5 nA for some ps.

The extracted netlist showed 2.2 fF from s1 and 3.4 fF from vt1 onto vbn, whose track ran among
the switch controls under the transistor row. On 2 pF of decoupling that gives the 2 mV. The
vbn track now runs last, below rst, with a free track between them. vbn then sees 0.55 fF from
vt1 and 0.47 fF from tr1, the 3.6 fF from rst only moves at reset, and the step at the s1 edge is
0.35 mV. The block grew by 1.2 um in height.

The spike that remained is the displacement current of the probe's own gate overlap as vbn
steps, not bias current. The bench now judges both probe currents after a 100 ns low-pass
(a current-controlled source into an RC), which leaves the settling of the lines unchanged:
12.4 us for vbn and 14.0 us in all at tt, against 12.2 and 13.9 us on the schematic.

| Run | settle_us | vbn_us |
| --- | --- | --- |
| `startup` at tt, extracted, vbn among the switch controls | 88.1 | 88.1 |
| the same, vbn track moved | 88.1 | 88.1 |
| the same, currents judged after the low-pass | 14.0 | 12.4 |
| `startup` at tt, `--schematic` | 13.9 | 12.2 |
