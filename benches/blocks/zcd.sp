* zcd: conveyor preset, ramp and trip in the first integrator's loads
.include ../../spice/conveyor.spice

vdd vdd 0 {vdd}
vdut vdut 0 {vdd}

* threshold, 0.8 to 1.1 V in the integrator
.param vth=0.9

* bias stand-in
ibn vdd vbn 100n
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibc vdd vbnc 100n
xbc vbnc vbnc foot 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vfoot foot 0 0.2

* integrator loads
cint vx vo 6p
cc1 vx c1b 1.5p
vc1b c1b 0 0.45
cload vo vcmo 1.5p
vcmo vcmo 0 0.9
vt vt 0 {vth}

xdut vdut 0 vx vt vo zout pre_b ramp vbn vbnc conveyor units=10

* start-up values for the floating island and output
vinit init 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
sx vx vxinit init 0 swinit
vxinit vxinit 0 {vth-0.05}
so vo voinit init 0 swinit
voinit voinit 0 0.6
.model swinit sw vt=0.9 vh=0.1 ron=1k roff=1e16

* sequencer stand-in
* The armed and done states are latches closed through their own 1 ns RC, so the
* handshake with zout runs as the phase generator's gates would.
vstart start 0 pulse(0 {vdd} 1u 2n 2n 8u 10u)
barm armq 0 v={vdd}*((v(start)>{vdd/2}) && ((v(zout)>{vdd/2}) || (v(arm)>{vdd/2})))
rarm armq arm 1k
carm arm 0 1p
bdone doneq 0 v={vdd}*((v(start)>{vdd/2}) && ((v(done)>{vdd/2}) || ((v(arm)>{vdd/2}) && (v(zout)<{vdd/2}))))
rdone doneq done 1k
cdone done 0 1p
bpre preq 0 v={vdd}*!((v(start)>{vdd/2}) && (v(arm)<{vdd/2}) && (v(done)<{vdd/2}))
rpre preq pre_b 1k
cpre pre_b 0 1p
bramp rampq 0 v={vdd}*((v(arm)>{vdd/2}) && (v(done)<{vdd/2}))
rramp rampq ramp 1k
cramp ramp 0 1p

.control
set num_threads=1
tran 2n 20u

* second transfer, starting at 11 us
meas tran supply find v(vdd) at=0
let half = supply / 2
meas tran tpre when v(pre_b)=$&half fall=1 td=10.5u
meas tran tzrise when v(zout)=$&half rise=1 td=10.5u
meas tran tron when v(ramp)=$&half rise=1 td=10.5u
meas tran troff when v(ramp)=$&half fall=1 td=10.5u
meas tran tcross when v(vx)=v(vt) fall=1 td=10.5u
meas tran tzfall when v(zout)=$&half fall=1 td=10.5u
meas tran vtend find v(vt) at=19u
meas tran vxmax max v(vx) from=10.5u to=19u
let tsettled = troff + 1u
meas tran vxend find v(vx) at=$&tsettled
let tquiet = tron + 1u
let tlast = troff - 0.5u
meas tran idut avg i(vdut) from=$&tquiet to=$&tlast
let tlater = tquiet + 1u
meas tran vxquiet find v(vx) at=$&tquiet
meas tran vxlater find v(vx) at=$&tlater

let delay_us = (tzfall - tcross) * 1e6
let overshoot_mv = (vtend - vxend) * 1e3
let preset_us = (tzrise - tpre) * 1e6
let ramp_us = (troff - tron) * 1e6
let izcd_na = -idut * 1e9
let slope_v_us = vxlater - vxquiet
let vx_peak_v = vxmax
echo "delay_us = $&delay_us"
echo "overshoot_mv = $&overshoot_mv"
echo "preset_us = $&preset_us"
echo "ramp_us = $&ramp_us"
echo "izcd_na = $&izcd_na"
echo "slope_v_us = $&slope_v_us"
echo "vx_peak_v = $&vx_peak_v"
.endc
.end
