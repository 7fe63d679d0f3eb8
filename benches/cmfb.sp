* addsepd cmfb: both common-mode loops recovering from a charge kick on their integrators
.include ../spice/addsepd.spice

.param tclk=78.125u
.param trel={2*tclk-tclk/4}
.param kick={2*tclk+11*tclk+tclk/8}
* kick currents, each for 1 us, so 0.28u puts 0.28 pC on the first loop
.param kick1=0.28u
.param kick2=0.1u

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

* zero differential input
vinp inp_s 0 0.9
rinp inp_s inp 10k
vinn inn_s 0 0.9
rinn inn_s inn 10k
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 1k
vrfp rfp_s 0 1.35
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 0.45
rrfn rfn_s vrefn 1k

xdut vdd 0 clk rst_n inp inn vcm vrefp vrefn dout test_en test_sel addsepd
cdout dout 0 10f

* Charge on each loop's integrating capacitor early in phase 1 of cycle 12. The hold passes it to
* the threshold in phase 2, which throws the output common modes about 0.3 V off (the second one
* also takes half of the first one's error through C3).
* integrator1 is simulated from its extraction, which names the CMFB's inner net xcm_vi. A
* source on the schematic's name would hang on a node of its own and leave the first loop unkicked.
ikick1 0 xdut.xint1.xcm_vi pulse(0 {kick1} {kick} 10n 10n 1u 1)
ikick2 0 xdut.xint2.xcm.vi pulse(0 {kick2} {kick} 10n 10n 1u 1)

.save v(xdut.ph1) v(xdut.ph2) v(xdut.tr1) v(xdut.tr2) v(xdut.vo1) v(xdut.vo2)
+ v(xdut.zcd1) v(xdut.zcd2) v(xdut.xphase.st1d) v(xdut.xphase.st2d)
.tran 0.5u {36*tclk+2u}

.control
run
rusage accept rejected trantime
set wr_singlescale
set wr_vecnames
wrdata cmfb.txt v(xdut.ph1) v(xdut.ph2) v(xdut.tr1) v(xdut.tr2) v(xdut.vo1) v(xdut.vo2) v(xdut.zcd1) v(xdut.zcd2) v(xdut.xphase.st1d) v(xdut.xphase.st2d)
.endc
.end
