* addsepd startup: bias lines of the whole modulator after a 10 us supply ramp
.include ../spice/addsepd.spice

.param tclk=78.125u

* supply, references and clock come up together, reset held low
vsup vdd 0 pwl(0 0 10u {vdd})
vclk clk_s 0 pulse(0 {vdd} 10u 5n 5n {tclk/2-5n} {tclk})
rclk clk_s clk 100
rrst rst_n 0 100
rten test_en 0 100
rtsl test_sel 0 100
vinp inp_s 0 pwl(0 0 10u 0.9)
rinp inp_s inp 10k
vinn inn_s 0 pwl(0 0 10u 0.9)
rinn inn_s inn 10k
vvcm vcm_s 0 pwl(0 0 10u 0.9)
rvcm vcm_s vcm 1k
vrfp rfp_s 0 pwl(0 0 10u 1.35)
rrfp rfp_s vrefp 1k
vrfn rfn_s 0 pwl(0 0 10u 0.45)
rrfn rfn_s vrefn 1k

xdut vdd 0 clk rst_n inp inn vcm vrefp vrefn dout test_en test_sel addsepd
cdout dout 0 10f

* Unit mirrors on the bias lines read the currents they set. They hang on the inner nets, so
* the modulator's own decoupling and mirror gates load the lines as in use.
vpn pn 0 0.9
xpn pn xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vpp pp 0 0.9
xpp pp xdut.vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* expected values
* A second bias block on a steady supply gives the lines' expected values at this corner and
* seed. Its operating point is pulled into the running state, and the same unit mirrors read it.
vref vddr 0 {vdd}
xref vddr 0 vbnr vbncr vbpr tmrr tmrr timeoutr bias
vtmrr tmrr 0 {vdd}
vrn rn 0 0.9
xrn rn vbnr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
vrp rp 0 0.9
xrp rp vbpr vddr vddr sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
.nodeset v(vbnr)=0.6 v(vbpr)={vdd-0.7}

.control
tran 20n 120u
rusage accept rejected trantime

* A line counts as settled once both unit currents stay within 5 % of their expected values and
* vbnc within 10 mV of its own, which keeps the ramp sink's cascode headroom. A line that never
* settles, or a reference that did not start, reports 1000 us.
let inref = -i(vrn)
let ipref = i(vrp)
let nlast = length(inref) - 1
let in_exp = inref[nlast]
let ip_exp = ipref[nlast]
let off_n = abs(-i(vpn) - in_exp) gt 0.05 * in_exp
let off_p = abs(i(vpp) - ip_exp) gt 0.05 * ip_exp
let off_c = abs(v(xdut.vbnc) - v(vbncr)) gt 0.01
let outside = off_n + off_p + off_c
let settle = vecmax(time * (outside gt 0)) * 1e6
let settle_vbn = vecmax(time * off_n) * 1e6
let settle_vbp = vecmax(time * off_p) * 1e6
let settle_vbnc = vecmax(time * off_c) * 1e6
if outside[nlast] gt 0
  let settle = 1000
end
if in_exp lt 20e-9
  let settle = 1000
end
let in_na = in_exp * 1e9
let ip_na = ip_exp * 1e9
let vbnc_v = v(vbncr)[nlast]
echo "settle_us = $&settle"
echo "vbn_us = $&settle_vbn"
echo "vbp_us = $&settle_vbp"
echo "vbnc_us = $&settle_vbnc"
echo "ifinal_na = $&in_na"
echo "ipfinal_na = $&ip_na"
echo "vbnc_v = $&vbnc_v"
.endc
.end
