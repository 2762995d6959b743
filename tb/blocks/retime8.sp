retime8: clock to q and capture of the logic's words on the 1 GHz clock, into the real ser8to4
* ck is a bench 1 GHz clock in place of div2's ck1g (20 ps 20-80% edges, 100 ohm, crossing VDD/2
* at 100 + 1000n ps at the source), with its complement for ser8to4's ck1gb; ser8to4 also gets
* the four 2 GHz phases from the bench (ck0 crossing at 100 + 500n ps). The logic launches word n
* at 400 + 1000(n-1) ps (300 ps after ck, 1 kohm, 20 ps edges); word 0 is there from the start;
* retime8 takes word n on the edge at 100 + 1000n ps. Words: 24 bits of PRBS7 from state 0x27,
* 8 to a word with the first bit on d0: 11, 71, 178.
* The companion retime8.py measures from the second edge on: retime8_tcq_ps, the slowest delay
* from ck at the retime8 pin to a changing q (either sense); retime8_bit_errors over the words'
* bits, read 200 ps before each next edge. Time step 1.5 ps (edges 10 to 20 ps; 2 ps stopped
* the ser8to4 deck on a time step too small at ff_cold).
.csparam vdd_c = {vdd}
.param th = 16.67p
Vdd vdd 0 {vdd}
Vg g_s 0 pulse(0 {vdd} {100p-th} {2*th} {2*th} {500p-2*th} 1000p)
Vgb gb_s 0 pulse({vdd} 0 {100p-th} {2*th} {2*th} {500p-2*th} 1000p)
Rg g_s ck1g 100
Rgb gb_s ck1gb 100
Vc0 s0 0 pulse(0 {vdd} {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc1 s1 0 pulse(0 {vdd} {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc2 s2 0 pulse({vdd} 0 {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc3 s3 0 pulse({vdd} 0 {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Rc0 s0 ck0 100
Rc1 s1 ck1 100
Rc2 s2 ck2 100
Rc3 s3 ck3 100
* the logic's 8-bit words, 1 kohm like a small logic gate
Vw0 ws0 0 pwl(0 {1*vdd} {400p-th} {1*vdd} {400p+th} {1*vdd} {1400p-th} {1*vdd} {1400p+th} {0*vdd})
Vw1 ws1 0 pwl(0 {1*vdd} {400p-th} {1*vdd} {400p+th} {1*vdd} {1400p-th} {1*vdd} {1400p+th} {1*vdd})
Vw2 ws2 0 pwl(0 {0*vdd} {400p-th} {0*vdd} {400p+th} {1*vdd} {1400p-th} {1*vdd} {1400p+th} {0*vdd})
Vw3 ws3 0 pwl(0 {1*vdd} {400p-th} {1*vdd} {400p+th} {0*vdd} {1400p-th} {0*vdd} {1400p+th} {0*vdd})
Vw4 ws4 0 pwl(0 {0*vdd} {400p-th} {0*vdd} {400p+th} {0*vdd} {1400p-th} {0*vdd} {1400p+th} {1*vdd})
Vw5 ws5 0 pwl(0 {0*vdd} {400p-th} {0*vdd} {400p+th} {0*vdd} {1400p-th} {0*vdd} {1400p+th} {1*vdd})
Vw6 ws6 0 pwl(0 {0*vdd} {400p-th} {0*vdd} {400p+th} {1*vdd} {1400p-th} {1*vdd} {1400p+th} {0*vdd})
Vw7 ws7 0 pwl(0 {0*vdd} {400p-th} {0*vdd} {400p+th} {0*vdd} {1400p-th} {0*vdd} {1400p+th} {1*vdd})
Rw0 ws0 w0 1k
Rw1 ws1 w1 1k
Rw2 ws2 w2 1k
Rw3 ws3 w3 1k
Rw4 ws4 w4 1k
Rw5 ws5 w5 1k
Rw6 ws6 w6 1k
Rw7 ws7 w7 1k
Xrt w0 w1 w2 w3 w4 w5 w6 w7 ck1g r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 retime8
* next stage: the real ser8to4, its outputs loaded by mux4to1's data gates (4 + 5 fins a window)
Xsr r0 r1 r2 r3 r4 r5 r6 r7 ck1g ck1gb ck0 ck1 ck2 ck3 q0 q1 q2 q3 vdd 0 ser8to4
Nl0n l0 q0 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: mux4to1 window NMOS data gate
Nl0p l0 q0 vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: mux4to1 window PMOS data gate
Nl1n l1 q1 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: as above
Nl1p l1 q1 vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: as above
Nl2n l2 q2 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: as above
Nl2p l2 q2 vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: as above
Nl3n l3 q3 0 0 nmos_lvt l=20n nfin=4 $ 4 fins: as above
Nl3p l3 q3 vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: as above
* wires: 0.15 fF on every net, 1 fF more on each clock route
Cw_ck1g ck1g 0 {1.15f*wire_x}
Cw_ck1gb ck1gb 0 {1.15f*wire_x}
Cw_ck0 ck0 0 {1.15f*wire_x}
Cw_ck1 ck1 0 {1.15f*wire_x}
Cw_ck2 ck2 0 {1.15f*wire_x}
Cw_ck3 ck3 0 {1.15f*wire_x}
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
.tran 1.5p 3n
.control
run
set wr_singlescale
set wr_vecnames
wrdata retime8.txt v(ck1g) v(r0) v(r1) v(r2) v(r3) v(r4) v(r5) v(r6) v(r7)
echo "retime8_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
