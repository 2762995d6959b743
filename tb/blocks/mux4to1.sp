mux4to1: duty-cycle distortion of a 1010 pattern into the real pre-driver
* Four bench phases at 2 GHz (20 ps 20-80% edges, 100 ohm, ck_k crossing VDD/2 at 100 + 125k ps
* + 500n ps at the source) through the lane's clkbuf, so the windows carry the clock buffer's own
* skew and duty cycle; d0..d3 = 1, 0, 1, 0 held through 1 kohm (ser8to4's outputs), so out is a
* 4 GHz clock: high in windows 0 and 2, low in 1 and 3. Next stage: the real pre-driver, enabled,
* codes all on (its code inputs tied to VDD), ODT off; its gate outputs carry 5 fF each in place of the
* six legs' gates.
* The companion mux4to1.py measures from 0.5 ns on: mux_dcd_ps = |mean high - mean low| / 2 of out
* at VDD/2 over whole periods, and mux_delay_ps, the mean delay from ck0 rising at the mux pin to
* out rising. Time step 1 ps: at tt the clock buffer's figures agree within 0.1 ps with a 0.5 ps run.
.csparam vdd_c = {vdd}
.param th = 16.67p
Vdd vdd 0 {vdd}
Vc0 s0 0 pulse(0 {vdd} {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc1 s1 0 pulse(0 {vdd} {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc2 s2 0 pulse({vdd} 0 {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc3 s3 0 pulse({vdd} 0 {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Rc0 s0 ci0 100
Rc1 s1 ci1 100
Rc2 s2 ci2 100
Rc3 s3 ci3 100
Xcb ci0 ci1 ci2 ci3 ck0 ck1 ck2 ck3 vdd 0 clkbuf
Rd0 vdd q0 1k
Rd1 0 q1 1k
Rd2 vdd q2 1k
Rd3 0 q3 1k
Xmx q0 q1 q2 q3 ck0 ck1 ck2 ck3 out vdd 0 mux4to1
Xpd out vdd 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd vdd
+ g0 g1 g2 g3 g4 g5 g6 h0 h1 h2 h3 h4 h5 h6 vdd 0 predrv
Cg0 g0 0 5f
Cg1 g1 0 5f
Cg2 g2 0 5f
Cg3 g3 0 5f
Cg4 g4 0 5f
Cg5 g5 0 5f
Cg6 g6 0 5f
Ch0 h0 0 5f
Ch1 h1 0 5f
Ch2 h2 0 5f
Ch3 h3 0 5f
Ch4 h4 0 5f
Ch5 h5 0 5f
Ch6 h6 0 5f
* wires: 0.15 fF on every net, 1 fF more on each clock route
Cw_ck0 ck0 0 {1.15f*wire_x}
Cw_ck1 ck1 0 {1.15f*wire_x}
Cw_ck2 ck2 0 {1.15f*wire_x}
Cw_ck3 ck3 0 {1.15f*wire_x}
Cw_q0 q0 0 {0.15f*wire_x}
Cw_q1 q1 0 {0.15f*wire_x}
Cw_q2 q2 0 {0.15f*wire_x}
Cw_q3 q3 0 {0.15f*wire_x}
Cw_out out 0 {0.15f*wire_x}
.tran 1p 1.2n
.control
run
set wr_singlescale
set wr_vecnames
wrdata mux4to1.txt v(ck0) v(out)
echo "mux_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
