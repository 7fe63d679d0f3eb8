* addsepd bias reference and stall timer

.subckt bias vdd vss vbn vbnc vbp tmr_rst join timeout

* constant-gm core
xmn1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the unit itself, so vbn needs no extra mirror
xmn2 vbp vbn vres vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ K = 8 sets about 80 mV across the resistor
xmp1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.92 l=2 ad=0.27 as=0.27 pd=2.42 ps=2.42 $ 8 % narrow to offset its larger Vsd, which lines the vbn and vbp units up
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the PMOS unit, so vbp needs no extra mirror
* The MIM on vres soaks up the charge the comparator pair kicks back when tcap is
* reset, which otherwise pulled vres and vbn down by 30 mV and 13 mV.
xcr vres vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ about 0.3 pF, RC of about 0.2 us with the resistor
xr1 vres vres1 vss sky130_fd_pr__res_high_po w=0.35 l=203 $ four legs of about 185 kOhm, length trimmed for 100 nA at tt
xr2 vres1 vres2 vss sky130_fd_pr__res_high_po w=0.35 l=203 $ leg 2
xr3 vres2 vres3 vss sky130_fd_pr__res_high_po w=0.35 l=203 $ leg 3
xr4 vres3 vss vss sky130_fd_pr__res_high_po w=0.35 l=203 $ leg 4

* bias line decoupling
* The other blocks switch right next to their current sources, and these caps keep the kicks small.
xcbn vbn vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF on vbn
xcbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ about 0.5 pF on vbp, bottom plate on vdd

* start-up
* During the supply ramp the MIM couples kick up to vdd, and xsn pulls vbp down until a
* unit on vbn has drained kick again. Running, kick sits at vss and nothing flows.
* The PMOS diode from vbp to vbn lifts the zero-current state if the core ever stalls
* after power-up, and is too weak to matter once vbp - vbn falls below about 0.55 V.
xck vdd kick sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ about 50 fF, several times the kick node load
xsn vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ microamps into the PMOS diode while kicked
xsd kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, drains kick in about 1 us once the core runs
xsu vbn vbn vbp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long and narrow to keep its leakage far below the unit

* cascode gate
xmp3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit into the cascode diode
xmc1 vbnc vbnc cdiode vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ L = 40 in two halves, the models stop at L = 20
xmc2 cdiode vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ high current density lifts vbnc about 0.25 V above a W=1 L=1 cascode

* timer charge source, ten units in series for about 10 nA
xtc1 tc1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stacked units track the core better than one long device
xtc2 tc2 vbp tc1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc3 tc3 vbp tc2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc4 tc4 vbp tc3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc5 tc5 vbp tc4 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc6 tc6 vbp tc5 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc7 tc7 vbp tc6 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc8 tc8 vbp tc7 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc9 tc9 vbp tc8 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack
xtc10 tc10 vbp tc9 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack

* The cascode holds the stack still while tcap is reset, so the stack gate charge
* does not kick vbp at every phase edge.
xtk tcap vss tc10 vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode with its gate on vss, its source sits a threshold above vss

* timer capacitor and reset
* The ramp is compared with the core resistor voltage, so the delay goes as R*C
* and not as the PTAT unit current.
* The first transfer sees both halves (12.5 us at tt, 15.2 us at ss, near 1.3 times the done1
* deadline) and the second ramp one half (8.3 us at ss), so a stalled second transfer ends a fixed
* time after its own ramp began. Both halves are joined except during the second ramp, so the
* common clear empties both.
xct tcap vss sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8 $ about 0.7 pF, 5.6 us at 10 nA into 80 mV
xcth tcap2 vss sky130_fd_pr__cap_mim_m3_1 w=18.8 l=18.8 $ second half
xths tcap join tcap2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sits near vss, so an nfet passes it
xtr tcap tmr_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clears tcap in about 3 ns at every corner

* comparator, PMOS pair at about 80 mV
xta ctail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit of tail current
xca cmir tcap ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair sized for a few mV offset
xcb oa vres ctail vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pair
xcm1 cmir cmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xcm2 oa cmir vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ mirror load
xoc oa tmr_rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ clears the comparator output inside the reset pulse

* trip latch
* trip_b is held by a weak keeper and the latch NMOS instead of a vbp load, because a
* load on vbp kicked the bias lines by about 12 mV whenever trip_b was reset.
xs2n trip_b oa vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ set device, outpulls the keeper as oa rises
xkp trip_b timeout vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ keeper, about 1 uA so the set device wins early
xlat trip_b timeout vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the tripped state, weak enough for the reset PMOS to win
xrp trip_b rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets trip_b high within a few ns of tmr_rst
xinr tmr_rst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_1
xino trip_b vss vss vdd vdd timeout sky130_fd_sc_hd__inv_1

* estimated wire loads
cw_vbn vbn vss 5f $ estimated wire load, runs to every block
cw_vbp vbp vss 5f $ estimated wire load, runs to every block
cw_vbnc vbnc vss 5f $ estimated wire load, runs to every block
cw_vres vres vss 3f $ estimated wire load
cw_kick kick vss 2f $ estimated wire load
cw_vres1 vres1 vss 2f $ estimated wire load
cw_vres2 vres2 vss 2f $ estimated wire load
cw_vres3 vres3 vss 2f $ estimated wire load
cw_tcap tcap vss 5f $ estimated wire load, bottom plate sits on vss
cw_tcap2 tcap2 vss 2f $ estimated wire load
cw_ctail ctail vss 2f $ estimated wire load
cw_cmir cmir vss 2f $ estimated wire load
cw_oa oa vss 2f $ estimated wire load
cw_trip_b trip_b vss 3f $ estimated wire load
cw_rst_b rst_b vss 2f $ estimated wire load
cw_timeout timeout vss 5f $ estimated wire load
cw_tmr_rst tmr_rst vss 5f $ estimated wire load
.ends bias
