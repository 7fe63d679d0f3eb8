* addsepd quantizer: held samples of both branches, StrongARM and SR latch

.subckt quantizer vdd vss vo2 trk trk_b trkn trkn_b clk q q_b

* Each branch is held on its own Cq, tracked while its C4 drives vo2 and held as that phase
* ends, so both samples take the same switch charge and vo2 is never read while it floats.

* p branch hold
xtn vo2 trk x2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ smallest lvt switch, under 1 MOhm at ss settles Cq within the phase
xtp vo2 trk_b x2p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ standard Vt, because an lvt pfet leaks into Cq while vo2 is preset to vdd
xcq x2p vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ about 0.2 pF, the top of the range, to dilute the kickback

* n branch hold, a copy of the p branch
xtnn vo2 trkn x2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xtn
xtpn vo2 trkn_b x2n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same as xtp
xcqn x2n vss sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8 $ same as xcq

* evaluate enable
* The StrongARM evaluates once per clk rise, while both samples hold, and precharges as soon as
* trk rises. Its precharge kick then lands on x2p while that switch is on, and on x2n, which
* tracks again through phase 2 before the next decision.
* armed stays low after trk falls until clk falls, which blocks a second evaluation of a
* fresh sample in the few ns between the two edges.
* clk may be trkn_b itself: eval follows it through two gates, so the n switch is already off
* when the input pair starts to draw charge.
xa1 armed clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ rearms while clk is low
xa2 armed trk na vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ disarms when tracking starts
xa3 na clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ only while clk is high
xe1 evb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up, L = 0.3 against leakage at ff
xe2 evb armed vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NAND pull-up
xe3 evb clk ne vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-down, doubled for the series pair
xe4 ne armed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NAND pull-down, doubled for the series pair
xe5 eval evb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives the tail, the precharge gates and the dummy
xe6 eval evb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ pull-down of the eval driver

* StrongARM comparator
* Each dummy releases its channel and overlap charge as eval rises, which cancels most
* of the charge its input device pulls from the held sample when that device's channel forms.
xdm eval x2p eval vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kickback dummy, half of xm1
xdmn eval x2n eval vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ kickback dummy, half of xm2
xmt tail eval vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ tail switch, L = 0.3 cuts its leakage at ff, still a 2 ns decision at ss
xm1 n1 x2p tail vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input on Cq, twice the dummy so their overlap charges cancel
xm2 n2 x2n tail vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input on the n sample, matches xm1
xm3 o1 o2 n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch NMOS, minimum
xm4 o2 o1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch NMOS, minimum
xm5 o1 o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch PMOS, minimum
xm6 o2 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ latch PMOS, minimum
xp1 o1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, L = 0.3 for low leakage, it has a whole phase
xp2 o2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge
xp3 n1 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge, clears memory on the inner node
xp4 n2 eval vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ precharge

* latch drivers
* o1 and o2 both sit high during precharge, so these inverters present the same load
* whatever the last decision was. With the SR latch right on o1 and o2 its load followed
* the last decision and left about 2 mV of memory.
xbs1 set o1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, L = 0.3 against leakage at ff, equal load on o1
xbs2 set o1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width
xbr1 reset o2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width, equal load on o2
xbr2 reset o2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum width

* SR latch of two NOR gates, set high forces q high
xs1 sq reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, doubled for the series pair, L = 0.3 against leakage
xs2 q q_b sq vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up
xs3 q reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
xs4 q q_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
xr1 sr set vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up, doubled for the series pair, L = 0.3 against leakage
xr2 q_b q sr vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NOR pull-up
xr3 q_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, minimum width
xr4 q_b q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ NOR pull-down, minimum width

* estimated wire loads
cw_vo2 vo2 vss 3f $ estimated wire load
cw_x2p x2p vss 2f $ estimated wire load
cw_x2n x2n vss 2f $ estimated wire load
cw_trkn trkn vss 2f $ estimated wire load
cw_trkn_b trkn_b vss 2f $ estimated wire load
cw_clk clk vss 3f $ estimated wire load
cw_armed armed vss 1f $ estimated wire load
cw_evb evb vss 1f $ estimated wire load
cw_eval eval vss 3f $ estimated wire load
cw_trk trk vss 2f $ estimated wire load
cw_trk_b trk_b vss 2f $ estimated wire load
cw_tail tail vss 1f $ estimated wire load
cw_n1 n1 vss 1f $ estimated wire load
cw_n2 n2 vss 1f $ estimated wire load
cw_o1 o1 vss 2f $ estimated wire load
cw_o2 o2 vss 2f $ estimated wire load
cw_set set vss 1f $ estimated wire load
cw_reset reset vss 1f $ estimated wire load
cw_q q vss 3f $ estimated wire load
cw_q_b q_b vss 3f $ estimated wire load
.ends quantizer
