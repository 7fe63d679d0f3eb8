* addsepd dc: whole modulator from reset, 0.45 V differential DC input, 160 cycles
.include ../spice/addsepd.spice

.param tclk=78.125u
.param trel={2*tclk-tclk/4}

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

* analog inputs through their source impedances
vinp inp_s 0 1.125
rinp inp_s inp 10k
vinn inn_s 0 0.675
rinn inn_s inn 10k
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 1k
vrfp rfp_s 0 1.35
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 0.45
rrfn rfn_s vrefn 1k

xdut vdd 0 clk rst_n inp inn vcm vrefp vrefn dout test_en test_sel addsepd
cdout dout 0 10f

* vx2 and vt2 let measure/cmconversion.py read the second integrator's C4 voltage beside vo2
.save v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.tr1) v(xdut.tr2) v(xdut.vo1) v(xdut.vo2) i(vsup)
+ v(vcm) i(vvcm) v(vrefp) i(vrfp) v(vrefn) i(vrfn) v(xdut.xint2.vx2) v(xdut.xint2.vt2)
.tran 0.5u {162*tclk+2u}

.control
run
rusage accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(dout) v(xdut.ph1) v(xdut.ph2) v(xdut.tr1) v(xdut.tr2) v(xdut.vo1) v(xdut.vo2) i(vsup) v(vcm) i(vvcm) v(vrefp) i(vrfp) v(vrefn) i(vrfn) v(xdut.xint2.vx2) v(xdut.xint2.vt2)
.endc
.end
