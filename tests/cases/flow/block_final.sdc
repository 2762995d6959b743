###############################################################################
# Created by write_sdc
###############################################################################
current_design dq_lane
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck1g -period 1000.0000 [get_ports {ck1g}]
set_propagated_clock [get_clocks {ck1g}]
create_clock -name clk_w -period 2000.0000 [get_ports {clk_w}]
set_propagated_clock [get_clocks {clk_w}]
create_clock -name rd_wclk -period 1000.0000 -waveform {0.0000 750.0000} [get_ports {rd_wclk}]
set_propagated_clock [get_clocks {rd_wclk}]
set_clock_latency -source 300.0000 [get_clocks {clk_w}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {rd_wclk}]\
 -group [list [get_clocks {ck1g}]\
           [get_clocks {clk_w}]]
set_input_delay 300.0000 -clock [get_clocks {clk_w}] -add_delay [get_ports {chk_seed}]
set_input_delay 0.0000 -clock [get_clocks {rd_wclk}] -clock_fall -add_delay [get_ports {rd_byte[0]}]
set_output_delay 200.0000 -clock [get_clocks {ck1g}] -add_delay [get_ports {div_clk}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {div_clk}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
