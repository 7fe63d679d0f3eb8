* bias block: unit currents, supply current and stall timer

vdd vdd 0 {vdd}
vdd_load vdd_load 0 {vdd}
vrst tmr_rst 0 pulse(0 {vdd} 2u 1n 1n 30n 39.06u)
* both halves of the timer capacitor for two cycles, one half in the third
vjoin join 0 pwl(0 {vdd} 80.11u {vdd} 80.111u 0)
xdut vdd 0 vbn vbnc vbp tmr_rst join timeout bias

* unit loads at Vds = 0.9 V
vload_n dn 0 0.9
xload_n dn vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vload_p dp 0 {vdd-0.9}
xload_p dp vbp vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascoded unit into 0.9 V
vload_c dc 0 0.9
xcasc_low cmid vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcasc_high dc vbnc cmid 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

xtimeout_load timeout 0 0 vdd_load vdd_load tl sky130_fd_sc_hd__inv_1

* Gear integration, because the trapezoidal rule rings on the 30 ns reset edges.
.option method=gear

.control
set num_threads=1
tran 10n 121u

* unit currents late in the third timer cycle
meas tran iload_n find i(vload_n) at=100u
meas tran iload_p find i(vload_p) at=100u
meas tran iload_c find i(vload_c) at=100u
meas tran vcasc find v(cmid) at=100u

* supply over one whole timer cycle, reset included
meas tran isupply avg i(vdd) from=41.09u to=80.15u

* timer from the second reset, clearing at the third
meas tran t_timer trig v(tmr_rst) val=0.85 fall=2 targ v(timeout) val=0.85 rise=1 td=41.1u
meas tran t_reset trig v(tmr_rst) val=0.85 rise=3 targ v(xdut.tcap) val=0.005 fall=1 td=80.1u
meas tran t_clear trig v(tmr_rst) val=0.85 rise=3 targ v(timeout) val=0.85 fall=1 td=80.1u
meas tran t_timer2 trig v(tmr_rst) val=0.85 fall=3 targ v(timeout) val=0.85 rise=1 td=80.2u

let iunit = -iload_n * 1e9
let iunitp = iload_p * 1e9
let icasc = -iload_c * 1e9
let ibias = -isupply * 1e6
let timer = t_timer * 1e6
let timer2 = t_timer2 * 1e6
let reset = t_reset * 1e9
let clear = t_clear * 1e9
echo "iunit_na = $&iunit"
echo "iunitp_na = $&iunitp"
echo "icasc_na = $&icasc"
echo "vcasc_v = $&vcasc"
echo "ibias_ua = $&ibias"
echo "timer_us = $&timer"
echo "timer2_us = $&timer2"
echo "treset_ns = $&reset"
echo "tclear_ns = $&clear"
.endc
.end
