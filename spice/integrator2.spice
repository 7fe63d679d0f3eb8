* integrator2: second SeP-D integrator, half the capacitors of the first
.include conveyor.spice
.include cmfb.spice
.include sampler2.spice

.subckt integrator2 vdd vss vcm vtop vo1 vrefp vrefn vo2 zcd2 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst c3o c3o_b tr2 tr2_b trk c3m s2 refp_b refn pre_b ramp hold

* C3 and Cd2 first, so that a block deck holding the sampler alone draws its mismatch as here
xsample vdd vss vcm vtop vo1 vx2 vrefp vrefn c3o c3o_b tr2 trk c3m refp_b refn sampler2

* designed loss
* Cl sits across the active C4 for the transfer and leaves at done2 with vx2 on the threshold,
* taking 1 % of the state within the branch's own transfer. Parked like C3 between transfers.
* The block runs fit 0.2 to 0.6 % for 0.7 %, so the smaller sizes left sndr_peak without margin.
xcl clt clb sky130_fd_pr__cap_mim_m3_1 w=3.85 l=3.85 $ about 30 fF, C4 l/(1 - l) for l = 1 %
xclt clt tr2 vx2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 21 fF needs no more than the smallest switch
xclbn clb tr2 vo2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output TG
xclbp clb tr2_b vo2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ output TG; standard Vt, vo2 is preset to vdd
xclpt clt trk vtop vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parked top
xclpb clb trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parked bottom

* C4p, eight 0.375 pF units
xc4p1 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ 0.375 pF unit of the 3 pF C4p
xc4p2 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4p3 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4p4 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4p5 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4p6 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4p7 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4p8 c4pt c4pb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xspx vx2 ph1 c4pt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ island side
xspn vo2 ph1 c4pb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ output TG, 18.6 kOhm worst at ss
xspp vo2 ph1_b c4pb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ output TG; standard Vt because vo2 is preset to vdd while it is off

* C4n
xc4n1 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ 0.375 pF unit of the 3 pF C4n
xc4n2 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4n3 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4n4 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4n5 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4n6 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4n7 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc4n8 c4nt c4nb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xsnx vx2 ph2 c4nt vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as C4p
xsnn vo2 ph2 c4nb vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same as C4p
xsnp vo2 ph2_b c4nb vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same as C4p

* conveyor, 0.6 uA ramp
xcc vdd vss vx2 vt2 vo2 zcd2 pre_b ramp vbn vbnc conveyor units=6

* common-mode loop
xcm vdd vss vcm vo2 vt2 tr2 tr2_b s2 hold rst vbn cmfb

* reset
xrx vx2 rst vtop vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ reset only
xro vo2 rst vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ reset only

* estimated wire loads, MIM bottom plates at 2 % and top plates at 1 %
cw_c4pb c4pb vss 60f
cw_c4pt c4pt vss 30f
cw_c4nb c4nb vss 60f
cw_c4nt c4nt vss 30f
cw_vx2 vx2 vss 8f
cw_vo2 vo2 vss 20f
cw_clt clt vss 2f
cw_clb clb vss 2f

* conveyor, ZCD and CMFB loads on shared nets; their inner nets carry junction capacitance only
cw_vx2c vx2 vss 3f
cw_vo2c vo2 vss 5f
cw_zcd2 zcd2 vss 6f $ conveyor output 3f and ZCD output 3f
cw_vt2 vt2 vss 5f
.ends integrator2
