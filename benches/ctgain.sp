* addsepd ctgain: first integrator with its bias and phase generator, DAC history from a bit pattern
.include ../spice/bias.spice
.include ../spice/phasegen.spice
.include ../spice/integrator1.spice
.include ../spice/islandref.spice
.include ../spice/sampler2.spice

.param tclk=78.125u
.param trel={2*tclk-tclk/4}
.param plus={2*tclk+10*tclk}
.param minus={2*tclk+14*tclk}

* supply and pins
vsup vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_s rst_n 100

* Transfers up to cycle 11 have no input, 12 to 15 get +0.225 V on the p branch and -0.225 V on
* the n branch, 16 to 19 the reverse, so each window is one period of the bit pattern below.
* Each input moves in the middle of the phase that does not sample it (C1 samples inp in phase 2
* and inn in phase 1).
vinp inp_s 0 pwl(0 0.9 {plus+tclk/4} 0.9 {plus+tclk/4+100n} 1.125 {minus+tclk/4} 1.125 {minus+tclk/4+100n} 0.675)
rinp inp_s inp 10k
vinn inn_s 0 pwl(0 0.9 {plus+3*tclk/4} 0.9 {plus+3*tclk/4+100n} 0.675 {minus+3*tclk/4} 0.675 {minus+3*tclk/4+100n} 1.125)
rinn inn_s inn 10k
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 1k
vrfp rfp_s 0 1.35
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 0.45
rrfn rfn_s vrefn 1k

* The quantizer's bit comes from a pattern whose density follows the input, so the integrator
* stays in range: two ones and two zeros without input (so the DAC level does not track the
* state and the fit can tell gain from leak), three ones in four with the p branch high, one in
* four with it low. It changes in the middle of phase 1.
.func bitcycle() {floor((time-2*tclk-tclk/4)/tclk)}
.func mod4() {bitcycle() - 4*floor(bitcycle()/4)}
by1 y1_s 0 v={vdd*((time < plus)*(mod4() < 1.5) + (time >= plus)*(time < minus)*(mod4() < 2.5) + (time >= minus)*(mod4() > 2.5))}
ry1 y1_s y1 1k
cy1 y1 0 10f
by1b y1b_s 0 v={vdd}-v(y1_s)
ry1b y1b_s y1_b 1k
cy1b y1_b 0 10f

* island level, as in the top level
xisland vcm vrefn vtop 0 islandref

* no second conveyor: its ZCD reads below, so each second transfer ends with its preset
vzcd2 zcd2 0 0

xbias vdd 0 vbn vbnc vbp tmr_clr tmr_join timeout bias
xphase vdd 0 clk rst_n zcd1 zcd2 timeout y1 y1_b
+ ph1 ph1_b ph2 ph2_b rst tmr_rst tmr_clr tmr_join dout
+ tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1
+ tr2 tr2_b trk c3o c3o_b c3m s2 refp2_b refn2 pre2_b ramp2 hold2 phasegen
xint1 vdd 0 vcm vtop inp inn vrefp vrefn vo1 zcd1 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1 integrator1

* the second integrator's own sampler, its island held where a transfer leaves it
xsample vdd 0 vcm vtop vo1 vx2 vrefp vrefn c3o c3o_b tr2 trk c3m refp2_b refn2 sampler2
vvx2 vx2_s 0 0.78
rvx2 vx2_s vx2 1k
cdout dout 0 10f

.save v(ph1) v(ph2) v(tr1) v(vo1) v(xint1.vx1) v(xint1.vt1) v(refp1_b) v(inp) v(inn) v(vcm)
* At the project's reltol of 1e-4 each transfer's end scatters by about 0.7 mV, which is 1 % of
* the 56 mV a step adds, so this bench resolves the trips more finely, and evaluates every device
* at every step.
.option reltol=1e-5 bypass=0
.tran 0.5u {21*tclk+2u}

.control
run
rusage accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata ctgain.txt v(ph1) v(ph2) v(tr1) v(vo1) v(xint1.vx1) v(xint1.vt1) v(refp1_b) v(inp) v(inn) v(vcm)
.endc
.end
