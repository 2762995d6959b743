# phy_slice (ps)
source $::env(LOFZQ_CLOCKS)

# clocks
create_clock -name ck1g -period $ck1g_period [get_ports ck1g]

# The word clock is the top's own divider on ck1g, taken at the gate after it so that the tree starts
# on a gate. Synthesis names the gate's output net after port clk_w.
set word_gate [get_pins -of_objects [get_nets clk_w] -filter "direction == output"]
if { [llength $word_gate] != 1 } { error "constraint.sdc: no single driver of clk_w" }
create_generated_clock -name clk_word -source [get_ports ck1g] -divide_by 2 $word_gate

create_clock -name rd_wclk -period $rd_wclk_period \
  -waveform [list 0 [expr {$rd_wclk_period - $rd_wclk_low}]] [get_ports {rd_wclk[*]}]
create_clock -name rd_gate -period $gate_period [get_ports {rd_rst[*]}]
create_clock -name dqs -period $dqs_period [get_ports {dqs[*]}]
create_clock -name gate -period $gate_period [get_ports {gate[*]}]
create_clock -name clk_cn -period $zq_period [get_ports clk_cn]

# step_clk leaves for tdcmp and clocks nothing here; it belongs to the ZQ clocks.
create_clock -name step_clk -period $zq_period [get_ports step_clk]

# Crossings to the word clock, each safe without timing:
# - rd_wclk: each lane's FIFO passes Gray pointers through two flops and reads its words a
#   pointer behind;
# - rd_gate to rd_wclk: deser's burst flag, set as the gate opens at least 11 UI ahead of the first
#   wclk rise, and read back while the gate is closed;
# - gate: gate_edges' closing toggle passes through two flops;
# - dqs: gate_edges' counts are read one clock after that toggle is seen, with the gate closed;
#   both clears (clr and rst_w_n) are released while the gate is closed and the strobe rests low;
# - clk_cn: ZQ's done toggle passes through two flops, and the codes and flags are read after it,
#   when the loop has stopped; cn_rst_n is released before the first clk_cn edge of a calibration.
set_clock_groups -asynchronous -group {ck1g clk_word} -group {rd_wclk} -group {rd_gate} -group {dqs} -group {gate} \
  -group {clk_cn step_clk}

set_timing_derate -early [expr {1 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1 + $derate_pct / 100.0}]

# port budgets: a fifth of a period outside the slice's logic
set ck1g_in   [get_ports rst_n]
set ck1g_out  [get_ports {dq_q[*] dqs_q[*] gate_q[*]}]
set word_in   [get_ports {psel penable pwrite paddr[*] pwdata[*] wr_en wr_prbs prbs_load wr_data[*] rd_cmd \
                          train_start[*] oe_dq[*] odt_dq[*] oe_dqs[*] odt_dqs[*]}]
set word_out  [get_ports {rst_w_n prdata[*] pready pslverr rd_valid[*] rd_data[*] rd_ovf[*] prbs_lock[*] \
                          train_busy[*] train_done[*] train_fail[*] tr_rd_cmd[*] tr_rd_mode[*] tr_wr_cmd[*] \
                          code_ld[*] code_hold[*] stg_pd[*] stg_pu[*] wdqs_code[*] dq_dly[*] cmp_rst_n}]
set zq_in     [get_ports outp]
set zq_out    [get_ports {chop sel_mid sel_lo sel_hi rep_pd[*] rep_pu[*]}]

set_input_delay  [expr {0.2 * $ck1g_period}] -clock ck1g $ck1g_in
set_output_delay [expr {0.2 * $ck1g_period}] -clock ck1g $ck1g_out
set_input_delay  [expr {0.2 * $word_period}] -clock clk_word $word_in
set_output_delay [expr {0.2 * $word_period}] -clock clk_word $word_out
set_input_delay  [expr {0.2 * $zq_period}] -clock clk_cn $zq_in
set_output_delay [expr {0.2 * $zq_period}] -clock clk_cn $zq_out

# The demux pair loads a byte at wclk's fall.
set_input_delay [expr {$rd_wclk_low - $rd_byte_ahead}] -clock rd_wclk -clock_fall [get_ports {rd_byte[*]}]

set_load 2 [all_outputs]
