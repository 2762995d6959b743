* retime8: retimes the logic's 8-bit word on the lane's 1 GHz clock (ck = ck1g from div2).
* The logic launches the word from the same 1 GHz domain, so each bit has most of the 1 ns cycle
* to arrive; q0..q7 change about 30 ps after ck rises (42 ps at ss_wire2) and hold for the
* whole cycle, which is what ser8to4 needs (it samples q0..q3 250..625 ps after ck0 and takes
* q4..q7 on ck1gb).
* Eight rising-edge flip-flops on one local clock pair, hand-written from LVT devices
* (transmission-gate master-slave with clocked-inverter keepers). Kit flip-flops were not used:
* they are RVT, and their netlists carry their extracted parasitics (about 1200 lines for one
* flip-flop), which would make every lane deck several times heavier for no gain in margin here.
.subckt retime8 d0 d1 d2 d3 d4 d5 d6 d7 ck q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
Nc1n ckb_l ck vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 8 flops x 6 fins of gates, edges near 12 ps
Nc1p ckb_l ck vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the NMOS
Nc2n ck_l ckb_l vss vss nmos_lvt l=20n nfin=4 $ 4 fins: the true phase, same load
Nc2p ck_l ckb_l vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the NMOS
Xf0 d0 ck_l ckb_l q0 vdd vss retime8_dff nfo=2
Xf1 d1 ck_l ckb_l q1 vdd vss retime8_dff nfo=2
Xf2 d2 ck_l ckb_l q2 vdd vss retime8_dff nfo=2
Xf3 d3 ck_l ckb_l q3 vdd vss retime8_dff nfo=2
Xf4 d4 ck_l ckb_l q4 vdd vss retime8_dff nfo=2
Xf5 d5 ck_l ckb_l q5 vdd vss retime8_dff nfo=2
Xf6 d6 ck_l ckb_l q6 vdd vss retime8_dff nfo=2
Xf7 d7 ck_l ckb_l q7 vdd vss retime8_dff nfo=2
Cw_ckb_l ckb_l vss {0.15f*wire_x}
Cw_ck_l ck_l vss {0.15f*wire_x}
.ends retime8

* Rising-edge D flip-flop on a complementary clock pair: q = d at the last rising edge of ck.
* Master transparent while ck is low, slave while ck is high; each holds with a clocked inverter.
* d drives the master gate directly (every d here comes from a driven gate), and q is taken from
* the slave node s through one inverter, so q = d.
.subckt retime8_dff d ck ckb q vdd vss nfo=2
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
.ends retime8_dff
