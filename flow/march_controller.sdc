# March C- controller constraints

current_design march_controller

# Clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# Derate both corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Electrical limits and the macro's pin loads
set_max_fanout 10 [current_design]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {q[*]}]
set_load 0.02 [all_outputs]

# Macro inputs
set macro_inputs [get_ports {re ra[*] we wa[*] d[*]}]

# The macro samples its inputs around the falling edge of CLK, so setup and
# the 3 ns input hold are referred to the fall while the launch is on the rise.
set_output_delay -max 2.0 -clock clk -clock_fall $macro_inputs
set_output_delay -min -3.0 -clock clk -clock_fall -add_delay $macro_inputs

# The latches reopen after the rising edge, so no input may change within
# 0.2 ns of it.
set_output_delay -min -0.2 -clock clk -add_delay $macro_inputs

# Macro output Q, launched by the falling edge (worst access 4.65 ns at
# fs_cold) and held at least 0.5 ns after the rising edge
set_input_delay -max 4.65 -clock clk -clock_fall [get_ports {q[*]}]
set_input_delay -min 0.5 -clock clk -add_delay [get_ports {q[*]}]

# Plain budgets of 10% of the period for reset and the status outputs
set budget [expr {0.1 * $period}]
set_input_delay $budget -clock clk [get_ports rst_n]
set_output_delay $budget -clock clk [get_ports {done fail fail_address[*]}]
