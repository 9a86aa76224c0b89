current_design sequencer

# 40 MHz frame clock, both edges used
create_clock -name clk -period 25 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]
set_clock_transition 0.4 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# EN only clears the synchroniser and is released through it, so no path from the port is timed
set_false_path -from [get_ports en]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports en]

# The switch drivers and the wiring to them get a fifth of the period
set_output_delay 5 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
