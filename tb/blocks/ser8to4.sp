ser8to4: DR-5 set-up and hold of q0..q3 against the mux4to1 windows, and a PRBS7 through retime8, ser8to4 and mux4to1
* The lane's write serializer as it is built: four bench phases at 2 GHz (20 ps 20-80% edges,
* 100 ohm) into clkbuf; div2 from co0/co2 with rstb from the logic; retime8 on ck1g; ser8to4;
* mux4to1 into the real pre-driver. Schedule (bench times; ck_k crosses VDD/2 at 100 + 125k ps
* + 500n ps at the source):
*   rstb rises at 350 ps (between ck0 edges); div2 takes it on the 600 ps edge, so ck1g rises on
*   the ck0 edges at 1100, 2100, ... ps;
*   the logic launches word n at 1400 + 1000(n-1) ps (300 ps after ck1g, through 1 kohm); word 0
*   is there from the start; retime8 takes word n at 1100 + 1000n ps;
*   mux4to1 sends word n from the ck0 edge at 1600 + 1000n ps, b0 first (ser8to4.sp).
* Words: 24 bits of PRBS7 (x^7 + x^6 + 1) from state 0x27, packed 8 to a word with the first bit
* on d0: 11, 71, 178 (a state at which every q_i both rises and falls within the run).
* The companion ser8to4.py measures: set-up and hold of each q_i against its window (ck_i rising
* to ck_(i+3) falling at the mux4to1 pins), and the bits at the mux4to1 output against the PRBS.
* Time step 1.5 ps: edges here are 10 to 20 ps, and the margins this deck measures are over
* 100 ps (a 2 ps step agreed within 0.3 ps with a 0.5 ps run at tt, but stopped on a time step
* too small at ff_cold).
.csparam vdd_c = {vdd}
.param th = 16.67p
Vdd vdd 0 {vdd}
* four phases, 2 GHz, 33.3 ps 0-100% ramps (20 ps 20-80%), 100 ohm; ck2 and ck3 start high,
* as they are at t = 0 in the running clock
Vc0 s0 0 pulse(0 {vdd} {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc1 s1 0 pulse(0 {vdd} {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc2 s2 0 pulse({vdd} 0 {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc3 s3 0 pulse({vdd} 0 {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Rc0 s0 ci0 100
Rc1 s1 ci1 100
Rc2 s2 ci2 100
Rc3 s3 ci3 100
Xcb ci0 ci1 ci2 ci3 ck0 ck1 ck2 ck3 vdd 0 clkbuf
* reset from the logic: low at power-up, released between ck0 edges
Vr rs_s 0 pwl(0 0 {350p-th} 0 {350p+th} {vdd})
Rr rs_s rstb 1k
Xdv ck0 ck2 rstb ck1g ck1gb vdd 0 div2
* the logic's 8-bit words (PRBS7, see above), 1 kohm like a small logic gate
Vw0 ws0 0 pwl(0 {1*vdd} {1400p-th} {1*vdd} {1400p+th} {1*vdd} {2400p-th} {1*vdd} {2400p+th} {0*vdd})
Vw1 ws1 0 pwl(0 {1*vdd} {1400p-th} {1*vdd} {1400p+th} {1*vdd} {2400p-th} {1*vdd} {2400p+th} {1*vdd})
Vw2 ws2 0 pwl(0 {0*vdd} {1400p-th} {0*vdd} {1400p+th} {1*vdd} {2400p-th} {1*vdd} {2400p+th} {0*vdd})
Vw3 ws3 0 pwl(0 {1*vdd} {1400p-th} {1*vdd} {1400p+th} {0*vdd} {2400p-th} {0*vdd} {2400p+th} {0*vdd})
Vw4 ws4 0 pwl(0 {0*vdd} {1400p-th} {0*vdd} {1400p+th} {0*vdd} {2400p-th} {0*vdd} {2400p+th} {1*vdd})
Vw5 ws5 0 pwl(0 {0*vdd} {1400p-th} {0*vdd} {1400p+th} {0*vdd} {2400p-th} {0*vdd} {2400p+th} {1*vdd})
Vw6 ws6 0 pwl(0 {0*vdd} {1400p-th} {0*vdd} {1400p+th} {1*vdd} {2400p-th} {1*vdd} {2400p+th} {0*vdd})
Vw7 ws7 0 pwl(0 {0*vdd} {1400p-th} {0*vdd} {1400p+th} {0*vdd} {2400p-th} {0*vdd} {2400p+th} {1*vdd})
Rw0 ws0 w0 1k
Rw1 ws1 w1 1k
Rw2 ws2 w2 1k
Rw3 ws3 w3 1k
Rw4 ws4 w4 1k
Rw5 ws5 w5 1k
Rw6 ws6 w6 1k
Rw7 ws7 w7 1k
Xrt w0 w1 w2 w3 w4 w5 w6 w7 ck1g r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 retime8
Xsr r0 r1 r2 r3 r4 r5 r6 r7 ck1g ck1gb ck0 ck1 ck2 ck3 q0 q1 q2 q3 vdd 0 ser8to4
Xmx q0 q1 q2 q3 ck0 ck1 ck2 ck3 out vdd 0 mux4to1
* next stage: the pre-driver's input, here as an inverter of 6 + 6 fins (the size of the kit's
* INVx2, about 2 fF); the real pre-driver loads mux4to1 in the mux4to1 deck, where the duty cycle
* is measured, and is left out here to keep this deck within its CPU time
Nlpn outb out 0 0 nmos_lvt l=20n nfin=6 $ 6 fins: INVx2-sized stand-in for the pre-driver's input
Nlpp outb out vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: as the NMOS
* wires between the blocks: 0.15 fF on every net, and 1 fF more on each clock route (about 5 um)
Cw_ck0 ck0 0 {1.15f*wire_x}
Cw_ck1 ck1 0 {1.15f*wire_x}
Cw_ck2 ck2 0 {1.15f*wire_x}
Cw_ck3 ck3 0 {1.15f*wire_x}
Cw_ck1g ck1g 0 {1.15f*wire_x}
Cw_ck1gb ck1gb 0 {1.15f*wire_x}
Cw_rstb rstb 0 {0.15f*wire_x}
Cw_w0 w0 0 {0.15f*wire_x}
Cw_w1 w1 0 {0.15f*wire_x}
Cw_w2 w2 0 {0.15f*wire_x}
Cw_w3 w3 0 {0.15f*wire_x}
Cw_w4 w4 0 {0.15f*wire_x}
Cw_w5 w5 0 {0.15f*wire_x}
Cw_w6 w6 0 {0.15f*wire_x}
Cw_w7 w7 0 {0.15f*wire_x}
Cw_r0 r0 0 {0.15f*wire_x}
Cw_r1 r1 0 {0.15f*wire_x}
Cw_r2 r2 0 {0.15f*wire_x}
Cw_r3 r3 0 {0.15f*wire_x}
Cw_r4 r4 0 {0.15f*wire_x}
Cw_r5 r5 0 {0.15f*wire_x}
Cw_r6 r6 0 {0.15f*wire_x}
Cw_r7 r7 0 {0.15f*wire_x}
Cw_q0 q0 0 {0.15f*wire_x}
Cw_q1 q1 0 {0.15f*wire_x}
Cw_q2 q2 0 {0.15f*wire_x}
Cw_q3 q3 0 {0.15f*wire_x}
Cw_out out 0 {0.15f*wire_x}
.tran 1.5p 4.7n
.control
run
set wr_singlescale
set wr_vecnames
wrdata ser8to4.txt v(ck0) v(ck1) v(ck2) v(ck3) v(q0) v(q1) v(q2) v(q3) v(out) v(ck1g)
echo "ser_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
