* integrator2: second SeP-D integrator, half the capacitors of the first
.include conveyor.spice
.include cmfb.spice

.subckt integrator2 vdd vss vcm vtop vo1 vrefp vrefn vo2 zcd2 vbn vbnc
+ ph1 ph1_b ph2 ph2_b rst tr2 tr2_b c3s c3s_b s2 refp_b refn pre_b ramp hold

* C3 (four units) and Cd2 (three units) share one top plate
xc31 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ 0.375 pF unit, C3/C4 = 0.5 from equal units
xc32 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc33 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc34 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xcd1 c3t cdb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ 0.375 pF unit, Cd2/C4 = 0.375 from equal units
xcd2 c3t cdb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xcd3 c3t cdb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit

* shared top plate: vtop while C3 tracks vo1, island during the transfer
xtcm c3t c3s vtop vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ top-plate sampling switch, opens at done1
xtvx c3t tr2 vx2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ onto the second island, 14.7 kOhm

* C3 bottom plate: tracks vo1, vcm during the transfer
xc3n c3b c3s vo1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tracking TG, 20 kOhm worst over 0.35..1.8 V
xc3p c3b c3s_b vo1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracking TG, pfet half; off only while vo1 holds its state
xc3m c3b tr2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 14.7 kOhm at 0.9 V

* Cd2 bottom plate: vcm at rest, DAC reference during the transfer
xcdm cdb c3s vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rest level of the DAC capacitor
xrefp cdb refp_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 17.4 kOhm at 1.35 V
xrefn cdb refn vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.5 kOhm at 0.45 V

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
cw_c3b c3b vss 30f
cw_cdb cdb vss 23f
cw_c3t c3t vss 26f
cw_c4pb c4pb vss 60f
cw_c4pt c4pt vss 30f
cw_c4nb c4nb vss 60f
cw_c4nt c4nt vss 30f
cw_vx2 vx2 vss 8f
cw_vo2 vo2 vss 20f

* conveyor, ZCD and CMFB loads on shared nets; their inner nets carry junction capacitance only
cw_vx2c vx2 vss 3f
cw_vo2c vo2 vss 5f
cw_zcd2 zcd2 vss 6f $ conveyor output 3f and ZCD output 3f
cw_vt2 vt2 vss 5f
.ends integrator2
