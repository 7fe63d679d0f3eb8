* addsepd: second-order SeP-D switched-capacitor delta-sigma modulator
.include bias.spice
.include phasegen.spice
.include testmux.spice
.include integrator1.spice
.include integrator2.spice
.include quantizer.spice
.include islandref.spice

.subckt addsepd vdd vss clk rst_n inp inn vcm vrefp vrefn dout test_en test_sel

* The stall timer runs only while a transfer is open, so it fires only on a stall.
xbias vdd vss vbn vbnc vbp tmr_clr tmr_join timeout bias

xphase vdd vss clk rst_n zcd1 zcd2 timeout y1 y1_b
+ ph1 ph1_b ph2 ph2_b rst tmr_rst tmr_clr tmr_join dout
+ tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1
+ tr2 tr2_b trk c3o c3o_b c3m s2 refp2_b refn2 pre2_b ramp2 hold2 phasegen

xmux vdd vss inp inn vcm vrefp vrefn test_en test_sel vinp vinn testmux

xint1 vdd vss vcm vtop vinp vinn vrefp vrefn vo1 zcd1 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1 integrator1

xint2 vdd vss vcm vtop vo1 vrefp vrefn vo2 zcd2 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst c3o c3o_b tr2 tr2_b trk c3m s2 refp2_b refn2 pre2_b ramp2 hold2 integrator2

xquant vdd vss vo2 ph1 ph1_b ph2 ph2_b ph2_b y1 y1_b quantizer

* island level
xisland vcm vrefn vtop vss islandref

* bias line decoupling, so switching transients of the ramp sinks don't move the shared gates
xdvbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
xdvbnc vbnc vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF

* estimated wire loads on the long control nets
cw_ph1 ph1 vss 10f
cw_ph2 ph2 vss 10f
cw_ph1b ph1_b vss 8f
cw_ph2b ph2_b vss 8f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 6f
cw_vbp vbp vss 4f
cw_vinp vinp vss 6f
cw_vinn vinn vss 6f
cw_dout dout vss 5f
.ends addsepd
