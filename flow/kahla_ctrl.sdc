current_design kahla_ctrl

# CLOCK
set period 390.625
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# comp is sampled on both clock edges, so it also gets a budget from the falling edge.
# wake, start and comp pass through two-flop synchronizers and rst_n clears the flops directly.
# Their input delays bound only the first stage and the recovery and removal checks.
set inputs [list [get_ports rst_n] [get_ports wake] [get_ports start] [get_ports comp]]
set io_delay [expr {0.2 * $period}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay $io_delay -clock clk $inputs
set_input_delay $io_delay -clock clk -clock_fall -add_delay [get_ports comp]
set_output_delay $io_delay -clock clk [all_outputs]
set_load 0.02 [all_outputs]
