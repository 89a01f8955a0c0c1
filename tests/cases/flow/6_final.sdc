create_clock -name clk -period 390.6250 [get_ports {clk}]
set_input_delay 78.1250 -clock [get_clocks {clk}] -add_delay [get_ports {wake}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
