# Trim-search timing

current_design trim_search

# 50 MHz clock
set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# 5% derate on every delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# periphery budgets: a fifth of the period on each side
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay [expr {$period * 0.2}] -clock clk $inputs
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]

# column lines and their drivers
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.05 [all_outputs]
