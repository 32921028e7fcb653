source /opt/signoff/sdc.tcl

# CLOCKS
# clk_tx comes from the same source as clk with its rising edges aligned, so both start at 0 and
# their paths are timed as synchronous. clk_rx has any phase to both.
create_clock -name clk -period 8.0 [get_ports clk]
create_clock -name clk_tx -period 4.0 [get_ports clk_tx]
create_clock -name clk_rx -period 4.0 [get_ports clk_rx]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT GROUPS
set core_inputs  [get_ports {reg_addr[*] reg_write reg_wdata[*]}]
set core_outputs [get_ports {reg_rdata[*] train_busy train_done}]
set codes        [get_ports {slew_code[*] boost_code[*] trim_code[*] duty_code[*] delay_code[*] thr_code[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X \
  [get_ports {rst_n zq_hi dhi rx_data[*] reg_addr[*] reg_write reg_wdata[*]}]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Delays count from the mean clock arrival at the registers and take 40% of the period outside
# (10% at least for inputs, 0 for outputs). tx_data is taken by the serializer on clk_tx and
# rx_data comes from the demux on clk_rx.
set core [at_mean_arrival clk]
set_input_delay {*}$core -max 3.2 $core_inputs
set_input_delay {*}$core -min 0.8 $core_inputs
set_output_delay {*}$core -max 3.2 $core_outputs
set_output_delay {*}$core -min 0.0 $core_outputs

set transmit [at_mean_arrival clk_tx]
set_output_delay {*}$transmit -max 1.6 [get_ports {tx_data[*]}]
set_output_delay {*}$transmit -min 0.0 [get_ports {tx_data[*]}]

set receive [at_mean_arrival clk_rx]
set_input_delay {*}$receive -max 1.6 [get_ports {rx_data[*]}]
set_input_delay {*}$receive -min 0.4 [get_ports {rx_data[*]}]

# STATIC CODES
# The codes to the analog blocks change only between search points, and every change is followed by
# the settle wait (26 word clocks by default) before errors are counted. They are bounded to one
# core period from their registers and have no hold check.
set_max_delay 8.0 -to $codes
set_false_path -hold -to $codes

# ASYNCHRONOUS INPUTS
# zq_hi and dhi are comparator outputs with no clock, and each enters a two-flop synchroniser in
# train_seq, so the path to the first flop is false. rst_n asserts asynchronously and every
# reset_sync releases it on its own clock.
set_false_path -from [get_ports {zq_hi dhi}]
set_false_path -from [get_ports rst_n]

# CLK_RX CROSSINGS
# The only crossings are the FIFO's Gray pointers and the read of its storage, which the write
# pointer enables two clk cycles after the write. Each is bounded to one clk_rx period without clock
# latency, so the pointer bits stay within one count of each other, and has no hold check.
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk_rx] -to [get_clocks clk]
set_max_delay 4.0 -ignore_clock_latency -from [get_clocks clk] -to [get_clocks clk_rx]
set_false_path -hold -from [get_clocks clk_rx] -to [get_clocks clk]
set_false_path -hold -from [get_clocks clk] -to [get_clocks clk_rx]
