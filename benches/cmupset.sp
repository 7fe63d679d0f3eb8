* addsepd cmupset: a large common-mode upset of one integrator and the recovery of both loops
.include ../spice/addsepd.spice

.param tclk=78.125u
.param trel={2*tclk-tclk/4}
.param kick={2*tclk+11*tclk+tclk/8}
.param kick1=0
.param kick2=0
.param vdiff=0

* supply and pins
vsup vdd 0 {vdd}
vclk clk_s 0 pulse(0 {vdd} 0 5n 5n {tclk/2-5n} {tclk})
rclk clk_s clk 100
vrst rst_s 0 pwl(0 0 {trel} 0 {trel+5n} {vdd})
rrst rst_s rst_n 100
vten ten_s 0 0
rten ten_s test_en 100
vtsl tsl_s 0 0
rtsl tsl_s test_sel 100

vinp inp_s 0 {0.9+vdiff/2}
rinp inp_s inp 10k
vinn inn_s 0 {0.9-vdiff/2}
rinn inn_s inn 10k
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 1k
vrfp rfp_s 0 1.35
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 0.45
rrfn rfn_s vrefn 1k

xdut vdd 0 clk rst_n inp inn vcm vrefp vrefn dout test_en test_sel addsepd
cdout dout 0 10f

* Charge on one loop's integrating capacitor early in phase 1 of cycle 12, as in the cmfb bench
* but sized for a common-mode upset of about 0.8 V. A positive kick lowers the threshold and
* with it the output common mode.
* The first integrator is simulated from its extracted netlist, which is flat, so its node is
* xcm_vi and not xcm.vi. A kick into xcm.vi lands on a new, unconnected node and moves nothing.
ikick1 0 xdut.xint1.xcm_vi pulse(0 {kick1} {kick} 10n 10n 1u 1)
ikick2 0 xdut.xint2.xcm.vi pulse(0 {kick2} {kick} 10n 10n 1u 1)

.save v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.tr1) v(xdut.tr2) v(xdut.vo1) v(xdut.vo2)
+ v(xdut.xint1.vt1) v(xdut.xint2.vt2) v(xdut.timeout) v(xdut.vtop)
.tran 0.5u {44*tclk+2u}

.control
run
rusage accept trantime
set wr_singlescale
set wr_vecnames
wrdata cmupset.txt v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.tr1) v(xdut.tr2) v(xdut.vo1) v(xdut.vo2) v(xdut.xint1.vt1) v(xdut.xint2.vt2) v(xdut.timeout) v(xdut.vtop)
.endc
.end
