* integrator1: first SeP-D integrator, one conveyor and one sampling capacitor for both branches
.include conveyor.spice
.include cmfb.spice

.subckt integrator1 vdd vss vcm vtop vinp vinn vrefp vrefn vo1 zcd1 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp_b refn pre_b ramp hold

* C1, two 0.75 pF units, top plate on the island side
xc1a c1t c1b sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 0.75 pF unit, C1/C2 = 0.25 from equal units
xc1b c1t c1b sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 0.75 pF unit

* C1 bottom plate: inputs while sampling, DAC reference during the transfer
xinpn c1b inp_on vinp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG, 47.5 kOhm at ss over 0.45..1.35 V
xinpp c1b inp_on_b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG, pfet half
xinnn c1b inn_on vinn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG, same as inp
xinnp c1b inn_on_b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ input TG, pfet half
xrefp c1b refp_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 17.4 kOhm at 1.35 V, standard Vt does not leak
xrefn c1b refn vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.5 kOhm at 0.45 V

* C1 top plate: vtop while sampling, island during the transfer (nfet only on the island)
xtcm c1t s1 vtop vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ top-plate sampling switch, 14.7 kOhm
xtvx c1t tr1 vx1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ carries the island current, 9.8 kOhm

* C2p, eight 0.75 pF units, both plates switched so the idle state floats untouched
xc2p1 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 0.75 pF unit of the 6 pF C2p
xc2p2 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2p3 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2p4 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2p5 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2p6 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2p7 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2p8 c2pt c2pb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xspx vx1 ph1 c2pt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ island side, 9.8 kOhm at 0.9 V
xspn vo1 ph1 c2pb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output TG, 18.6 kOhm worst over 0.35..1.8 V at ss
xspp vo1 ph1_b c2pb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output TG; standard Vt because vo is preset to vdd while it is off

* C2n
xc2n1 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ 0.75 pF unit of the 6 pF C2n
xc2n2 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2n3 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2n4 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2n5 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2n6 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2n7 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xc2n8 c2nt c2nb sky130_fd_pr__cap_mim_m3_1 w=19.21 l=19.21 $ unit
xsnx vx1 ph2 c2nt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as C2p
xsnn vo1 ph2 c2nb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as C2p
xsnp vo1 ph2_b c2nb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as C2p

* conveyor, 1.0 uA ramp
xcc vdd vss vx1 vt1 vo1 zcd1 pre_b ramp vbn vbnc conveyor units=10

* common-mode loop
xcm vdd vss vcm vo1 vt1 tr1 tr1_b s1 hold rst vbn cmfb

* reset ties the island to vtop and the output to vcm, which leaves C2p and C2n at their
* resting common mode as the phases alternate
xrx vx1 rst vtop vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ reset only, 48 kOhm
xro vo1 rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ reset only
.ends integrator1
