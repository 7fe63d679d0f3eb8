* zcd: two-stage zero-crossing detector, out high while inp > inm
.subckt zcd vdd vss inp inm out vbn

* input pair
xm1 d1 inp tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ gm/ID 22 at 100 nA, 3 um2 of gate against flicker
xm2 d2 inm tail vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches xm1

* cascodes
* Their gates sit on inm, which stays near 0.9 V while inp swings from -0.3 to 2.1 V. The lvt
* cascode then holds the pair's drains one Vt step above the tail without another bias line.
xm1c n1 inm d1 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt leaves the pair about 0.1 V of Vds, wider would load d1
xm2c n2 inm d2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches xm1c

* mirror load, diode on the threshold side
xm3 n1 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ gm/gds above 700, n1 balance 0.67 V at ss
xm4 n2 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches xm3

* tail
xm7 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units, 200 nA

* second stage
xm5 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.45 l=0.5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 150 nA at the mirror's |Vgs|, trips at the n1 balance with a small gate
xm6 out vbn vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 1.5 units, 150 nA sink
.ends zcd
