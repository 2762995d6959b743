# Clock periods and derate of every level (ps), read by each level's SDC

set ck1g_period     1000
set word_period     2000
set rd_wclk_period  1000
set rd_wclk_low     250
set dqs_period      250
set zq_period       8000

# The gate's only flop toggles once a read, so its period is the shortest read, one burst of 16 UI.
set gate_period     2000

# The word clock reaches a macro's clk_w pin this much after ck1g reaches its ck1g pin: lane 0's
# divider, the gate and the top's word tree. A block has no other way to see that lag on its own
# paths from the word clock to ck1g.
set word_lag        300

set derate_pct      5
