# CLOCK
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Neither kit cell gets a clock of its own. The timer passes clk through the or2b and through
# dlclkp (CLK to GCLK), checks dlclkp's GATE against the rising edge, and infers a gating check on
# the or2b's B_N against the falling edge, which holds the worst setup slack at half a period.

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]
set_output_delay -max 6.25 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# pd and rst_n clear every register asynchronously. Their release reaches the synchroniser while
# its clock is held high and the counter while its gate is shut, so they keep their recovery and
# gating setup bounds and have no removal or hold check.
set_input_delay 0 -clock clk [get_ports {pd rst_n}]
set_false_path -hold -from [get_ports {pd rst_n}]
