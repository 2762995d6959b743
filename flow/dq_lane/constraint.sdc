# dq_lane (ps)
source $::env(LOFZQ_CLOCKS)

# clocks
create_clock -name ck1g -period $ck1g_period [get_ports ck1g]
create_clock -name clk_w -period $word_period [get_ports clk_w]
set_clock_latency -source $word_lag [get_clocks clk_w]
create_clock -name rd_wclk -period $rd_wclk_period \
  -waveform [list 0 [expr {$rd_wclk_period - $rd_wclk_low}]] [get_ports rd_wclk]
create_clock -name rd_gate -period $gate_period [get_ports rd_rst]

# Crossings, each safe without timing:
# - rd_wclk to the word clock: the FIFO's Gray pointers, each taken through two flops, and its words
#   read from memory a pointer behind;
# - rd_gate to rd_wclk: deser's burst flag, set as the gate opens at least 11 UI ahead of the first
#   wclk rise, and read back while the gate is closed.
set_clock_groups -asynchronous -group {ck1g clk_w} -group {rd_wclk} -group {rd_gate}

set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1 + $derate_pct / 100.0}]

# port budgets outside the lane
set ck1g_ports_in  [get_ports rst_n]
set ck1g_ports_out [get_ports {dq_q[*] div_clk div_rst_n}]
set word_ports_in  [get_ports {rst_w_n train_busy train_word[*] wr_prbs prbs_load wr_data[*] wdq_launch[*] \
                               dq_uioff[*] chk_seed}]
set word_ports_out [get_ports {rd_valid rd_data[*] rd_ovf prbs_lock chk_err_valid chk_err_word[*]}]

set_input_delay  [expr {0.2 * $ck1g_period}] -clock ck1g $ck1g_ports_in
set_output_delay [expr {0.2 * $ck1g_period}] -clock ck1g $ck1g_ports_out
set_input_delay  [expr {0.15 * $word_period}] -clock clk_w $word_ports_in
set_output_delay [expr {0.2 * $word_period}] -clock clk_w $word_ports_out

# The demux pair loads a byte at wclk's fall.
set_input_delay [expr {$rd_wclk_low - $rd_byte_ahead}] -clock rd_wclk -clock_fall [get_ports {rd_byte[*]}]

set_load 2 [all_outputs]
