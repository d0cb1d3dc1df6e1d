# pll_ctrl constraints

# clocks
create_clock -name clk -period 20.0 [get_ports clk]

# fb4 runs at 12.5 MHz in lock and at up to 61 MHz with the ring at its fastest
# (2.43 GHz over N = 10 and the divide by 4), so it is timed at 100 MHz.
create_clock -name fb4 -period 10.0 [get_ports fb4]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# The fb4 count reaches clk only as a Gray code through two flops, and clk reaches
# the fb4 counter only as its asynchronous reset, so the two clocks are never timed
# against each other.
set_clock_groups -asynchronous -group [get_clocks clk] -group [get_clocks fb4]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

set_input_delay -max 4.0 -clock clk $data_inputs
set_input_delay -min 0.0 -clock clk $data_inputs
set_output_delay -max 4.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# rst_n, n_ack and div_ack are asynchronous and land only on two-flop synchronisers.
# Keep their wires short, but do not repair hold on them.
set async_inputs [get_ports {rst_n n_ack div_ack}]
set_max_delay 10.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
