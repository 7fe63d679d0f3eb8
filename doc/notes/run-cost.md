# Whole-modulator run over its time budget

The dc run (160 cycles after two reset cycles) is the longest run and CI makes seven of them. The
budget is under 15 minutes at ss on one core. At the tolerances the circuit needs
(doc/notes/simulator-tolerance.md) a cycle takes about 3,300 accepted timepoints at about
5.5 ms each with several runs sharing the machine, so one dc run takes about 50 minutes.

Most timepoints go to events, not to the ramps. Counting the timepoints of a 12-cycle run at ss
by their place in the half cycle: about 560 at the phase edge (non-overlap, switch controls,
quantizer, DAC flip-flops, delay resets, presets), 200 around the end of the fixed preset, 450 to
520 around the first integrator's trip (its done latch, the 250 ns delay, C3's switching and the
second preset), 230 around the second trip and 130 at the stall timer's trip. The ramps and the
quiet rest of the phase cost under 100.

Attempts so far, each a 12-cycle copy of the dc deck:

| Change | Timepoints a cycle | Run |
| --- | --- | --- |
| baseline, gear, reltol 1e-4, trtol 1, at ss | 3,250 | 12 cycles at ss, 208 s |
| stall timer held in reset except during the first transfer, at tt | 3,030 | 12 cycles at tt, 246 s on a loaded machine |
| the same with the island level at 0.8 V, at ss | 2,920 | 12 cycles at ss |

The full dc runs after the first two changes: 3,271 timepoints a cycle and 5.56 ms each at ss
(49 minutes), 3,122 and 5.55 ms at ff. With the islands at 0.82 V the dc runs at tt, ss and ff
gave 3,245, 3,231 and 3,145 timepoints a cycle at 5.7 ms each, 48 to 50 minutes a run with nine
ngspice runs sharing eight cores. The MOSFET count is 446, under its budget of 450, but the
timepoint count per cycle would have to fall about threefold to meet the time budget, which the
event count of a transistor-level phase generator does not allow without changing how the logic
is simulated. The item stays open in signoff/pending.
