# byte_ctl (ps)
source $::env(LOFZQ_CLOCKS)

# clocks
create_clock -name ck1g -period $ck1g_period [get_ports ck1g]
create_clock -name clk_w -period $word_period [get_ports clk_w]
set_clock_latency -source $word_lag [get_clocks clk_w]
create_clock -name dqs -period $dqs_period [get_ports dqs]
create_clock -name gate -period $gate_period [get_ports gate]

# gate_edges' crossings, each safe without timing:
# - the closing toggle (gate) reaches the word clock through two flops;
# - the two counts (dqs) are read one clock after that toggle is seen, when the gate has closed
#   and nothing moves them;
# - both clears (clr and rst_w_n, word clock) are released while the gate is closed and the strobe
#   rests low, so no dqs edge is near them.
set_clock_groups -asynchronous -group {ck1g clk_w} -group {dqs} -group {gate}

set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1 + $derate_pct / 100.0}]

# port budgets outside the block
set ck1g_ports_in  [get_ports rst_n]
set ck1g_ports_out [get_ports {dqs_q[*] gate_q[*]}]
set word_ports_in  [get_ports {rst_w_n train_start rd_cmd wr_en rd_valid[*] rd_data[*] chk_err_valid[*] \
                               chk_err_word[*] reg_*}]
set word_ports_out [get_ports {train_busy train_done train_fail tr_rd_cmd tr_rd_mode[*] tr_wr_cmd \
                               train_word[*] chk_seed[*] dq_uioff[*] wdq_launch[*] res_* dq_dly[*] \
                               wdqs_code[*]}]

set_input_delay  [expr {0.2 * $ck1g_period}] -clock ck1g $ck1g_ports_in
set_output_delay [expr {0.2 * $ck1g_period}] -clock ck1g $ck1g_ports_out
set_input_delay  [expr {0.15 * $word_period}] -clock clk_w $word_ports_in
set_output_delay [expr {0.2 * $word_period}] -clock clk_w $word_ports_out

set_load 2 [all_outputs]
