current_design spotloc_ctrl

# CLOCK
create_clock -name clk -period 100.0 [get_ports clk]

# Applied at both corners, for setup and hold alike.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ANALOG CORE INPUTS
# The winner lines, dec and clip settle during HOLD and DECIDE, at least one
# clock before LATCH registers them. Half a period is budgeted for the core.
set analog_inputs [get_ports {win_e[*] win_o[*] dec clip}]
set_input_delay -clock clk -max 50.0 $analog_inputs
set_input_delay -clock clk -min 0.0 $analog_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $analog_inputs

# LEVEL
# level rises at any moment of the exposure and passes through a two-stage
# synchroniser of its own.
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports level]
set_false_path -from [get_ports level]

# HOST INPUTS
# start passes through the two-stage synchroniser. fast and auto are sampled
# only as start_sync rises, and the host holds them steady around start.
set host_inputs [get_ports {start fast auto rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $host_inputs
set_false_path -from [get_ports {start fast auto}]

# rst_n is released without regard to clk. Every register reloads its reset
# value in SLEEP while start is low, so a release that misses an edge at some
# flops is harmless, and recovery and removal are not timed.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The sequence lines feed the inverter chains of the drivers cell, and the
# result lines go to the host. All are registered except busy.
set_output_delay -clock clk -max 10.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
