* device count case: two inverters in a buffer, the buffer used twice, one kit flop
.include devices_cells.spice
xb1 a b vdd 0 buffer
xb2 b c vdd 0 buffer
xf1 c 0 0 vdd vdd d sky130_fd_sc_hd__dfrtp_1_like
cload d 0 1f
.end
