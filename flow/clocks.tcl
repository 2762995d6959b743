# Clock periods and derate of every level (ps), read by each level's SDC

set ck1g_period     1000
set word_period     2000
set rd_wclk_period  1000
set rd_wclk_low     250
set dqs_period      250
set zq_period       8000

# The gate at dqs_rx (gate) and at each lane's demux (rd_rst) clocks one flop each, which moves once a
# read, so their period is the shortest read, one burst of 16 UI.
set gate_period     2000

# The word clock reaches a macro's clk_w pin this much after ck1g reaches its ck1g pin: the top's
# divider, the gate and the word tree. A block has no other way to see that lag on its own
# paths from the word clock to ck1g.
set word_lag        300

# The read bundle's byte settles this long ahead of wclk's rise (ss_wire2).
set rd_byte_ahead   200

set derate_pct      5
