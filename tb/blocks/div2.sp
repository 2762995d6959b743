div2: two lanes' dividers woken up in opposite states, rstb released to both, ck1g in phase after reset
* Four bench phases at 2 GHz (20 ps 20-80% edges, 100 ohm, ck0 crossing VDD/2 at 100 + 500n ps at
* the source) into one clkbuf for each of two lanes, a and b; each lane's div2 takes co0/co2.
* At power-up a divider can settle in either of its two states, 500 ps apart: here lane a starts
* with ck1g low and lane b with ck1g high (.ic on the slave node), both running (retimed reset
* high). The logic's rstb (1 kohm) falls at 850 ps and rises at 1350 ps at lane a, and reaches
* lane b 100 ps later (its route): both between the same ck0 edges. Both retimers take the low on
* the 1100 ps edge, both dividers are forced low on the 1600 ps edge and take the release on it,
* so both ck1g rise on the 2100 ps edge.
* Loads on ck1g and ck1gb: gates equal to the pins they drive in the lane (retime8's clock
* inverter 4 + 4 fins; ser8to4's flip-flop and 2:1 gates on ck1g 16 + 16 fins and on ck1gb
* 16 + 16 fins; the logic's clock buffer 2 + 2 fins), and the route. ser8to4 and retime8 themselves
* load div2 in the ser8to4 deck, which prints the delay from ck0 to ck1g there.
* Figures: div2_phase_before_ps, the distance between the two lanes' first rising ck1g edges;
* div2_phase_skew_ps, the larger of the distances between their rising edges after 2 ns and
* their falling edges after 2.5 ns; div2_delay_ps, co0 rising to lane a's ck1g rising at 2.1 ns.
* Time step 1 ps; both lanes see the same time points, so their skew carries no step error.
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
Vra rsa_s 0 pwl(0 {vdd} {850p-th} {vdd} {850p+th} 0 {1350p-th} 0 {1350p+th} {vdd})
Rra rsa_s rstba 1k
Vrb rsb_s 0 pwl(0 {vdd} {950p-th} {vdd} {950p+th} 0 {1450p-th} 0 {1450p+th} {vdd})
Rrb rsb_s rstbb 1k
* lane a
Xcba ci0 ci1 ci2 ci3 cka0 cka1 cka2 cka3 vdd 0 clkbuf
Xda cka0 cka2 rstba ga gba vdd 0 div2
Nlga_n lga ga 0 0 nmos_lvt l=20n nfin=22 $ 22 fins: the gates on ck1g in the lane (retime8 4, ser8to4 16, logic 2)
Nlga_p lga ga vdd vdd pmos_lvt l=20n nfin=22 $ 22 fins: as the NMOS
Nlgba_n lgba gba 0 0 nmos_lvt l=20n nfin=16 $ 16 fins: the gates on ck1gb in the lane (ser8to4)
Nlgba_p lgba gba vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: as the NMOS
* lane b, the same
Xcbb ci0 ci1 ci2 ci3 ckb0 ckb1 ckb2 ckb3 vdd 0 clkbuf
Xdb ckb0 ckb2 rstbb gb gbb vdd 0 div2
Nlgb_n lgb gb 0 0 nmos_lvt l=20n nfin=22 $ 22 fins: as lane a
Nlgb_p lgb gb vdd vdd pmos_lvt l=20n nfin=22 $ 22 fins: as lane a
Nlgbb_n lgbb gbb 0 0 nmos_lvt l=20n nfin=16 $ 16 fins: as lane a
Nlgbb_p lgbb gbb vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: as lane a
* wires: 0.15 fF on every net, 1 fF more on each clock route
Cw_cka0 cka0 0 {1.15f*wire_x}
Cw_cka2 cka2 0 {1.15f*wire_x}
Cw_ckb0 ckb0 0 {1.15f*wire_x}
Cw_ckb2 ckb2 0 {1.15f*wire_x}
Cw_ga ga 0 {1.15f*wire_x}
Cw_gba gba 0 {1.15f*wire_x}
Cw_gb gb 0 {1.15f*wire_x}
Cw_gbb gbb 0 {1.15f*wire_x}
Cw_rstba rstba 0 {0.15f*wire_x}
Cw_rstbb rstbb 0 {0.15f*wire_x}
Cw_lga lga 0 {0.15f*wire_x}
Cw_lgba lgba 0 {0.15f*wire_x}
Cw_lgb lgb 0 {0.15f*wire_x}
Cw_lgbb lgbb 0 {0.15f*wire_x}
* power-up states: lane a ck1g low, lane b ck1g high, both retimed resets high (slave node low)
.ic v(xda.st)=0 v(xdb.st)={vdd} v(xda.xr.s)=0 v(xdb.xr.s)=0
.tran 1p 2.8n
.control
run
let vh = vdd_c/2
meas tran ta0 when v(ga)=$&vh rise=1
meas tran tb0 when v(gb)=$&vh rise=1
meas tran tar when v(ga)=$&vh rise=1 td=2.0n
meas tran tbr when v(gb)=$&vh rise=1 td=2.0n
meas tran taf when v(ga)=$&vh fall=1 td=2.5n
meas tran tbf when v(gb)=$&vh fall=1 td=2.5n
meas tran dly trig v(cka0) val=$&vh rise=1 td=2.0n targ v(ga) val=$&vh rise=1 td=2.0n
let div2_phase_before_ps = 1e12*abs(tb0 - ta0)
let div2_phase_skew_ps = 1e12*max(abs(tar - tbr), abs(taf - tbf))
let div2_delay_ps = 1e12*dly
echo "div2_phase_before_ps = $&div2_phase_before_ps"
echo "div2_phase_skew_ps = $&div2_phase_skew_ps"
echo "div2_delay_ps = $&div2_delay_ps"
echo "deck_done = 1"
.endc
.end
