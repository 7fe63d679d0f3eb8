* cmfb: integrating common-mode loop that sets the conveyor threshold
.subckt cmfb vdd vss vcm vo vt trk trk_b dump hold rst vbn

* sense capacitor, top plate switched, bottom plate on vcm
xcs sa vcm sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1 $ 0.3 pF, gain 2Cs/Cc = 0.6 per cycle
xsn vo trk sa vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ sense TG, 194 kOhm worst at ss settles 0.3 pF
xsp vo trk_b sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sense TG; standard Vt so the preset to vdd does not leak into the loop
xsd sa dump vi vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ dump into the virtual ground near 0.9 V

* integrating capacitor and its reset
xcc vi out sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1.0 pF sets the loop gain with Cs
xrs vi rst out vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ reset makes the OTA a follower of vcm

* five-transistor OTA, non-inverting input on vcm
xm1 d1 vcm tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ input pair in weak inversion, gm about 0.6 uS
xm2 out vi tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm1
xm3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long mirror for output resistance
xm4 out d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm3
xm5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half a unit, 50 nA tail

* hold
* The hold closes only after the second transfer of a cycle, so both branches see the same
* threshold and the loop's kT/C and OTA noise stay common mode.
xh out hold vt vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long channel keeps the held threshold from leaking
xch vt vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF hold, kT/C lands on the common mode only
.ends cmfb
