###############################################################################
# Created by write_sdc
###############################################################################
current_design savrel_byte
create_clock -name clk -period 8.0000 [get_ports {clk}]
set_max_delay -ignore_clock_latency\
    -from [get_clocks {clk_rx}]\
    -to [get_clocks {clk}] 4.0000
###############################################################################
# Environment
###############################################################################
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
