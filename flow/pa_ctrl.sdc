# pa_ctrl constraints

# Clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load of the wrapper's buffers
# The inputs come from a buf_1 each, and each output drives a buf_2 or buf_4 through about
# 10 fF of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [all_inputs]
set_load 0.012 [all_outputs]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Bound the asynchronous pins
# Every input arrives from a receiver with no relation to CLK and is synchronised or clears
# the flops, so it gets an upper bound and no hold check.
set asynchronous_inputs [get_ports {en test sel rst_n carrier}]
set_input_delay 0.0 -clock clk $asynchronous_inputs
set_max_delay 5.0 -ignore_clock_latency -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs

# Bound the carrier gating
# The carrier reaches drive and dummy without the clock, because the dummy load must
# return within 10 ns of a carrier loss.
set_max_delay 2.0 -from [get_ports carrier] -to [get_ports {drive dummy}]

# Bound the outputs
# The shifters and the drive buffers are not clocked, so the outputs get an upper bound.
set_output_delay 0.0 -clock clk [all_outputs]
set_max_delay 10.0 -to [all_outputs]
