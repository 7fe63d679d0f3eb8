# Common-mode kick into the first integrator lost on the extracted netlist

The first cmupset run at ss (kick1 = 0.7 uA, run folder build/over/cmup1) moved the first
threshold by 3 mV and the output common mode by 3.5 mV, the same as with no kick at all. The
deck drove its current source into xdut.xint1.xcm.vi, the schematic name of the CMFB's virtual
ground. The first integrator is simulated from its extracted netlist, which Magic writes flat,
so that net is called xcm_vi there. ngspice took xdut.xint1.xcm.vi as a new net with nothing
else on it, and the kick went nowhere without an error.

Fix: the cmupset deck drives xdut.xint1.xcm_vi. With it the same kick moved the first
threshold by 545 mV and the first output common mode by 909 mV (run build/over/cmup1b). The
second integrator is still a schematic, so its kick keeps the name xdut.xint2.xcm.vi.

Note that benches/cmfb.sp still drives xdut.xint1.xcm.vi, so its first kick is lost in the same
way whenever the drawn integrator is simulated. That bench was not rerun here. Its measurement
refuses a loop that moved by less than 0.25 V, so it should fail rather than pass on an
unkicked first loop.
