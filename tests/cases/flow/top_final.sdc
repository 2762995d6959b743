###############################################################################
# Created by write_sdc
###############################################################################
current_design phy_slice
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck1g -period 1000.0000 [get_ports {ck1g}]
set_propagated_clock [get_clocks {ck1g}]
create_clock -name clk_cn -period 8000.0000 [get_ports {clk_cn}]
set_propagated_clock [get_clocks {clk_cn}]
create_clock -name dqs -period 250.0000 [list [get_ports {dqs[0]}]\
           [get_ports {dqs[1]}]]
set_propagated_clock [get_clocks {dqs}]
create_generated_clock -name clk_word -source [get_ports {ck1g}] -divide_by 2 [get_pins {_5432_/Y}]
set_propagated_clock [get_clocks {clk_word}]
set_clock_groups -name group1 -asynchronous \
 -group [get_clocks {clk_cn}]\
 -group [get_clocks {dqs}]\
 -group [list [get_clocks {ck1g}]\
           [get_clocks {clk_word}]]
###############################################################################
# Environment
###############################################################################
set_timing_derate -late 1.0500
set_timing_derate -early 0.9500
###############################################################################
# Design Rules
###############################################################################
