# test_ctrl on the modulator clock, 12.8 kHz
current_design test_ctrl

set period 78125.0
create_clock -name clk -period $period [get_ports clk]

# The tester moves rst_n, test_en and test_sel in phase 2, as the benches do. dout comes from
# the modulator's output register, clocked on the rising edge.
set_input_delay [expr 0.25 * $period] -clock clk -clock_fall [get_ports {rst_n test_en test_sel}]
set_input_delay -max [expr 0.1 * $period] -clock clk [get_ports dout]
set_input_delay -min 0 -clock clk [get_ports dout]
set_output_delay [expr 0.1 * $period] -clock clk [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
