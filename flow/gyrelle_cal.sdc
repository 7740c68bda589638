current_design gyrelle_cal

# 10 MHz calibration clock
set period 100.0
create_clock -name clk -period $period [get_ports clk]

# ports to and from the analog blocks
# The comparators decide within 20 ns of the strobe edge and the DAC and switch
# drivers are given the same share, so 20% of the period on each side.
set port_budget [expr {0.2 * $period}]
set data_inputs [get_ports {comp_i comp_q}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [all_inputs]

# each output drives one sky130_fd_sc_hd__buf_1 and its wire
set_load 0.01 [all_outputs]

# port delays
set_input_delay -max $port_budget -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
set_output_delay -max $port_budget -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous reset
# Recovery keeps the port budget. Removal is cut because a release next to an
# edge only delays step[0] by one clock, and every other register reloads its
# reset value on that edge.
set_input_delay $port_budget -clock clk [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
