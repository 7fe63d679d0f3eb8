* phasegen testbench: phases, sequencer handshake with stand-in integrators, DAC selection

.param tper=78.125u
.param tedge=5n
.param tstart=1u
.param tstop={tstart + 6*tper}
.func hi(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}
.func lo(x) {1 - hi(x)}
.csparam tstop={tstop}
.csparam vsupply={vdd}

* supply, clock and reset
vsup vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {tstart} {tedge} {tedge} {tper/2 - tedge} {tper})
vrst rst_n 0 pwl(0 0 70u 0 70.005u {vdd})

xdut vdd 0 clk rst_n zcd1 zcd2 timeout y1 y1_b
+ ph1 ph1_b ph2 ph2_b rst tmr_rst tmr_clr tmr_join dout
+ tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1
+ tr2 tr2_b trk c3o c3o_b c3m s2 refp2_b refn2 pre2_b ramp2 hold2 phasegen

* stand-in islands
* Each island is pulled to 0.45 V in the gap, standing in for the charge that the next
* transfer brings, so every phase starts with its comparator low and runs a preset first.
cx1 vx1 0 1p
bpre1 0 vx1 i = lo(v(pre1_b))*(vdd - v(vx1))/20k
bramp1 vx1 0 i = hi(v(ramp1))*v(ramp_on1)*0.2u*(1 - exp(-max(v(vx1), 0)/0.05))
bgap1 0 vx1 i = hi(v(tmr_rst))*(0.45 - v(vx1))/1k
rx1 vx1 0 1g
cx2 vx2 0 1p
bpre2 0 vx2 i = lo(v(pre2_b))*(vdd - v(vx2))/20k
bramp2 vx2 0 i = hi(v(ramp2))*0.2u*(1 - exp(-max(v(vx2), 0)/0.05))
bgap2 0 vx2 i = hi(v(tmr_rst))*(0.45 - v(vx2))/1k
rx2 vx2 0 1g

* The first ramp stalls for the first phase of cycle 2, so its sequencer must end on timeout.
vstall ramp_on1 0 pwl(0 1 150u 1 150.01u 0 195u 0 195.01u 1)

* comparators, 5 ns output pole
bz1 zraw1 0 v = vdd*0.5*(1 + tanh((v(vx1) - 0.9)/0.5m))
rz1 zraw1 zcd1 5k
cz1 zcd1 0 1p
bz2 zraw2 0 v = vdd*0.5*(1 + tanh((v(vx2) - 0.9)/0.5m))
rz2 zraw2 zcd2 5k
cz2 zcd2 0 1p

* stall timer, 15 us after tmr_clr falls
btimer 0 tcap i = lo(v(tmr_clr))*0.1u - hi(v(tmr_clr))*v(tcap)/1k
ctimer tcap 0 1p
rtimer tcap 0 1g
.ic v(tcap)=0
btimeout timeout 0 v = vdd*0.5*(1 + tanh((v(tcap) - 1.5)/0.01))

* quantizer decisions
* The quantizer decides as ph2 falls. The pattern changes in phase 2 and is sampled while
* ph2_b is high, so y1 follows the ph2 fall by a few ns, as the flop y2 samples it. y1 of
* cycle k is bit k of 1 0 0 1 1 0.
vpattern ypat 0 pwl(0 {vdd} {tstart + tper - 20u} {vdd} {tstart + tper - 19.99u} 0
+ {tstart + 3*tper - 20u} 0 {tstart + 3*tper - 19.99u} {vdd}
+ {tstart + 5*tper - 20u} {vdd} {tstart + 5*tper - 19.99u} 0)
bsample 0 ysh i = hi(v(ph2_b))*(v(ypat) - v(ysh))/1k
csample ysh 0 3p
rsample ysh 0 1g
by1 y1 0 v = vdd*0.5*(1 + tanh((v(ysh) - vdd/2)/0.01))
by1b y1_b 0 v = vdd - v(y1)

* overlap integrators, 1 V per ns of overlap
bov1 0 ov1 i = 1m*hi(v(tr1))*hi(v(s1))
bov2 0 ov2 i = 1m*hi(v(tr1))*hi(v(inp_on))
bov3 0 ov3 i = 1m*hi(v(tr1))*hi(v(inn_on))
bov4 0 ov4 i = 1m*hi(v(tr2))*hi(v(trk))
bov5 0 ov5 i = 1m*lo(v(refp1_b))*hi(v(refn1))
bov6 0 ov6 i = 1m*lo(v(refp2_b))*hi(v(refn2))
bov7 0 ov7 i = 1m*hi(v(ph1))*hi(v(ph2))
* C3 bottom on vo1 and vcm together, counted once vo1 floats after done1
bov8 0 ov8 i = 1m*hi(v(c3o))*hi(v(c3m))*hi(v(xdut.done1))
* C3 bottom on vcm while its top still holds the sample on vtop, from done1 to done2
bov9 0 ov9 i = 1m*hi(v(trk))*hi(v(c3m))*hi(v(xdut.done1))*lo(v(xdut.done2))
cov1 ov1 0 1p
cov2 ov2 0 1p
cov3 ov3 0 1p
cov4 ov4 0 1p
cov5 ov5 0 1p
cov6 ov6 0 1p
cov7 ov7 0 1p
cov8 ov8 0 1p
cov9 ov9 0 1p
rov1 ov1 0 1t
rov2 ov2 0 1t
rov3 ov3 0 1t
rov4 ov4 0 1t
rov5 ov5 0 1t
rov6 ov6 0 1t
rov7 ov7 0 1t
rov8 ov8 0 1t
rov9 ov9 0 1t

* Gear and a tight reltol keep the flip-flop latches from flipping inside a long time step,
* which the default trapezoidal settings allowed here.
.option method=gear reltol=1e-4

.control
set num_threads=1
set noaskquit
tran 1n $&tstop 0 5n

let vh = vsupply/2
let tend = tstop

* gaps at both clock edges, and the quantizer's ph2 fall against the clock and the next ph1
let gap = 1
let qdel = 1
let qmargin = 1
let n = 1
while n le 6
  meas tran tf2 when v(ph2)=$&vh fall=$&n
  meas tran tr1x when v(ph1)=$&vh rise=$&n
  meas tran tf1 when v(ph1)=$&vh fall=$&n
  meas tran tr2x when v(ph2)=$&vh rise=$&n
  meas tran tclk when v(clk)=$&vh rise=$&n
  if tr1x - tf2 lt gap
    let gap = tr1x - tf2
  end
  if tr2x - tf1 lt gap
    let gap = tr2x - tf1
  end
  if tf2 - tclk lt qdel
    let qdel = tf2 - tclk
  end
  if tr1x - tf2 lt qmargin
    let qmargin = tr1x - tf2
  end
  let n = n + 1
end
let gap_ns = gap*1e9
let decide_ns = qdel*1e9
let decide_margin_ns = qmargin*1e9

* break-before-make
* A pair counts when its switches are on together for more than 10 ps.
meas tran o1 find v(ov1) at=$&tend
meas tran o2 find v(ov2) at=$&tend
meas tran o3 find v(ov3) at=$&tend
meas tran o4 find v(ov4) at=$&tend
meas tran o5 find v(ov5) at=$&tend
meas tran o6 find v(ov6) at=$&tend
meas tran o7 find v(ov7) at=$&tend
meas tran o8 find v(ov8) at=$&tend
meas tran o9 find v(ov9) at=$&tend
let bbm_violations = (o1 gt 0.01) + (o2 gt 0.01) + (o3 gt 0.01) + (o4 gt 0.01) + (o5 gt 0.01) + (o6 gt 0.01) + (o7 gt 0.01) + (o8 gt 0.01) + (o9 gt 0.01)

* pulses on the preset and ramp controls
* Ten phases follow the reset, each with exactly one preset and one ramp per integrator.
* Edges are taken 0.4 V from the idle level to catch partial glitches.
let last = length(time) - 1
let pre1 = v(pre1_b) lt (vsupply - 0.4)
let pre2 = v(pre2_b) lt (vsupply - 0.4)
let ramp1 = v(ramp1) gt 0.4
let ramp2 = v(ramp2) gt 0.4
let step_pre1 = pre1[1,$&last] - pre1[0,$&last - 1]
let step_pre2 = pre2[1,$&last] - pre2[0,$&last - 1]
let step_ramp1 = ramp1[1,$&last] - ramp1[0,$&last - 1]
let step_ramp2 = ramp2[1,$&last] - ramp2[0,$&last - 1]
let n_pre1 = mean(step_pre1 gt 0.5)*length(step_pre1)
let n_pre2 = mean(step_pre2 gt 0.5)*length(step_pre2)
let n_ramp1 = mean(step_ramp1 gt 0.5)*length(step_ramp1)
let n_ramp2 = mean(step_ramp2 gt 0.5)*length(step_ramp2)
let glitches = abs(n_pre1 - 10) + abs(n_pre2 - 10) + abs(n_ramp1 - 10) + abs(n_ramp2 - 10)

* reference selection in every transfer window
* Window n lies in cycle k = (n + 1)/2 rounded down, phase 1 when n is odd. y1 in cycle k
* is bit k of the pattern, y3 is bit k - 2 and zero while the reset still clears it.
compose pattern values 1 0 0 1 1 0
let dac_errors = 0
let n = 1
while n le 10
  let k = floor((n + 1)/2)
  let phase1 = n - 2*floor(n/2)
  let y3 = 0
  if k ge 2
    let y3 = pattern[k - 2]
  end
  let y1now = pattern[k]
  let dac1 = phase1*y3 + (1 - phase1)*(1 - y3)
  let dac2 = phase1*y1now + (1 - phase1)*(1 - y1now)

  meas tran tw1 when v(tr1)=$&vh rise=$&n
  let ts = tw1 + 20n
  meas tran vp1 find v(refp1_b) at=$&ts
  meas tran vn1 find v(refn1) at=$&ts
  let errors = abs((vp1 lt vh) - dac1) + abs((vn1 gt vh) - (1 - dac1))
  let dac_errors = dac_errors + (errors gt 0)

  meas tran tw2 when v(tr2)=$&vh rise=$&n
  let ts = tw2 + 20n
  meas tran vp2 find v(refp2_b) at=$&ts
  meas tran vn2 find v(refn2) at=$&ts
  let errors = abs((vp2 lt vh) - dac2) + abs((vn2 gt vh) - (1 - dac2))
  let dac_errors = dac_errors + (errors gt 0)
  let n = n + 1
end

* stalled window ends on the timer
meas tran tstall_on when v(tr1)=$&vh rise=3
meas tran tstall_off when v(tr1)=$&vh fall=3
let timeout_window_us = (tstall_off - tstall_on)*1e6

meas tran isup avg i(vsup) from=0 to=$&tend
let iphase_ua = -isup*1e6

echo "gap_ns = $&gap_ns"
echo "decide_ns = $&decide_ns"
echo "decide_margin_ns = $&decide_margin_ns"
echo "bbm_violations = $&bbm_violations"
echo "glitches = $&glitches"
echo "dac_errors = $&dac_errors"
echo "timeout_window_us = $&timeout_window_us"
echo "iphase_ua = $&iphase_ua"
.endc

.end
