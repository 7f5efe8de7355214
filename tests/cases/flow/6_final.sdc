###############################################################################
# Created by write_sdc
###############################################################################
current_design march_controller
create_clock -name clk -period 100.0000 [get_ports {clk}]
set_output_delay 2.0000 -clock [get_clocks {clk}] -clock_fall -max -add_delay [get_ports {we}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_fanout 10.0000 [current_design]
