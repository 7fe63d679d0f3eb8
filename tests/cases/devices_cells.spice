* cells of the device count case
.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
xn y a vss vss sky130_fd_pr__nfet_01v8
+ w=0.5 l=0.15 $ continued line
.ends
.subckt buffer a y vdd vss
x1 a m vdd vss inverter
x2 m y vdd vss inverter
xc m vss sky130_fd_pr__cap_mim_m3_1 w = 5 l = 5
.ends
* a second definition, which ngspice ignores
.subckt buffer a y vdd vss
x1 a y vdd vss inverter
.ends
.subckt sky130_fd_sc_hd__dfrtp_1_like A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
.ends
