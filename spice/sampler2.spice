* sampler2: C3 and Cd2 with their switches, the second integrator's input
.subckt sampler2 vdd vss vcm vtop vo1 vx2 vrefp vrefn c3o c3o_b tr2 trk c3m refp_b refn

* C3 (four units) and Cd2 (three units) share one top plate
xc31 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ 0.375 pF unit, C3/C4 = 0.5 from equal units
xc32 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc33 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xc34 c3t c3b sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xcd1 c3t cdb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ 0.375 pF unit, Cd2/C4 = 0.375 from equal units
xcd2 c3t cdb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit
xcd3 c3t cdb sky130_fd_pr__cap_mim_m3_1 w=13.54 l=13.54 $ unit

* shared top plate: vtop while C3 tracks vo1 and while parked, island during the transfer
xtcm c3t trk vtop vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ top-plate sampling switch, opens at done1
xtvx c3t tr2 vx2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ onto the second island, 14.7 kOhm

* C3 bottom plate: tracks vo1 only while the first transfer drives it, vcm otherwise
* Back on a floating vo1 after done2 it moved vo1 and, through the first island's parasitic
* capacitance, took about 1 % of the first integrator's state a cycle.
xc3n c3b c3o vo1 vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ tracking TG, 20 kOhm worst over 0.35..1.8 V, 30 ns with C3
xc3p c3b c3o_b vo1 vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tracking TG, pfet half
xc3m c3b c3m vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 14.7 kOhm at 0.9 V

* Cd2 bottom plate: vcm at rest, DAC reference during the transfer
xcdm cdb trk vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ rest level of the DAC capacitor
xrefp cdb refp_b vrefp vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.35 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 17.4 kOhm at 1.35 V
xrefn cdb refn vrefn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 5.5 kOhm at 0.45 V

* estimated wire loads, MIM bottom plates at 2 % and top plates at 1 %
cw_c3b c3b vss 30f
cw_cdb cdb vss 23f
cw_c3t c3t vss 26f
.ends sampler2
