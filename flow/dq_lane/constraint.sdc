# dq_lane (ps)
source $::env(LOFZQ_CLOCKS)

# clocks
create_clock -name ck1g -period $ck1g_period [get_ports ck1g]
create_clock -name clk_w -period $word_period [get_ports clk_w]
set_clock_latency -source $word_lag [get_clocks clk_w]
create_clock -name rd_wclk -period $rd_wclk_period \
  -waveform [list 0 [expr {$rd_wclk_period - $rd_wclk_low}]] [get_ports rd_wclk]

# The strobe domain crosses into the word clock only through the FIFO's Gray pointers, each taken
# through two flops, and its words are read from memory a pointer behind.
set_clock_groups -asynchronous -group {ck1g clk_w} -group {rd_wclk}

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

# The demux pair loads a byte at wclk's fall, and rd_rst moves only while the gate is closed.
set_input_delay 0 -clock rd_wclk -clock_fall [get_ports {rd_byte[*] rd_rst}]

set_load 2 [all_outputs]
