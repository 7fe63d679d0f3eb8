* phasegen: non-overlapping phases, DAC history and the two integrator sequencers
.subckt phasegen vdd vss clk rst_n zcd1 zcd2 timeout y1 y1_b
+ ph1 ph1_b ph2 ph2_b rst tmr_rst tmr_clr st2d_b dout
+ tr1 tr1_b s1 inp_on inp_on_b inn_on inn_on_b refp1_b refn1 pre1_b ramp1 hold1
+ tr2 tr2_b trk c3o c3o_b c3m s2 refp2_b refn2 pre2_b ramp2 hold2

* Every gate is size 1 because it drives a few fF of switch gates, except the preset drivers.

* clock buffer
xclkb clk vss vss vdd vdd clk_b sky130_fd_sc_hd__inv_1
xclkbuf clk_b vss vss vdd vdd clk_buf sky130_fd_sc_hd__inv_1

* non-overlap generator
xph1 clk_b ph2_dly vss vss vdd vdd ph1 sky130_fd_sc_hd__nor2_1
xph2 clk_buf ph1_dly vss vss vdd vdd ph2 sky130_fd_sc_hd__nor2_1
xph1b ph1 vss vss vdd vdd ph1_b sky130_fd_sc_hd__inv_1
xph2b ph2 vss vss vdd vdd ph2_b sky130_fd_sc_hd__inv_1

* The gap is set by these two RC delays and tracks the sheet resistance and MIM corners.
xr_ph1 ph1_b ph1_rc vss sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, with 0.46 pF gives the 30 ns gap
xc_ph1 ph1_rc vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6 $ 0.23 pF, bottom plate on vss
xph1d ph1_rc vss vss vdd vdd ph1_dly sky130_fd_sc_hd__inv_1
xph1z ph1_rc ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ph1_dly follows ph1 up at once, only its fall is delayed
xr_ph2 ph2_b ph2_rc vss sky130_fd_pr__res_high_po w=0.35 l=100 $ same as ph1
xc_ph2 ph2_rc vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6 $ same as ph1
xph2d ph2_rc vss vss vdd vdd ph2_dly sky130_fd_sc_hd__inv_1
xph2z ph2_rc ph2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ same as ph1

* phase and timer reset
xtmr ph1 ph2 vss vss vdd vdd tmr_rst sky130_fd_sc_hd__nor2_1
xph tmr_rst vss vss vdd vdd ph sky130_fd_sc_hd__inv_1

* reset and DAC history
xrst rst_n vss vss vdd vdd rst sky130_fd_sc_hd__inv_1
xy2 clk_buf y1 rst_n vss vss vdd vdd y2 sky130_fd_sc_hd__dfrtp_1 $ smallest flop with a clear
xy3 clk_buf y2 rst_n vss vss vdd vdd y3 sky130_fd_sc_hd__dfrtp_1 $ no Q_N needed, the xnor takes y3 as it is
xdout y2 vss vss vdd vdd dout sky130_fd_sc_hd__buf_1 $ keeps the pin load off the flop

* Each transfer presets for a fixed time (start delayed by an RC) and only then listens to its
* ZCD: below the threshold at that moment means done at once (a clean clip at vdd), above means
* ramp until it falls below. The stall timeout is ANDed with the delayed start too, so a level
* still high from the last transfer can't end the next one.

* Every step after a trip is ordered by gate delays alone, so each trip is one cluster of
* events: C3's top plate opens before its bottom moves, an island switch opens before the
* switch that takes its capacitor elsewhere closes.

* first sequencer
* The preset delay tracks the resistor and MIM corners while the island lift and the ZCD track
* the transistors. At tt it is about 420 ns, so that with low resistors and capacitors at ss it
* still lasts about 30 % longer than the lift and the ZCD need there.
* The delay is emptied with C3's sample, 120 ns after the trip. Emptying it at the trip itself
* took the set term away from a done latch that had not yet caught, and lost the transfer.
* Its resistor hangs from tr1, which falls at the trip, so no current flows into the emptying
* switch from the sample to the phase edge; in the 120 ns between, st1_rc sags only to 80 %.
xst1r tr1 st1_rc vss sky130_fd_pr__res_high_po w=0.35 l=1290 $ about 1.2 MOhm, with 0.5 pF gives the 420 ns preset
xst1c st1_rc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF, bottom plate on vss
xst1z st1_rc done1d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the delay with the sample
xst1b st1_rc vss vss vdd vdd st1d_b sky130_fd_sc_hd__inv_1
xst1 st1d_b vss vss vdd vdd st1d sky130_fd_sc_hd__inv_1
xz1b zcd1 vss vss vdd vdd zcd1_b sky130_fd_sc_hd__inv_1
xset1 zcd1_b timeout st1d vss vss vdd vdd set1_b sky130_fd_sc_hd__o21ai_1
xhold1b done1 ph vss vss vdd vdd keep1_b sky130_fd_sc_hd__nand2_1
xdone1 set1_b keep1_b rst_n vss vss vdd vdd done1 sky130_fd_sc_hd__nand3_1
xd1b done1 vss vss vdd vdd done1_b sky130_fd_sc_hd__inv_1
xtr1 tmr_rst done1 vss vss vdd vdd tr1 sky130_fd_sc_hd__nor2_1

* C3 samples 120 ns after the trip
* The trip's switching kicks vo1 while C3 still holds it to vtop, and the kick and the ramp
* current's drop across the tracking switch settle before the top opens.
xd1r done1 done1_rc vss sky130_fd_pr__res_high_po w=0.35 l=370 $ 350 kOhm, with 0.5 pF gives 120 ns
xd1c done1_rc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
xd1z done1_rc done1_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties it as done1 clears
xd1db done1_rc vss vss vdd vdd done1d_b sky130_fd_sc_hd__inv_1
xd1d done1d_b vss vss vdd vdd done1d sky130_fd_sc_hd__inv_1
xtr1b tr1 vss vss vdd vdd tr1_b sky130_fd_sc_hd__inv_1
xpre1 tr1 st1d_b vss vss vdd vdd pre1_b sky130_fd_sc_hd__nand2_2 $ size 2 for the 2.5 um preset pfet
xramp1 tr1_b st1d_b vss vss vdd vdd ramp1 sky130_fd_sc_hd__nor2_1

* first integrator switches, once C1 has left the island and C3 has sampled
* C1's top goes back to vtop only once C3 has left it, because its switch-over kicks vtop by
* tenths of a volt, which C3 would carry into its sample. c3o is low from then to the phase edge,
* and in reset. s1 opens at the phase edge itself, so C1's top leaves vtop before its input
* switch.
xs1 tmr_rst c3o vss vss vdd vdd s1 sky130_fd_sc_hd__nor2_1
xs1b s1 vss vss vdd vdd s1_b sky130_fd_sc_hd__inv_1
* The input switch waits for s1. Closed while C1's top still floated, it drove that top below
* ground on a large step, and the island's switch leaked (ctgain 1.43 % at ss).
xhold1 ph2_b s1_b vss vss vdd vdd hold1 sky130_fd_sc_hd__nor2_1
* ph2_rc is low exactly while ph2_dly is high, so it gates the input switch one inverter sooner.
xinp ph2_rc s1_b vss vss vdd vdd inp_on sky130_fd_sc_hd__nor2_1
xinpb inp_on vss vss vdd vdd inp_on_b sky130_fd_sc_hd__inv_1
xinn ph1_rc s1_b vss vss vdd vdd inn_on sky130_fd_sc_hd__nor2_1
xinnb inn_on vss vss vdd vdd inn_on_b sky130_fd_sc_hd__inv_1

* first DAC
* The xnor equals y3&ph1 | !y3&ph2 whenever tr1 is high, and saves the y3 complement.
xdac1 y3 ph1 vss vss vdd vdd dac1 sky130_fd_sc_hd__xnor2_1
xrefp1 tr1 dac1 vss vss vdd vdd refp1_b sky130_fd_sc_hd__nand2_1
xrefn1 tr1_b dac1 vss vss vdd vdd refn1 sky130_fd_sc_hd__nor2_1

* second window, from C3's sample to done2
xwinb done1d done2_b vss vss vdd vdd win_b sky130_fd_sc_hd__nand2_1

* C3 top on vtop outside the window, on vx2 inside it, never both
xtrk done1d done2_b tr2 vss vss vdd vdd trk sky130_fd_sc_hd__a21oi_1
xtr2 win_b trk c3o vss vss vdd vdd tr2 sky130_fd_sc_hd__nor3_1
xtr2b tr2 vss vss vdd vdd tr2_b sky130_fd_sc_hd__inv_1

* C3 bottom tracks vo1 from the gap to the sample, on vcm otherwise
* At the sample the top opens first, then the tracking TG, then c3m and tr2, so the floating vo1
* never sees vcm or the second island. In the gap the TG and c3m overlap for two gate delays,
* which only vo1 sees while no C2 is on it.
xc3ob trk done2_b vss vss vdd vdd c3o_b sky130_fd_sc_hd__nand2_1 $ follows trk at the sample, and stays open after done2 while trk is back up
xc3o c3o_b vss vss vdd vdd c3o sky130_fd_sc_hd__inv_1
xc3m c3o vss vss vdd vdd c3m sky130_fd_sc_hd__inv_1

* second sequencer
xst2r done1d st2_rc vss sky130_fd_pr__res_high_po w=0.35 l=1290 $ same preset delay as the first integrator
xst2c st2_rc vss sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF
xst2z st2_rc tmr_rst vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ empties the delay at the phase edge
xst2b st2_rc vss vss vdd vdd st2d_b sky130_fd_sc_hd__inv_1
xst2d st2d_b vss vss vdd vdd st2d sky130_fd_sc_hd__inv_1
xz2b zcd2 vss vss vdd vdd zcd2_b sky130_fd_sc_hd__inv_1
xset2 zcd2_b timeout st2d vss vss vdd vdd set2_b sky130_fd_sc_hd__o21ai_1
xhold2b done2 done1d vss vss vdd vdd keep2_b sky130_fd_sc_hd__nand2_1 $ holds only inside the window, so the latch cannot flip while it has nothing to hold
xdone2 set2_b keep2_b rst_n vss vss vdd vdd done2 sky130_fd_sc_hd__nand3_1
xd2b done2 vss vss vdd vdd done2_b sky130_fd_sc_hd__inv_1
xpre2 tr2 st2d_b vss vss vdd vdd pre2_b sky130_fd_sc_hd__nand2_2 $ size 2 for the 2.5 um preset pfet
xramp2 tr2_b st2d_b vss vss vdd vdd ramp2 sky130_fd_sc_hd__nor2_1

* stall timer, counting through the first transfer and the second ramp, on half its capacitor
* for the second
xclr tr1 ramp2 vss vss vdd vdd tmr_clr sky130_fd_sc_hd__nor2_1

* second integrator switches, once tr2 has fallen
xs2 tr2 done2_b vss vss vdd vdd s2 sky130_fd_sc_hd__nor2_1
xhold2 ph2_b done2_b vss vss vdd vdd hold2 sky130_fd_sc_hd__nor2_1

* second DAC
xdac2 y1 ph1 y1_b ph2 vss vss vdd vdd dac2 sky130_fd_sc_hd__a22o_1
xrefp2 tr2 dac2 vss vss vdd vdd refp2_b sky130_fd_sc_hd__nand2_1
xrefn2 tr2_b dac2 vss vss vdd vdd refn2 sky130_fd_sc_hd__nor2_1

* estimated wire loads
cw_clk_b clk_b vss 3f
cw_clk_buf clk_buf vss 5f
cw_ph1_rc ph1_rc vss 2f
cw_ph2_rc ph2_rc vss 2f
cw_ph1_dly ph1_dly vss 3f
cw_ph2_dly ph2_dly vss 3f
cw_ph ph vss 4f
cw_y2 y2 vss 3f
cw_y3 y3 vss 2f
cw_done1 done1 vss 3f
cw_done1_b done1_b vss 3f
cw_s1_b s1_b vss 2f
cw_done1_rc done1_rc vss 2f
cw_done1d_b done1d_b vss 2f
cw_done1d done1d vss 2f
cw_done2_b done2_b vss 3f
cw_win_b win_b vss 3f
cw_trk trk vss 3f
cw_c3m c3m vss 2f
cw_c3o c3o vss 2f
cw_c3o_b c3o_b vss 2f
cw_tmr_clr tmr_clr vss 3f
cw_dac1 dac1 vss 2f
cw_done2 done2 vss 3f
cw_dac2 dac2 vss 2f
cw_st1_rc st1_rc vss 3f
cw_st2_rc st2_rc vss 3f
cw_st1d st1d_b vss 2f
cw_st2d st2d_b vss 2f
cw_set1 set1_b vss 2f
cw_set2 set2_b vss 2f
cw_keep1 keep1_b vss 2f
cw_keep2 keep2_b vss 2f
.ends phasegen
