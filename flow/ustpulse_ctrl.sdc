# 100 MHz, with the bit source and the macro's buffers on the same clock

current_design ustpulse_ctrl

set clock_period 10.0
create_clock -name clk -period $clock_period [get_ports clk]

set_input_delay  [expr {0.2 * $clock_period}] -clock clk [delete_from_list [all_inputs] [get_ports {clk rst_n}]]
set_output_delay [expr {0.2 * $clock_period}] -clock clk [all_outputs]

# rst_n is asserted asynchronously and released by the bit source on the clock
set_input_delay [expr {0.2 * $clock_period}] -clock clk [get_ports rst_n]

set_load 0.01 [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [delete_from_list [all_inputs] [get_ports clk]]

# 5% on every delay, late paths slower and early ones faster
set_timing_derate -late  1.05
set_timing_derate -early 0.95
