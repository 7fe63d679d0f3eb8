* conveyor: zero-crossing detector, preset switch and cascode ramp sink of one integrator
.include zcd.spice

.subckt conveyor vdd vss vx vt vo zout pre_b ramp vbn vbnc units=10

* zero-crossing detector on the island
xzcd vdd vss vx vt zout vbn zcd

* preset
xpre vo pre_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ 3 pF to within 10 mV of vdd in 100 ns at ss, L=0.5 because L=0.15 leaks nA at ff

* ramp sink, enable at the top
* The sink is five equal slices of W = units/5 rather than one device, because a single
* W=10 nfet falls in another model bin and carries about 12.4 units instead of 10.
xen vo ramp c1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum size, drops 3 mV at 1 uA
xcas1 c1 vbnc c2 vss sky130_fd_pr__nfet_01v8 w={units/5} l=1 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ cascode slice, W=1 L=1 per unit
xcas2 c1 vbnc c2 vss sky130_fd_pr__nfet_01v8 w={units/5} l=1 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ cascode slice, W=1 L=1 per unit
xcas3 c1 vbnc c2 vss sky130_fd_pr__nfet_01v8 w={units/5} l=1 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ cascode slice, W=1 L=1 per unit
xcas4 c1 vbnc c2 vss sky130_fd_pr__nfet_01v8 w={units/5} l=1 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ cascode slice, W=1 L=1 per unit
xcas5 c1 vbnc c2 vss sky130_fd_pr__nfet_01v8 w={units/5} l=1 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ cascode slice, W=1 L=1 per unit
xsrc1 c2 vbn vss vss sky130_fd_pr__nfet_01v8 w={units/5} l=2 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ source slice, W=1 L=2 per 100 nA unit
xsrc2 c2 vbn vss vss sky130_fd_pr__nfet_01v8 w={units/5} l=2 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ source slice, W=1 L=2 per 100 nA unit
xsrc3 c2 vbn vss vss sky130_fd_pr__nfet_01v8 w={units/5} l=2 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ source slice, W=1 L=2 per 100 nA unit
xsrc4 c2 vbn vss vss sky130_fd_pr__nfet_01v8 w={units/5} l=2 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ source slice, W=1 L=2 per 100 nA unit
xsrc5 c2 vbn vss vss sky130_fd_pr__nfet_01v8 w={units/5} l=2 ad={0.058*units} as={0.058*units} pd={0.4*units+0.58} ps={0.4*units+0.58} $ source slice, W=1 L=2 per 100 nA unit
.ends conveyor
