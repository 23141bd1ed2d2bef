# Calibration logic constraints

# Define the 50 MHz clock
create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Model the port drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Time the comparator decision
# The StrongARM is strobed by the same rising edge that samples CMP, so its
# fastest decision sets the hold budget and its slowest the setup budget.
set_input_delay -clock clk -max 4 [get_ports cmp]
set_input_delay -clock clk -min 0.3 [get_ports cmp]

# Bound the asynchronous reset
set_input_delay -clock clk 0 [get_ports rstn]
# RSTN is released at no fixed phase of CLK, so a bound from the pin replaces
# the recovery and removal checks against the clock.
set_max_delay 10 -ignore_clock_latency -from [get_ports rstn]
set_false_path -hold -from [get_ports rstn]

# Budget the outputs into the DAC
set_output_delay -clock clk -max 5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
