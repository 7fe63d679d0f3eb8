* testmux: input selection for normal and production-test modes
.subckt testmux vdd vss inp inn vcm vrefp vrefn test_en test_sel outp outn

* mode decode
xien test_en vss vss vdd vdd en_b sky130_fd_sc_hd__inv_1
xisl test_sel vss vss vdd vdd sel_b sky130_fd_sc_hd__inv_1
xzero en_b test_sel vss vss vdd vdd zero_on sky130_fd_sc_hd__nor2_1
xquar en_b sel_b vss vss vdd vdd quarter_on sky130_fd_sc_hd__nor2_1
xqinv quarter_on vss vss vdd vdd quarter_b sky130_fd_sc_hd__inv_1

* normal path, on while test_en is low
xnpn outp en_b inp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ in series with the 10 kOhm source, kept under 10 kOhm
xnpp outp test_en inp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ pfet half
xnnn outn en_b inn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ same for inn
xnnp outn test_en inn vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ pfet half

* divider of eight equal res_high_po units, 3:2:3, switched off in normal mode
xep vrefp en_b rtop vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ end switch, 310 Ohm at ss_passives_low, so both ends take 0.15 % of the 324 kOhm string
xr1 rtop t1 vss sky130_fd_pr__res_high_po w=1 l=150 $ 50 kOhm unit, 1 um wide for matching
xr2 t1 t2 vss sky130_fd_pr__res_high_po w=1 l=150 $ unit
xr3 t2 thi vss sky130_fd_pr__res_high_po w=1 l=150 $ unit, tap at 3/8
xr4 thi tmid vss sky130_fd_pr__res_high_po w=1 l=150 $ unit
xr5 tmid tlo vss sky130_fd_pr__res_high_po w=1 l=150 $ unit, tap at 5/8
xr6 tlo t6 vss sky130_fd_pr__res_high_po w=1 l=150 $ unit
xr7 t6 t7 vss sky130_fd_pr__res_high_po w=1 l=150 $ unit
xr8 t7 rbot vss sky130_fd_pr__res_high_po w=1 l=150 $ unit
xen rbot test_en vrefn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ end switch at 0.45 V, 170 Ohm at ss_passives_low

* test sources, static so only settling matters
xqp outp quarter_on thi vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ quarter scale, 1.0125 V
xqpp outp quarter_b thi vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet half, the nfet alone barely conducts at 1.0125 V with ss and 1.71 V
xqn outn quarter_on tlo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ quarter scale, 0.7875 V
xqnp outn quarter_b tlo vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ pfet half, same as outp
xzp outp zero_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ zero input, both sides on vcm
xzn outn zero_on vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ zero input

* estimated wire loads
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_thi thi vss 5f
cw_tlo tlo vss 5f
.ends testmux
