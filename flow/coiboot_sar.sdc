# CLOCK
create_clock -name clk -period 62.5 [get_ports clk]
set_clock_uncertainty -setup 0.1 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# Every input comes from a kit buf_2. An output drives a kit buf_1 or buf_2 on
# the analog side, or the IP's own pin, and the load is a buf_2's input with
# room for the route.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# SYSTEM INPUTS
# rst_n asserts at any time but must be released in step with clk, so its
# release is timed like en.
set system_inputs [get_ports {en rst_n}]
set_input_delay -clock clk -max 12.5 $system_inputs
set_input_delay -clock clk -min 0 $system_inputs

# COMPARATOR
# The latch decides within 20 ns of cmp_clk in the low half of the cycle.
# phase_gen, the SR latch and the buffer add to that, so cmp is due 25 ns
# after the falling edge of clk.
set_input_delay -clock clk -clock_fall -max 25 [get_ports cmp]
set_input_delay -clock clk -clock_fall -min 1 [get_ports cmp]

# OUTPUTS
# The MSB trial must settle within 24 ns before the falling edge, so every
# output is due 5 ns after the rising edge, leaving 2 ns for the buffer and
# driver.
set_output_delay -clock clk -max 57.5 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
