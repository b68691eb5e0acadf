# tidmix_trim timing constraints

# 20 MHz is ample because the word is written once per calibration over a slow serial interface
create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]

# serial interface and reset
# The controller launches sdi, sle and the release of rst_n from a rising clk edge, so the minimum
# input delay is 0 and hold is timed against the full tree latency.
set inputs [get_ports {sdi sle rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk sdi sle rst_n}]
set_input_delay -clock clk -max 15 $inputs
set_input_delay -clock clk -min 0 $inputs

# outputs
# sdo feeds the next register of a chain. trim is static for the array and gets the same budget,
# so that every path is bounded.
set_output_delay -clock clk -max 15 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.02 [all_outputs]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
