predrv: gate edges into six legs, PU/PD delay match, and the byte's staged code loading (DR-9) from codereg
* The byte's code register (spice/codereg.sp) drives its code bus, loaded as in the lane: the driver under
* test, a DQ driver (spice/drv.sp: predrv and its next stage, the six legs), and the byte's 17 other
* pre-drivers, one predrv of mult=17 held idle (their code inputs are the bus's load). The pad sees the
* channel's 40 ohm to VSSQ and its 200 fF of pad and ESD. Bench sources have 20 ps 20-80% edges through
* 100 ohm; the logic's signals change 50 ps after a rising edge of ck (1 GHz), as a flip-flop's would.
* oe and odt are the DQ drivers' (oe_dq, odt_dq at codereg); oe_dqs and odt_dqs the DQS pair's, which reach
* codereg only. codereg and the 17 pre-drivers have supplies of their own, so that predrv_fj_bit_1010 is
* the driver's alone.
* Codes: A = 31 (011111) loaded first; B = 32 (100000) presented with a load request while oe = 1 (must
* not reach the legs), then loaded with oe = 0 (must change all twelve bits on one ck edge); C = 63
* presented with a load request while odt = 1, then while oe_dqs alone and odt_dqs alone are high (must
* not load in any of the three).
*   ck rises at 0.5 + k ns
*   0-0.55     ld with ck low: A staged, loaded on the 0.5 ns edge
*   1.55       oe = 1, codes B; 1.55-2.55 ld while oe = 1; 2.55-3.3 data 1010 (125 ps bits) on code A
*   3.55       oe = 0; 3.55-4.55 ld: B loads on the 4.5 ns edge
*   5.55       oe = 1; 5.55-6.55 data 1010 on code B
*   7.55       oe = 0, odt = 1, codes C; 7.55-8.55 ld while odt = 1 (the 8.5 ns edge); read at 8.9 ns
*   9.55       odt = 0, oe_dqs = 1; 9.55-11.55 ld: while oe_dqs = 1 (the 10.5 ns edge), read at 10.9 ns
*   10.55      oe_dqs = 0, odt_dqs = 1: ld while odt_dqs = 1 (the 11.5 ns edge), read at 11.9 ns
.include spice/drv.sp
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}
.param tr = 33p
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}
Vddl vddl 0 {vdd}
Vq vddq 0 {vddq}
* 1 GHz lane clock, 100 ohm source
Vck cks 0 pulse(0 {vdd} {0.5n-tr/2} {tr} {tr} {0.5n-tr} 1n)
Rck cks ck 100
* data: 1010 at 125 ps per bit in two windows, else low
Vin2 ina 0 pulse(0 {vdd} {2.55n-tr/2} {tr} {tr} {125p-tr} 250p)
Vgate1 wa 0 pwl(0 0 {2.5n} 0 {2.51n} 1 {3.3n} 1 {3.31n} 0 {5.55n} 0 {5.56n} 1 {6.55n} 1 {6.56n} 0)
Bin ind 0 V = v(ina)*v(wa)
Rin ind in 100
* oe, odt, oe_dqs, odt_dqs, ld: logic levels changing 50 ps after a ck rising edge
Voe oes 0 pwl(0 0 {1.55n} 0 {1.55n+tr} {vdd} {3.55n} {vdd} {3.55n+tr} 0 {5.55n} 0 {5.55n+tr} {vdd} {7.55n} {vdd} {7.55n+tr} 0)
Roe oes oe 100
Vodt odts 0 pwl(0 0 {7.55n} 0 {7.55n+tr} {vdd} {9.55n} {vdd} {9.55n+tr} 0)
Rodt odts odt 100
Voes oess 0 pwl(0 0 {9.55n} 0 {9.55n+tr} {vdd} {10.55n} {vdd} {10.55n+tr} 0)
Roes oess oe_dqs 100
Vodts odtss 0 pwl(0 0 {10.55n} 0 {10.55n+tr} {vdd})
Rodts odtss odt_dqs 100
Vld lds 0 pwl(0 {vdd} {0.55n} {vdd} {0.55n+tr} 0 {1.55n} 0 {1.55n+tr} {vdd} {2.55n} {vdd} {2.55n+tr} 0
+ {3.55n} 0 {3.55n+tr} {vdd} {4.55n} {vdd} {4.55n+tr} 0 {7.55n} 0 {7.55n+tr} {vdd} {8.55n} {vdd} {8.55n+tr} 0
+ {9.55n} 0 {9.55n+tr} {vdd} {11.55n} {vdd} {11.55n+tr} 0)
Rld lds ld 100
* codes: bits 0..4 (1 in A = 31, 0 in B = 32, 1 in C = 63) and bit 5 (0 in A, 1 in B and C)
Vclo clos 0 pwl(0 {vdd} {1.55n} {vdd} {1.55n+tr} 0 {7.55n} 0 {7.55n+tr} {vdd})
Vchi chis 0 pwl(0 0 {1.55n} 0 {1.55n+tr} {vdd})
Rclo clos clo 100
Rchi chis chi 100
* the byte's code register, PU and PD codes equal; its outputs pc0..pc5, dc0..dc5 are the code bus
Xcr clo clo clo clo clo chi clo clo clo clo clo chi ld ck oe odt oe_dqs odt_dqs
+ pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 vddc 0 codereg
* the driver under test
Xd in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 pad vdd 0 vddq 0 drv
* the byte's other 17 pre-drivers (15 DQ, 2 DQS) on the same bus, idle; their gate lines unloaded
Xrest 0 0 0 pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5
+ ru0 ru1 ru2 ru3 ru4 ru5 ru6 rd0 rd1 rd2 rd3 rd4 rd5 rd6 vddl 0 predrv mult=17
* the channel's input, 40 ohm to VSSQ, and the pad's 200 fF of pad and ESD
Rch pad 0 40
Cpad pad 0 {200f*cfac}
* steps of at most 2 ps: against 0.5 ps at ss_wire2 the figures move by 0.13 ps or less, at a quarter of the CPU
.tran 0.5p 12n 0 2p
.control
run
let v2 = vdd_c/2
let lo = 0.1*vdd_c
let hi = 0.9*vdd_c
* ---- DR-9: codes presented while oe = 1 do not reach the legs (code A: bit 5 off, bit 4 on) ----
meas tran b_u5 max v(xd.gpu5) from=1.6n to=3.5n
meas tran b_d5 max v(xd.gpd5) from=1.6n to=3.5n
meas tran b_u4 max v(xd.gpu4) from=2.6n to=3.5n
meas tran b_d4 max v(xd.gpd4) from=2.6n to=3.5n
let ok_held = (b_u5 lt lo) and (b_d5 lt lo) and (b_u4 gt hi) and (b_d4 gt hi)
* ---- while loading (oe = 0, odt = 0) every gate stays off: no pad glitch ----
meas tran c_u6 max v(xd.gpu6) from=3.7n to=5.5n
meas tran c_d6 max v(xd.gpd6) from=3.7n to=5.5n
meas tran c_u5 max v(xd.gpu5) from=3.7n to=5.5n
meas tran c_d5 max v(xd.gpd5) from=3.7n to=5.5n
meas tran c_u4 max v(xd.gpu4) from=3.7n to=5.5n
meas tran c_d4 max v(xd.gpd4) from=3.7n to=5.5n
let ok_quiet = (c_u6 lt lo) and (c_d6 lt lo) and (c_u5 lt lo) and (c_d5 lt lo) and (c_u4 lt lo) and (c_d4 lt lo)
* ---- all twelve code bits change on the one ck edge at 4.5 ns: A just before, B 0.9 ns after (the bus
* settled; oe rises at 5.55 ns), and none moves between the load of A (settled by 1.2 ns) and that edge.
* Read at the bus, codereg's outputs, which are the pre-drivers' code inputs ----
meas tran a_u0 find v(pc0) at=4.49n
meas tran a_u4 find v(pc4) at=4.49n
meas tran a_u5 find v(pc5) at=4.49n
meas tran a_d0 find v(dc0) at=4.49n
meas tran a_d4 find v(dc4) at=4.49n
meas tran a_d5 find v(dc5) at=4.49n
meas tran n_u0 find v(pc0) at=5.4n
meas tran n_u4 find v(pc4) at=5.4n
meas tran n_u5 find v(pc5) at=5.4n
meas tran n_d0 find v(dc0) at=5.4n
meas tran n_d4 find v(dc4) at=5.4n
meas tran n_d5 find v(dc5) at=5.4n
meas tran h_u5 max v(pc5) from=1.2n to=4.49n
meas tran h_d5 max v(dc5) from=1.2n to=4.49n
meas tran h_u4 min v(pc4) from=1.2n to=4.49n
meas tran h_d4 min v(dc4) from=1.2n to=4.49n
let ok_a = (a_u0 gt hi) and (a_u4 gt hi) and (a_u5 lt lo) and (a_d0 gt hi) and (a_d4 gt hi) and (a_d5 lt lo)
let ok_b = (n_u0 lt lo) and (n_u4 lt lo) and (n_u5 gt hi) and (n_d0 lt lo) and (n_d4 lt lo) and (n_d5 gt hi)
let ok_h = (h_u5 lt lo) and (h_d5 lt lo) and (h_u4 gt hi) and (h_d4 gt hi)
* ---- the load's settling at the far end of the bus: from ck at VDD/2 (4.5 ns edge, at codereg's pin) to
* the last of the twelve bits within 10% of its new level (bits 0-4 fall, bit 5 rises) ----
meas tran tck when v(ck)=v2 rise=1 td=4.3n
meas tran s_u0 when v(pc0)=lo fall=1 td=4.3n
meas tran s_u1 when v(pc1)=lo fall=1 td=4.3n
meas tran s_u2 when v(pc2)=lo fall=1 td=4.3n
meas tran s_u3 when v(pc3)=lo fall=1 td=4.3n
meas tran s_u4 when v(pc4)=lo fall=1 td=4.3n
meas tran s_u5 when v(pc5)=hi rise=1 td=4.3n
meas tran s_d0 when v(dc0)=lo fall=1 td=4.3n
meas tran s_d1 when v(dc1)=lo fall=1 td=4.3n
meas tran s_d2 when v(dc2)=lo fall=1 td=4.3n
meas tran s_d3 when v(dc3)=lo fall=1 td=4.3n
meas tran s_d4 when v(dc4)=lo fall=1 td=4.3n
meas tran s_d5 when v(dc5)=hi rise=1 td=4.3n
let settle = vector(12)
let settle[0] = s_u0
let settle[1] = s_u1
let settle[2] = s_u2
let settle[3] = s_u3
let settle[4] = s_u4
let settle[5] = s_u5
let settle[6] = s_d0
let settle[7] = s_d1
let settle[8] = s_d2
let settle[9] = s_d3
let settle[10] = s_d4
let settle[11] = s_d5
let codereg_settle_ps = 1e12*(vecmax(settle) - tck)
* within 0.6 ns: well inside the ck cycle after the load, in which the logic keeps every oe and odt low
let ok_settle = codereg_settle_ps lt 600
* ---- after the load, code B drives the legs: bit 5 toggles, bit 4 stays off ----
meas tran d_u5 max v(xd.gpu5) from=5.55n to=6.6n
meas tran d_d5 max v(xd.gpd5) from=5.55n to=6.6n
meas tran d_u4 max v(xd.gpu4) from=5.55n to=6.6n
meas tran d_d4 max v(xd.gpd4) from=5.55n to=6.6n
let ok_new = (d_u5 gt hi) and (d_d5 gt hi) and (d_u4 lt lo) and (d_d4 lt lo)
* ---- a load request while odt = 1 does not load C; odt holds the PD legs on at code B ----
meas tran e_u4 find v(pc4) at=8.9n
meas tran e_d4 find v(dc4) at=8.9n
meas tran e_g6 find v(xd.gpd6) at=8.9n
meas tran e_g5 find v(xd.gpd5) at=8.9n
meas tran e_g4 find v(xd.gpd4) at=8.9n
meas tran e_u6 find v(xd.gpu6) at=8.9n
let ok_odt = (e_u4 lt lo) and (e_d4 lt lo) and (e_g6 gt hi) and (e_g5 gt hi) and (e_g4 lt lo) and (e_u6 lt lo)
* ---- nor while oe_dqs alone (10.5 ns edge) or odt_dqs alone (11.5 ns edge) is high: code B stays, no bit
* of C moves, and the DQ driver (oe = odt = 0) keeps every gate off ----
meas tran f_u4 find v(pc4) at=10.9n
meas tran f_d4 find v(dc4) at=10.9n
meas tran f_u5 find v(pc5) at=10.9n
meas tran f_d5 find v(dc5) at=10.9n
let ok_oes = (f_u4 lt lo) and (f_d4 lt lo) and (f_u5 gt hi) and (f_d5 gt hi)
meas tran k_u4 find v(pc4) at=11.9n
meas tran k_d4 find v(dc4) at=11.9n
meas tran k_u5 find v(pc5) at=11.9n
meas tran k_d5 find v(dc5) at=11.9n
let ok_odts = (k_u4 lt lo) and (k_d4 lt lo) and (k_u5 gt hi) and (k_d5 gt hi)
meas tran m_u0 max v(pc0) from=5.4n to=11.95n
meas tran m_d0 max v(dc0) from=5.4n to=11.95n
meas tran m_u4 max v(pc4) from=5.4n to=11.95n
meas tran m_d4 max v(dc4) from=5.4n to=11.95n
meas tran m_u5 min v(pc5) from=5.4n to=11.95n
meas tran m_d5 min v(dc5) from=5.4n to=11.95n
meas tran m_g6 max v(xd.gpd6) from=9.8n to=11.95n
meas tran m_g5 max v(xd.gpd5) from=9.8n to=11.95n
meas tran m_h6 max v(xd.gpu6) from=9.8n to=11.95n
meas tran m_h5 max v(xd.gpu5) from=9.8n to=11.95n
let ok_kept = (m_u0 lt lo) and (m_d0 lt lo) and (m_u4 lt lo) and (m_d4 lt lo) and (m_u5 gt hi) and (m_d5 gt hi)
let ok_dqs = ok_oes and ok_odts and ok_kept and (m_g6 lt lo) and (m_g5 lt lo) and (m_h6 lt lo) and (m_h5 lt lo)
let predrv_glitch_free = ok_held and ok_quiet and ok_a and ok_b and ok_h and ok_settle and ok_new and ok_odt and ok_dqs
* ---- gate edges, 20-80%, of the heaviest gates (bit 5 and base, window 5.55-6.55 ns) and of bits 0-4 (2.55-3.3 ns) ----
let g2 = 0.2*vdd_c
let g8 = 0.8*vdd_c
meas tran u5r2 when v(xd.gpu5)=g2 rise=3 td=5.55n
meas tran u5r8 when v(xd.gpu5)=g8 rise=3 td=5.55n
meas tran u5f8 when v(xd.gpu5)=g8 fall=3 td=5.55n
meas tran u5f2 when v(xd.gpu5)=g2 fall=3 td=5.55n
meas tran d5r2 when v(xd.gpd5)=g2 rise=3 td=5.55n
meas tran d5r8 when v(xd.gpd5)=g8 rise=3 td=5.55n
meas tran d5f8 when v(xd.gpd5)=g8 fall=3 td=5.55n
meas tran d5f2 when v(xd.gpd5)=g2 fall=3 td=5.55n
meas tran u6r2 when v(xd.gpu6)=g2 rise=3 td=5.55n
meas tran u6r8 when v(xd.gpu6)=g8 rise=3 td=5.55n
meas tran u6f8 when v(xd.gpu6)=g8 fall=3 td=5.55n
meas tran u6f2 when v(xd.gpu6)=g2 fall=3 td=5.55n
meas tran d6r2 when v(xd.gpd6)=g2 rise=3 td=5.55n
meas tran d6r8 when v(xd.gpd6)=g8 rise=3 td=5.55n
meas tran d6f8 when v(xd.gpd6)=g8 fall=3 td=5.55n
meas tran d6f2 when v(xd.gpd6)=g2 fall=3 td=5.55n
meas tran u4r2 when v(xd.gpu4)=g2 rise=3 td=2.5n
meas tran u4r8 when v(xd.gpu4)=g8 rise=3 td=2.5n
meas tran u4f8 when v(xd.gpu4)=g8 fall=3 td=2.5n
meas tran u4f2 when v(xd.gpu4)=g2 fall=3 td=2.5n
meas tran d4r2 when v(xd.gpd4)=g2 rise=3 td=2.5n
meas tran d4r8 when v(xd.gpd4)=g8 rise=3 td=2.5n
meas tran d4f8 when v(xd.gpd4)=g8 fall=3 td=2.5n
meas tran d4f2 when v(xd.gpd4)=g2 fall=3 td=2.5n
meas tran u0r2 when v(xd.gpu0)=g2 rise=3 td=2.5n
meas tran u0r8 when v(xd.gpu0)=g8 rise=3 td=2.5n
meas tran u0f8 when v(xd.gpu0)=g8 fall=3 td=2.5n
meas tran u0f2 when v(xd.gpu0)=g2 fall=3 td=2.5n
meas tran d0r2 when v(xd.gpd0)=g2 rise=3 td=2.5n
meas tran d0r8 when v(xd.gpd0)=g8 rise=3 td=2.5n
meas tran d0f8 when v(xd.gpd0)=g8 fall=3 td=2.5n
meas tran d0f2 when v(xd.gpd0)=g2 fall=3 td=2.5n
let edges = vector(16)
let edges[0] = u5r8 - u5r2
let edges[1] = u5f2 - u5f8
let edges[2] = d5r8 - d5r2
let edges[3] = d5f2 - d5f8
let edges[4] = u6r8 - u6r2
let edges[5] = u6f2 - u6f8
let edges[6] = d6r8 - d6r2
let edges[7] = d6f2 - d6f8
let edges[8] = u4r8 - u4r2
let edges[9] = u4f2 - u4f8
let edges[10] = d4r8 - d4r2
let edges[11] = d4f2 - d4f8
let edges[12] = u0r8 - u0r2
let edges[13] = u0f2 - u0f8
let edges[14] = d0r8 - d0r2
let edges[15] = d0f2 - d0f8
let predrv_edge_ps = 1e12*vecmax(edges)
let predrv_edge_gpu5_ps = 1e12*max(edges[0], edges[1])
let predrv_edge_gpd5_ps = 1e12*max(edges[2], edges[3])
* ---- timing at the legs' gates, bit 5: turn-on (in rises -> gpu5 rises; in falls -> gpd5 rises) and
* turn-off (in falls -> gpu5 falls; in rises -> gpd5 falls) ----
meas tran tir when v(in)=v2 rise=3 td=5.55n
meas tran tif when v(in)=v2 fall=3 td=5.55n
meas tran tur when v(xd.gpu5)=v2 rise=1 td=tir
meas tran tdr when v(xd.gpd5)=v2 rise=1 td=tif
meas tran tuf when v(xd.gpu5)=v2 fall=1 td=tif
meas tran tdf when v(xd.gpd5)=v2 fall=1 td=tir
let ton_u = tur - tir
let ton_d = tdr - tif
let toff_u = tuf - tif
let toff_d = tdf - tir
let predrv_delay_ps = 1e12*ton_u
* the pre-driver's own duty-cycle skew: half the delay of the gate edges that make the pad fall (PD on,
* PU off) less that of those that make it rise (PU on, PD off); positive widens the pad's high time
let predrv_gate_skew_ps = 1e12*((ton_d + toff_u) - (ton_u + toff_d))/2
* ---- duty-cycle distortion at the pad: the 1010 pattern at its mid level, half of high time - low time ----
meas tran pmax max v(pad) from=5.8n to=6.6n
meas tran pmin min v(pad) from=5.8n to=6.6n
let pmid = (pmax + pmin)/2
meas tran pr1 when v(pad)=pmid rise=2 td=5.55n
meas tran pf1 when v(pad)=pmid fall=2 td=5.55n
meas tran pr2 when v(pad)=pmid rise=3 td=5.55n
let predrv_dcd_ps = 1e12*((pf1 - pr1) - (pr2 - pr1)/2)
let drv_pad_swing_mv = 1000*(pmax - pmin)
* ---- VDD energy of the pre-driver (gate drive and split) per bit of 1010 at code B, six bits from 5.8 ns:
* every bit is a transition (PRBS7 has about half as many). The registers' clocks are codereg's, one per
* byte: codereg_fj_cycle, its VDD energy per idle ck cycle (ld low, codes held), two cycles from 5.5 ns ----
meas tran qdd integ i(vdd) from=5.8n to=6.55n
let predrv_fj_bit_1010 = -1e15*vdd_c*qdd/6
meas tran qcr integ i(vddc) from=5.5n to=7.5n
let codereg_fj_cycle = -1e15*vdd_c*qcr/2
echo "predrv_edge_ps = $&predrv_edge_ps"
echo "predrv_edge_gpu5_ps = $&predrv_edge_gpu5_ps"
echo "predrv_edge_gpd5_ps = $&predrv_edge_gpd5_ps"
echo "predrv_delay_ps = $&predrv_delay_ps"
echo "predrv_dcd_ps = $&predrv_dcd_ps"
echo "predrv_gate_skew_ps = $&predrv_gate_skew_ps"
echo "predrv_glitch_free = $&predrv_glitch_free"
echo "drv_pad_swing_mv = $&drv_pad_swing_mv"
echo "predrv_fj_bit_1010 = $&predrv_fj_bit_1010"
echo "codereg_settle_ps = $&codereg_settle_ps"
echo "codereg_fj_cycle = $&codereg_fj_cycle"
echo "deck_done = 1"
.endc
.end
