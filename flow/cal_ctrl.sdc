# Calibration controller constraints
current_design cal_ctrl

# 32 MHz system clock
set period 31.25
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# Board-level margins on every other port
set_input_delay [expr {$period * 0.2}] -clock clk [get_ports {rst_n osc}]
set_output_delay [expr {$period * 0.2}] -clock clk [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.1 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
