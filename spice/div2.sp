* div2: 2 GHz -> 1 GHz for one lane. ck1g rises on every other rising edge of ck (ck0 from clkbuf),
* ck1gb is its complement; ckb is ck2, the complement of ck.
* rstb (active low) is retimed inside on ck, and while the retimed reset is low the divider is
* forced to ck1g = 0 on every ck edge. After rstb rises (it must meet the retimer's set-up and hold
* at a rising edge of ck: the logic releases it between edges), every lane's retimer takes it on the same edge E and
* every lane's ck1g rises on the edge E + 500 ps, whatever state its divider woke up in: two lanes
* can no longer send the same word 4 UI apart.
*
* Both flip-flops are transmission-gate master-slave latches clocked by a local pair ckl = !ckb and
* ckbl = !ck: one inverter each, so the two phases stay complementary within the skew of
* clkbuf's outputs, and ck and ckb each see one 2-fin inverter (4 fins of gates).
* Toggle: d = NAND(!q, rs), so q_next = !q & rs.
* Hand-written LVT devices for a short delay from ck to ck1g (28 ps at tt, 47 ps at ss_wire2):
* ck1g clocks retime8, and ser8to4's timing counts it from ck0.
.subckt div2 ck ckb rstb ck1g ck1gb vdd vss
* local clocks
Nc1n ckbl ck vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives 12 fins of latch gates (two flip-flops) per phase
Nc1p ckbl ck vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nc2n ckl ckb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the other phase, equal for low skew
Nc2p ckl ckb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
* reset retimer: rs = rstb at the last rising edge of ck
Xr rstb ckl ckbl rs vdd vss div2_dff nfo=2
* toggle: master gate takes dt = NAND(sbt, rs)
Ngan dt sbt ga vss nmos_lvt l=20n nfin=2 $ 2 fins: NAND pull-down, 2-high stack, 500 ps to settle
Ngbn ga rs vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as above
Ngap dt sbt vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: NAND pull-up (parallel pair)
Ngbp dt rs vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as above
Ntmn dt ckbl mt vss nmos_lvt l=20n nfin=2 $ 2 fins: master gate, open while ck is low
Ntmp dt ckl mt vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nmn mbt mt vss vss nmos_lvt l=20n nfin=2 $ 2 fins: master inverter drives the slave gate
Nmp mbt mt vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nkm1n mt ckl km1 vss nmos_lvt l=20n nfin=1 $ 1 fin: master keeper, on while ck is high
Nkm2n km1 mbt vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Nkm1p mt ckbl km2 vdd pmos_lvt l=20n nfin=1 $ 1 fin: master keeper, PMOS side
Nkm2p km2 mbt vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Ntsn mbt ckl st vss nmos_lvt l=20n nfin=2 $ 2 fins: slave gate, open while ck is high
Ntsp mbt ckbl st vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nsn sbt st vss vss nmos_lvt l=20n nfin=2 $ 2 fins: slave inverter drives keeper, NAND and the ck1gb buffer
Nsp sbt st vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nks1n st ckbl ks1 vss nmos_lvt l=20n nfin=1 $ 1 fin: slave keeper, on while ck is low
Nks2n ks1 sbt vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
Nks1p st ckl ks2 vdd pmos_lvt l=20n nfin=1 $ 1 fin: slave keeper, PMOS side
Nks2p ks2 sbt vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper data device
* outputs: ck1g = st through two inverters, ck1gb = sbt through two
Na1n a1 st vss vss nmos_lvt l=20n nfin=2 $ 2 fins: first buffer stage, fan-out 3 to the next
Na1p a1 st vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Na2n ck1g a1 vss vss nmos_lvt l=20n nfin=6 $ 6 fins: retime8's 8 clock inputs (32 fins), ser8to4's sel0 and the logic's clock, edges near 12 ps
Na2p ck1g a1 vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: as the NMOS
Nb1n b1 sbt vss vss nmos_lvt l=20n nfin=2 $ 2 fins: first buffer stage of ck1gb
Nb1p b1 sbt vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: as the NMOS
Nb2n ck1gb b1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: ser8to4's four upper-half clock inputs (16 fins)
Nb2p ck1gb b1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: as the NMOS
Cw_ckl ckl vss {0.15f*wire_x}
Cw_ckbl ckbl vss {0.15f*wire_x}
Cw_rs rs vss {0.15f*wire_x}
Cw_dt dt vss {0.15f*wire_x}
Cw_ga ga vss {0.15f*wire_x}
Cw_mt mt vss {0.15f*wire_x}
Cw_mbt mbt vss {0.15f*wire_x}
Cw_km1 km1 vss {0.15f*wire_x}
Cw_km2 km2 vss {0.15f*wire_x}
Cw_st st vss {0.15f*wire_x}
Cw_sbt sbt vss {0.15f*wire_x}
Cw_ks1 ks1 vss {0.15f*wire_x}
Cw_ks2 ks2 vss {0.15f*wire_x}
Cw_a1 a1 vss {0.15f*wire_x}
Cw_b1 b1 vss {0.15f*wire_x}
.ends div2

* Rising-edge D flip-flop on a complementary clock pair: q = d at the last rising edge of ck.
* Master transparent while ck is low, slave while ck is high; each holds with a clocked inverter.
* d drives the master gate directly (rstb comes from a driven gate of the logic), and q is taken from
* the slave node s through one inverter, so q = d.
.subckt div2_dff d ck ckb q vdd vss nfo=2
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
.ends div2_dff
