current_design seq

set period 1000.0

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# EN, AVDD_OK, CORE_OK, CAL and CMP change with no relation to CLK and enter through
# synchronisers, EN & AVDD_OK also drives the asynchronous reset of every register, and TRIM is
# static while EN is high and reaches CODE and TRIMQ through gates only, so no path from them is
# timed. The zero input delay only gives the ports a clock for the tools.
set async_inputs [get_ports {EN AVDD_OK CORE_OK CAL CMP TRIM[*]}]
set_input_delay 0 -clock clk $async_inputs
set_false_path -from $async_inputs

# outputs go to the analog blocks, which use them as levels
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

# 5% on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05
