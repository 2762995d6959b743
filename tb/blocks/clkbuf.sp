clkbuf: skew and 20-80% edges of the four 2 GHz phases into ser8to4, mux4to1 and div2
* Four bench phases at 2 GHz (20 ps 20-80% edges, 100 ohm, ck_k crossing VDD/2 at 100 + 125k ps
* + 500n ps at the source) into clkbuf; co0..co3 load the lane's real ser8to4 and mux4to1, and
* co0/co2 the real div2 as well; the mux drives an INVx2-sized gate. ser8to4's data inputs are held
* through 1 kohm; div2 runs (rstb high).
* Figures (second cycle, 600 to 1100 ps): the delay of each phase from its clkbuf input pin to its
* output at VDD/2, rising and falling; clkbuf_skew_ps = the larger of the spread of the four rising
* delays and the spread of the four falling delays; clkbuf_slew_ps = the slowest 20-80% edge of
* the eight. Time step 1 ps: at tt the figures agree within 0.1 ps with a 0.5 ps run.
.csparam vdd_c = {vdd}
.param th = 16.67p
Vdd vdd 0 {vdd}
* four phases, 2 GHz, 33.3 ps 0-100% ramps (20 ps 20-80%), 100 ohm; ck2 and ck3 start high
Vc0 s0 0 pulse(0 {vdd} {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc1 s1 0 pulse(0 {vdd} {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc2 s2 0 pulse({vdd} 0 {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc3 s3 0 pulse({vdd} 0 {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Rc0 s0 ci0 100
Rc1 s1 ci1 100
Rc2 s2 ci2 100
Rc3 s3 ci3 100
Xcb ci0 ci1 ci2 ci3 ck0 ck1 ck2 ck3 vdd 0 clkbuf
* the loads: the lane's div2, ser8to4 and mux4to1
Rr vdd rstb 1k
Xdv ck0 ck2 rstb ck1g ck1gb vdd 0 div2
Vhi hi 0 {vdd}
Rd0 hi r0 1k
Rd1 0 r1 1k
Rd2 hi r2 1k
Rd3 0 r3 1k
Rd4 0 r4 1k
Rd5 hi r5 1k
Rd6 0 r6 1k
Rd7 hi r7 1k
Xsr r0 r1 r2 r3 r4 r5 r6 r7 ck1g ck1gb ck0 ck1 ck2 ck3 q0 q1 q2 q3 vdd 0 ser8to4
Xmx q0 q1 q2 q3 ck0 ck1 ck2 ck3 out vdd 0 mux4to1
Nlpn outb out 0 0 nmos_lvt l=20n nfin=6 $ 6 fins: INVx2-sized stand-in for the pre-driver's input
Nlpp outb out vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: as the NMOS
* wires: 0.15 fF on every net, and 1 fF more on each clock route (about 5 um)
Cw_ck0 ck0 0 {1.15f*wire_x}
Cw_ck1 ck1 0 {1.15f*wire_x}
Cw_ck2 ck2 0 {1.15f*wire_x}
Cw_ck3 ck3 0 {1.15f*wire_x}
Cw_ci0 ci0 0 {0.15f*wire_x}
Cw_ci1 ci1 0 {0.15f*wire_x}
Cw_ci2 ci2 0 {0.15f*wire_x}
Cw_ci3 ci3 0 {0.15f*wire_x}
Cw_ck1g ck1g 0 {1.15f*wire_x}
Cw_ck1gb ck1gb 0 {1.15f*wire_x}
Cw_q0 q0 0 {0.15f*wire_x}
Cw_q1 q1 0 {0.15f*wire_x}
Cw_q2 q2 0 {0.15f*wire_x}
Cw_q3 q3 0 {0.15f*wire_x}
Cw_out out 0 {0.15f*wire_x}
.tran 1p 1.15n
.control
run
let vh = vdd_c/2
let v20 = 0.2*vdd_c
let v80 = 0.8*vdd_c
meas tran dr0 trig v(ci0) val=$&vh rise=2 targ v(ck0) val=$&vh rise=2
meas tran dr1 trig v(ci1) val=$&vh rise=2 targ v(ck1) val=$&vh rise=2
meas tran dr2 trig v(ci2) val=$&vh rise=2 targ v(ck2) val=$&vh rise=2
meas tran dr3 trig v(ci3) val=$&vh rise=2 targ v(ck3) val=$&vh rise=2
meas tran df0 trig v(ci0) val=$&vh fall=2 targ v(ck0) val=$&vh fall=2
meas tran df1 trig v(ci1) val=$&vh fall=2 targ v(ck1) val=$&vh fall=2
meas tran df2 trig v(ci2) val=$&vh fall=2 targ v(ck2) val=$&vh fall=2
meas tran df3 trig v(ci3) val=$&vh fall=2 targ v(ck3) val=$&vh fall=2
meas tran sr0 trig v(ck0) val=$&v20 rise=2 targ v(ck0) val=$&v80 rise=2
meas tran sr1 trig v(ck1) val=$&v20 rise=2 targ v(ck1) val=$&v80 rise=2
meas tran sr2 trig v(ck2) val=$&v20 rise=2 targ v(ck2) val=$&v80 rise=2
meas tran sr3 trig v(ck3) val=$&v20 rise=2 targ v(ck3) val=$&v80 rise=2
meas tran sf0 trig v(ck0) val=$&v80 fall=2 targ v(ck0) val=$&v20 fall=2
meas tran sf1 trig v(ck1) val=$&v80 fall=2 targ v(ck1) val=$&v20 fall=2
meas tran sf2 trig v(ck2) val=$&v80 fall=2 targ v(ck2) val=$&v20 fall=2
meas tran sf3 trig v(ck3) val=$&v80 fall=2 targ v(ck3) val=$&v20 fall=2
compose drise values $&dr0 $&dr1 $&dr2 $&dr3
compose dfall values $&df0 $&df1 $&df2 $&df3
compose edges values $&sr0 $&sr1 $&sr2 $&sr3 $&sf0 $&sf1 $&sf2 $&sf3
let spread_r = vecmax(drise) - vecmin(drise)
let spread_f = vecmax(dfall) - vecmin(dfall)
let clkbuf_skew_ps = 1e12*max(spread_r, spread_f)
let clkbuf_slew_ps = 1e12*vecmax(edges)
let clkbuf_delay_ps = 1e12*vecmax(drise)
echo "clkbuf_skew_ps = $&clkbuf_skew_ps"
echo "clkbuf_slew_ps = $&clkbuf_slew_ps"
echo "clkbuf_delay_ps = $&clkbuf_delay_ps"
echo "deck_done = 1"
.endc
.end
