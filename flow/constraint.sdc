# biquad_ctrl timing constraints

current_design biquad_ctrl

# register clock
set clk_period 100.0
set io_delay [expr {0.2 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# port environment
set data_inputs [get_ports {we addr[*] wdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat $data_inputs [get_ports rst_n]]
set_load 0.01 [all_outputs]

# register bus
set_input_delay -max $io_delay -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs

# The outputs feed the OTA's tail DAC through local inverters and are not
# sampled again, so the minimum output delay is left at zero.
set_output_delay -max $io_delay -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# asynchronous reset
set_input_delay 0.0 -clock clk [get_ports rst_n]
# rst_n is asynchronous to clk: its release is bound to a fifth of the period
# to every register instead of a recovery check against the clock tree.
set_max_delay $io_delay -ignore_clock_latency -from [get_ports rst_n]
# Removal is not checked, because the release can come at any phase of clk.
set_false_path -hold -from [get_ports rst_n]
