# kohstep controller constraints

# Clock the controller at its fastest free clock
# The tester clock is slower, with a high phase of 20 ns or more, so the
# 10 ns half cycle here also covers its rising to falling edge paths.
create_clock -name clk -period 20.0 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Drive and load the pins as the kit buffers around the controller do
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# Budget the pins
# step and rst_n are asynchronous to clk. The budget of step only bounds the
# wire to its first register, and rst_n is timed for recovery and removal at
# every register.
set_input_delay -clock clk -max 4.0 $inputs
set_input_delay -clock clk -min 0.5 $inputs
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Derate every delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05
