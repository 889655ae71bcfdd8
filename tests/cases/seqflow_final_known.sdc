###############################################################################
# Created by write_sdc
###############################################################################
current_design seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 1000.0000 [get_ports {CLK}]
set_clock_transition 0.1500 [get_clocks {clk}]
set_clock_uncertainty -setup 0.2500 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {AVDD_OK}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {CORE_OK}]
set_input_delay 0.0000 -clock [get_clocks {clk}] -add_delay [get_ports {EN}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {BIAS_EN}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {CLAMP_N}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {READY}]
set_output_delay 200.0000 -clock [get_clocks {clk}] -add_delay [get_ports {STARTUP_EN}]
set_false_path\
    -from [list [get_ports {AVDD_OK}]\
           [get_ports {CORE_OK}]\
           [get_ports {EN}]]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {BIAS_EN}]
set_load -pin_load 0.0200 [get_ports {CLAMP_N}]
set_load -pin_load 0.0200 [get_ports {READY}]
set_load -pin_load 0.0200 [get_ports {STARTUP_EN}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {AVDD_OK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CLK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {CORE_OK}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {EN}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
