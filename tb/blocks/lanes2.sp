lanes2: two lanes from opposite divider states send the same words on the same UIs after the reset (R2-3)
* Two whole write serializers, lanes a and b, each its own clkbuf, div2, retime8, ser8to4 and mux4to1,
* on one clock spine: four bench phases at 2 GHz (20 ps 20-80% edges, 100 ohm, ck_k crossing VDD/2 at
* 100 + 125k + 500n ps at the source) into both lanes' clock buffers, as in tb/blocks/div2.sp.
* Divider states: at power-up a divider can settle in either of its two states, 500 ps (4 UI) apart;
* here lane a starts with ck1g low and lane b with ck1g high (.ic on the slave node), both running
* (retimed reset high), so lane a's ck1g rises at 100 ps and lane b's at 600 ps.
* Reset, as the logic sends it (1 kohm, between ck0 edges): rstb falls at 350 ps and rises at 850 ps at
* lane a, 100 ps later at lane b (its route). Both retimers take the low on the 600 ps edge (on which
* the dividers still toggle: lane a's ck1g falls, lane b's rises) and the release on the 1100 ps edge;
* both dividers are forced low on the 1100 ps edge, and both ck1g rise on the 1600 ps edge and every
* 1 ns after it.
* Words: the logic's words from one source into both lanes' retime8 inputs (1 kohm each, like a
* small logic gate), launched 300 ps after ck1g rises: word 0 = 0xE8 from the start, word 1 = 0x13
* from 1900 ps (b0 on d0; bits b0..b7 = 0 0 0 1 0 1 1 1, then 1 1 0 0 1 0 0 0). Neither word is a
* rotation of itself or of the other, and the 16-bit stream differs from itself shifted by 1 to 8 UI
* in 6 UIs or more (the companion checks this before it counts a match), so a lane 4 UI late, the
* divider fault of R2-3, or a whole word late cannot pass.
* retime8 takes word 0 at 1600 ps and word 1 at 2600 ps; mux4to1 sends word 0 from the ck0 edge at
* 2100 ps and word 1 from 3100 ps, b0 first (tb/blocks/ser8to4.sp).
* Next stage of each mux4to1: the pre-driver's input, here as an inverter of 6 + 6 fins (the size of
* the kit's INVx2, about 2 fF), as in tb/blocks/ser8to4.sp; the real pre-driver loads mux4to1 in the
* mux4to1 deck, and is left out here to keep two lanes within the deck's CPU time.
* Deck figures: lanes2_phase_before_ps, the distance between the two lanes' first rising ck1g edges
* (500 ps: the two dividers did run in opposite states); lanes2_ck1g_skew_ps, the larger distance of
* their rising edges after 1.5 ns and falling edges after 2 ns. The companion lanes2.py samples both
* mux outputs at the centres of lane a's 16 windows of words 0 and 1 and compares them UI for UI and
* with the words sent, and gives the worst skew between the two outputs' crossings.
* Run with both lanes' rstb held high (no reset) at tt, the deck gave 9 of 16 UIs the same, 7 errors on
* lane a and 372 ps of skew. With only lane b's rstb held high it gave 16 of 16: lane a's reset held its
* divider one edge, which put it in the phase that lane b ran in; a lane whose reset is lost shows here
* only when the other lane's reset does not happen to move it there.
* Time step 2 ps: at tt it gives the same bits and figures as a 1.5 ps run (mux delay 18.25 against
* 18.27 ps) in 50 to 56 CPU-s against 81; 2.5 ps stopped on a time step too small at ff_cold (node
* ci0, 1.75 ns). Both lanes see the same time points, so their skew carries no step error.
.csparam vdd_c = {vdd}
.param th = 16.67p
Vdd vdd 0 {vdd}
* four phases, 2 GHz, 33.3 ps 0-100% ramps (20 ps 20-80%), 100 ohm; ck2 and ck3 start high, as they
* are at t = 0 in the running clock
Vc0 s0 0 pulse(0 {vdd} {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc1 s1 0 pulse(0 {vdd} {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc2 s2 0 pulse({vdd} 0 {100p-th} {2*th} {2*th} {250p-2*th} 500p)
Vc3 s3 0 pulse({vdd} 0 {225p-th} {2*th} {2*th} {250p-2*th} 500p)
Rc0 s0 ci0 100
Rc1 s1 ci1 100
Rc2 s2 ci2 100
Rc3 s3 ci3 100
* reset from the logic, lane b 100 ps after lane a
Vra rsa_s 0 pwl(0 {vdd} {350p-th} {vdd} {350p+th} 0 {850p-th} 0 {850p+th} {vdd})
Rra rsa_s rstba 1k
Vrb rsb_s 0 pwl(0 {vdd} {450p-th} {vdd} {450p+th} 0 {950p-th} 0 {950p+th} {vdd})
Rrb rsb_s rstbb 1k
* the logic's words: 0xE8, then 0x13 from 1900 ps (b0 on d0)
Vw0 ws0 0 pwl(0 {0*vdd} {1900p-th} {0*vdd} {1900p+th} {1*vdd})
Vw1 ws1 0 pwl(0 {0*vdd} {1900p-th} {0*vdd} {1900p+th} {1*vdd})
Vw2 ws2 0 pwl(0 {0*vdd} {1900p-th} {0*vdd} {1900p+th} {0*vdd})
Vw3 ws3 0 pwl(0 {1*vdd} {1900p-th} {1*vdd} {1900p+th} {0*vdd})
Vw4 ws4 0 pwl(0 {0*vdd} {1900p-th} {0*vdd} {1900p+th} {1*vdd})
Vw5 ws5 0 pwl(0 {1*vdd} {1900p-th} {1*vdd} {1900p+th} {0*vdd})
Vw6 ws6 0 pwl(0 {1*vdd} {1900p-th} {1*vdd} {1900p+th} {0*vdd})
Vw7 ws7 0 pwl(0 {1*vdd} {1900p-th} {1*vdd} {1900p+th} {0*vdd})
Rwa0 ws0 wa0 1k
Rwa1 ws1 wa1 1k
Rwa2 ws2 wa2 1k
Rwa3 ws3 wa3 1k
Rwa4 ws4 wa4 1k
Rwa5 ws5 wa5 1k
Rwa6 ws6 wa6 1k
Rwa7 ws7 wa7 1k
Rwb0 ws0 wb0 1k
Rwb1 ws1 wb1 1k
Rwb2 ws2 wb2 1k
Rwb3 ws3 wb3 1k
Rwb4 ws4 wb4 1k
Rwb5 ws5 wb5 1k
Rwb6 ws6 wb6 1k
Rwb7 ws7 wb7 1k

* ---- lane a ----
Xcba ci0 ci1 ci2 ci3 cka0 cka1 cka2 cka3 vdd 0 clkbuf
Xda cka0 cka2 rstba ga gba vdd 0 div2
Xrta wa0 wa1 wa2 wa3 wa4 wa5 wa6 wa7 ga ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 vdd 0 retime8
Xsra ra0 ra1 ra2 ra3 ra4 ra5 ra6 ra7 ga gba cka0 cka1 cka2 cka3 qa0 qa1 qa2 qa3 vdd 0 ser8to4
Xmxa qa0 qa1 qa2 qa3 cka0 cka1 cka2 cka3 outa vdd 0 mux4to1
Nlpan outab outa 0 0 nmos_lvt l=20n nfin=6 $ 6 fins: INVx2-sized stand-in for the pre-driver's input
Nlpap outab outa vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: as the NMOS

* ---- lane b, the same ----
Xcbb ci0 ci1 ci2 ci3 ckb0 ckb1 ckb2 ckb3 vdd 0 clkbuf
Xdb ckb0 ckb2 rstbb gb gbb vdd 0 div2
Xrtb wb0 wb1 wb2 wb3 wb4 wb5 wb6 wb7 gb rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 vdd 0 retime8
Xsrb rb0 rb1 rb2 rb3 rb4 rb5 rb6 rb7 gb gbb ckb0 ckb1 ckb2 ckb3 qb0 qb1 qb2 qb3 vdd 0 ser8to4
Xmxb qb0 qb1 qb2 qb3 ckb0 ckb1 ckb2 ckb3 outb vdd 0 mux4to1
Nlpbn outbb outb 0 0 nmos_lvt l=20n nfin=6 $ 6 fins: as lane a
Nlpbp outbb outb vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: as lane a

* wires between the blocks: 0.15 fF on every net, and 1 fF more on each clock route (about 5 um)
Cw_cka0 cka0 0 {1.15f*wire_x}
Cw_cka1 cka1 0 {1.15f*wire_x}
Cw_cka2 cka2 0 {1.15f*wire_x}
Cw_cka3 cka3 0 {1.15f*wire_x}
Cw_ga ga 0 {1.15f*wire_x}
Cw_gba gba 0 {1.15f*wire_x}
Cw_rstba rstba 0 {0.15f*wire_x}
Cw_wa0 wa0 0 {0.15f*wire_x}
Cw_wa1 wa1 0 {0.15f*wire_x}
Cw_wa2 wa2 0 {0.15f*wire_x}
Cw_wa3 wa3 0 {0.15f*wire_x}
Cw_wa4 wa4 0 {0.15f*wire_x}
Cw_wa5 wa5 0 {0.15f*wire_x}
Cw_wa6 wa6 0 {0.15f*wire_x}
Cw_wa7 wa7 0 {0.15f*wire_x}
Cw_ra0 ra0 0 {0.15f*wire_x}
Cw_ra1 ra1 0 {0.15f*wire_x}
Cw_ra2 ra2 0 {0.15f*wire_x}
Cw_ra3 ra3 0 {0.15f*wire_x}
Cw_ra4 ra4 0 {0.15f*wire_x}
Cw_ra5 ra5 0 {0.15f*wire_x}
Cw_ra6 ra6 0 {0.15f*wire_x}
Cw_ra7 ra7 0 {0.15f*wire_x}
Cw_qa0 qa0 0 {0.15f*wire_x}
Cw_qa1 qa1 0 {0.15f*wire_x}
Cw_qa2 qa2 0 {0.15f*wire_x}
Cw_qa3 qa3 0 {0.15f*wire_x}
Cw_outa outa 0 {0.15f*wire_x}
Cw_outab outab 0 {0.15f*wire_x}
Cw_ckb0 ckb0 0 {1.15f*wire_x}
Cw_ckb1 ckb1 0 {1.15f*wire_x}
Cw_ckb2 ckb2 0 {1.15f*wire_x}
Cw_ckb3 ckb3 0 {1.15f*wire_x}
Cw_gb gb 0 {1.15f*wire_x}
Cw_gbb gbb 0 {1.15f*wire_x}
Cw_rstbb rstbb 0 {0.15f*wire_x}
Cw_wb0 wb0 0 {0.15f*wire_x}
Cw_wb1 wb1 0 {0.15f*wire_x}
Cw_wb2 wb2 0 {0.15f*wire_x}
Cw_wb3 wb3 0 {0.15f*wire_x}
Cw_wb4 wb4 0 {0.15f*wire_x}
Cw_wb5 wb5 0 {0.15f*wire_x}
Cw_wb6 wb6 0 {0.15f*wire_x}
Cw_wb7 wb7 0 {0.15f*wire_x}
Cw_rb0 rb0 0 {0.15f*wire_x}
Cw_rb1 rb1 0 {0.15f*wire_x}
Cw_rb2 rb2 0 {0.15f*wire_x}
Cw_rb3 rb3 0 {0.15f*wire_x}
Cw_rb4 rb4 0 {0.15f*wire_x}
Cw_rb5 rb5 0 {0.15f*wire_x}
Cw_rb6 rb6 0 {0.15f*wire_x}
Cw_rb7 rb7 0 {0.15f*wire_x}
Cw_qb0 qb0 0 {0.15f*wire_x}
Cw_qb1 qb1 0 {0.15f*wire_x}
Cw_qb2 qb2 0 {0.15f*wire_x}
Cw_qb3 qb3 0 {0.15f*wire_x}
Cw_outb outb 0 {0.15f*wire_x}
Cw_outbb outbb 0 {0.15f*wire_x}
* power-up states: lane a ck1g low, lane b ck1g high, both retimed resets high (slave node low)
.ic v(xda.st)=0 v(xdb.st)={vdd} v(xda.xr.s)=0 v(xdb.xr.s)=0
* word 1's last window closes at 4.1 ns at the source; its centre reaches the mux outputs by about 4.1 ns
.tran 2p 4.2n
.control
run
let vh = vdd_c/2
meas tran ta0 when v(ga)=$&vh rise=1
meas tran tb0 when v(gb)=$&vh rise=1
meas tran tar when v(ga)=$&vh rise=1 td=1.5n
meas tran tbr when v(gb)=$&vh rise=1 td=1.5n
meas tran taf when v(ga)=$&vh fall=1 td=2.0n
meas tran tbf when v(gb)=$&vh fall=1 td=2.0n
let lanes2_phase_before_ps = 1e12*abs(tb0 - ta0)
let lanes2_ck1g_skew_ps = 1e12*max(abs(tar - tbr), abs(taf - tbf))
set wr_singlescale
set wr_vecnames
wrdata lanes2.txt v(cka0) v(cka1) v(cka2) v(cka3) v(outa) v(outb)
echo "lanes2_vdd_v = $&vdd_c"
echo "lanes2_phase_before_ps = $&lanes2_phase_before_ps"
echo "lanes2_ck1g_skew_ps = $&lanes2_ck1g_skew_ps"
echo "deck_done = 1"
.endc
.end
