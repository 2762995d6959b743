* ser8to4: 2:1 x4 at 1 GHz. q_i carries d_i, then d_(i+4), 500 ps each, so that mux4to1 sends
* b0..b7 over 8 UI with b0 first; each q_i is retimed on ck_(i+2), so it changes 250 ps before
* its window i opens and 125 ps after it closes (DR-5).
*
* Timing, from a rising edge of ck0 at which ck1g rises (t = 0; ck1g follows ck0 by the divider's
* delay td, about 30 ps, and retime8's q by its clock to q, about 30 ps more):
*  - lower half: q_i's flop samples d_i (retime8's q_i, valid td+30 .. 1000+td+30 ps) on ck_(i+2),
*    at L_i = 250 + 125i ps;
*  - upper half: flops on ck1gb (rising at 500+td) hold d4..d7 as u4..u7, valid from about
*    560 to 1560 ps, and q_i's flop samples u_(i+4) at U_i = 750 + 125i ps;
*  - select: lanes 0 and 1 take the upper half while ck1g is low (ck1g changes at td and 500+td:
*    about 150 ps or more from any of L_0, U_0, L_1, U_1). Lanes 2 and 3 take it while selx is low,
*    selx being ck1g sampled on ck2 (it changes at 250+tcq and 750+tcq, tcq about 12 ps: 135 ps
*    or more from L_2, U_2, L_3, U_3). One flop thus serves for the four selects.
* The word retimed at t = 0 leaves mux4to1 from t = 500 ps (window 0 of the ck0 edge at which ck1g
* falls) to t = 1500 ps: b0 in window 0 on q0, b1 on q1, ..., b4 again on q0 from t = 1000 ps.
*
* Each 2:1 is a pair of transmission gates ahead of the master gate of its output flop (a mux-D
* flop): the select settles 135 ps or more before the flop samples. Hand-written LVT flip-flops
* (as in retime8); each is clocked by a complementary pair that already exists (ck_k with
* ck_(k+2), ck1gb with ck1g), so there is no local clock inverter. No reset is needed: selx follows
* ck1g within one 2 GHz cycle, and every other state is data.
.subckt ser8to4 d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck0 ck1 ck2 ck3 q0 q1 q2 q3 vdd vss
* upper half held on ck1gb
Xu4 d4 ck1gb ck1g u4 vdd vss ser8to4_dff nfo=2
Xu5 d5 ck1gb ck1g u5 vdd vss ser8to4_dff nfo=2
Xu6 d6 ck1gb ck1g u6 vdd vss ser8to4_dff nfo=2
Xu7 d7 ck1gb ck1g u7 vdd vss ser8to4_dff nfo=2
* select of lanes 2 and 3: selx = ck1g at the last rising edge of ck2
Xsx ck1g ck2 ck0 selx vdd vss ser8to4_dff nfo=2
Nsxn selxb selx vss vss nmos_lvt l=20n nfin=2 $ 2 fins: complement of selx for the lane 2, 3 gates (8 fins)
Nsxp selxb selx vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
* 2:1 per lane, m_i = d_i while the lower select is high, else u_(i+4)
Xm0 d0 u4 ck1g ck1gb m0 vdd vss ser8to4_mux2
Xm1 d1 u5 ck1g ck1gb m1 vdd vss ser8to4_mux2
Xm2 d2 u6 selx selxb m2 vdd vss ser8to4_mux2
Xm3 d3 u7 selx selxb m3 vdd vss ser8to4_mux2
* output flops on ck_(i+2), each driving one window of mux4to1 (8 fins of gates)
Xo0 m0 ck2 ck0 q0 vdd vss ser8to4_dff nfo=3
Xo1 m1 ck3 ck1 q1 vdd vss ser8to4_dff nfo=3
Xo2 m2 ck0 ck2 q2 vdd vss ser8to4_dff nfo=3
Xo3 m3 ck1 ck3 q3 vdd vss ser8to4_dff nfo=3
Cw_u4 u4 vss {0.15f*wire_x}
Cw_u5 u5 vss {0.15f*wire_x}
Cw_u6 u6 vss {0.15f*wire_x}
Cw_u7 u7 vss {0.15f*wire_x}
Cw_selx selx vss {0.15f*wire_x}
Cw_selxb selxb vss {0.15f*wire_x}
Cw_m0 m0 vss {0.15f*wire_x}
Cw_m1 m1 vss {0.15f*wire_x}
Cw_m2 m2 vss {0.15f*wire_x}
Cw_m3 m3 vss {0.15f*wire_x}
.ends ser8to4

* 2:1 of transmission gates: y = a while sa is high (sab low), y = b while sa is low.
.subckt ser8to4_mux2 a b sa sab y vdd vss
Nan a sa y vss nmos_lvt l=20n nfin=2 $ 2 fins: as the flop's master gate, so the pair passes a clean edge
Nap a sab y vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nbn b sab y vss nmos_lvt l=20n nfin=2 $ 2 fins: other input, same size
Nbp b sa y vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
.ends ser8to4_mux2

* Rising-edge D flip-flop on a complementary clock pair: q = d at the last rising edge of ck.
* Master transparent while ck is low, slave while ck is high; each holds with a clocked inverter.
* d drives the master gate directly (from a driven gate, or through one 2:1 of transmission
* gates from one, which is the mux-D flop of each lane), and q is taken from
* the slave node s through one inverter, so q = d.
.subckt ser8to4_dff d ck ckb q vdd vss nfo=2
Ntmn d ckb m vss nmos_lvt l=20n nfin=2 $ 2 fins: master gate, open while ck is low
Ntmp d ck m vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nmn mb m vss vss nmos_lvt l=20n nfin=2 $ 2 fins: master inverter drives the slave gate
Nmp mb m vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nkm1n m ck km1 vss nmos_lvt l=20n nfin=1 $ 1 fin: master keeper, on while ck is high; weak so the gate overrides it
Nkm2n km1 mb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Nkm1p m ckb km2 vdd pmos_lvt l=20n nfin=1 $ 1 fin: master keeper, PMOS side
Nkm2p km2 mb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Ntsn mb ck s vss nmos_lvt l=20n nfin=2 $ 2 fins: slave gate, open while ck is high
Ntsp mb ckb s vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nsn sb s vss vss nmos_lvt l=20n nfin=1 $ 1 fin: slave inverter feeds only the keeper
Nsp sb s vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as the NMOS
Nks1n s ckb ks1 vss nmos_lvt l=20n nfin=1 $ 1 fin: slave keeper, on while ck is low
Nks2n ks1 sb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Nks1p s ck ks2 vdd pmos_lvt l=20n nfin=1 $ 1 fin: slave keeper, PMOS side
Nks2p ks2 sb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Non q s vss vss nmos_lvt l=20n nfin={nfo} $ nfo fins, set per instance by the load on q
Nop q s vdd vdd pmos_lvt l=20n nfin={nfo} $ nfo fins: as the NMOS
Cw_m m vss {0.15f*wire_x}
Cw_mb mb vss {0.15f*wire_x}
Cw_km1 km1 vss {0.15f*wire_x}
Cw_km2 km2 vss {0.15f*wire_x}
Cw_s s vss {0.15f*wire_x}
Cw_sb sb vss {0.15f*wire_x}
Cw_ks1 ks1 vss {0.15f*wire_x}
Cw_ks2 ks2 vss {0.15f*wire_x}
.ends ser8to4_dff
