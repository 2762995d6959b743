* codereg: the byte's staged impedance-code register (DR-9) and the drivers of its code bus. One per byte:
* its outputs pc0..pc5 (pull-up code) and dc0..dc5 (pull-down code) are the static code inputs of every
* pre-driver of the byte (16 DQ and 2 DQS: 18 predrv).
*
* Code register (DR-9). Per bit, a staging latch and an active latch, both static (clocked feedback):
*   staging latch transparent while  gs = ld & !ck      (captures pu/pd while ld is high and ck low)
*   active latch transparent while   ga = ck & en_l     (copies the staging latch while ck is high)
*   en = ld & !oe_dq & !odt_dq & !oe_dqs & !odt_dqs: a load only while every output enable and ODT of the
*   byte is off; en_l is en latched while ck is low (a clock-gate latch), so ga cannot glitch.
* Together they are a master-slave register that loads on one rising edge of ck, and only when ld was
* high with the byte idle at that edge; the staging latches are shut while ck is high, so all twelve bits
* change together. While ld is low no clock reaches the latches.
* The logic keeps oe and odt low for the ck cycle that follows a load: the last of the twelve bits is within
* 10% of its new level at the far end of the bus 0.28 ns after the ck edge at tt, 0.42 ns at ss_wire2
* (tb/blocks/predrv.sp, codereg_settle_ps), well within that cycle.
*
* Code bus, per bit (codereg_bus): the active latch's output, then two inverters, then the bus.
* Gate load: 18 pre-drivers' NAND2 code inputs (predrv_out, nn + np fins per input): pc0-pc2 2 fins,
* pc3 4, pc4 6, pc5 8; dc0-dc1 2, dc2-dc3 4, dc4 8, dc5 16; at 0.058 fF per fin (a NAND2 input, tt)
* 2.1 fF (2-fin bits) to 16.7 fF (dc5) for the 18.
* Wire (estimate): the byte is about 1 mm long (18 slices at about 55 um) and codereg sits at its centre
* with the DQS pair, so the bus runs 0.5 mm each way on an upper-metal track, about 0.15 fF and 1 ohm
* per um: 75 fF and 500 ohm each way. The two halves in parallel are one pi section: 75 fF at the driver,
* 250 ohm, 75 fF at the far end, where all 18 pre-drivers are taken to sit (the worst place), with their
* 18 local stubs of 0.15 fF x wire_x. The long wire's R and C follow rfac and cfac, the stubs wire_x.
* Every device is low-Vt; the latches and the control are at minimum size (they switch only on a load).
.subckt codereg pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ld ck oe_dq odt_dq oe_dqs odt_dqs pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 vdd vss

* ---- control: register clocks and the byte's idle detection ----
* ld, ck inverters: each drives a few gates (1 fin)
Nldb_n ldb ld vss vss nmos_lvt l=20n nfin=1
Nldb_p ldb ld vdd vdd pmos_lvt l=20n nfin=1
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=1
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=1
* idq = NOR2(oe_dq, odt_dq), idqs = NOR2(oe_dqs, odt_dqs): the DQ and the DQS drivers idle; static path,
* minimum size
Nidq_n1 idq oe_dq vss vss nmos_lvt l=20n nfin=1
Nidq_n2 idq odt_dq vss vss nmos_lvt l=20n nfin=1
Nidq_p1 idqp oe_dq vdd vdd pmos_lvt l=20n nfin=1
Nidq_p2 idq odt_dq idqp vdd pmos_lvt l=20n nfin=1
Nids_n1 ids oe_dqs vss vss nmos_lvt l=20n nfin=1
Nids_n2 ids odt_dqs vss vss nmos_lvt l=20n nfin=1
Nids_p1 idsp oe_dqs vdd vdd pmos_lvt l=20n nfin=1
Nids_p2 ids odt_dqs idsp vdd pmos_lvt l=20n nfin=1
* enb = NAND3(ld, idq, ids), en = !enb = ld & the byte idle: static path, minimum size
Nenb_n1 enb ld enn1 vss nmos_lvt l=20n nfin=1
Nenb_n2 enn1 idq enn2 vss nmos_lvt l=20n nfin=1
Nenb_n3 enn2 ids vss vss nmos_lvt l=20n nfin=1
Nenb_p1 enb ld vdd vdd pmos_lvt l=20n nfin=1
Nenb_p2 enb idq vdd vdd pmos_lvt l=20n nfin=1
Nenb_p3 enb ids vdd vdd pmos_lvt l=20n nfin=1
Nen_n en enb vss vss nmos_lvt l=20n nfin=1
Nen_p en enb vdd vdd pmos_lvt l=20n nfin=1
* en latch, transparent while ck is low: transmission gate and clocked-feedback keeper, minimum size
Nel_tn en ckb enx vss nmos_lvt l=20n nfin=1
Nel_tp en ck enx vdd pmos_lvt l=20n nfin=1
Nel_in enlb enx vss vss nmos_lvt l=20n nfin=1
Nel_ip enlb enx vdd vdd pmos_lvt l=20n nfin=1
Nel_fp1 elfp enlb vdd vdd pmos_lvt l=20n nfin=1
Nel_fp2 enx ckb elfp vdd pmos_lvt l=20n nfin=1
Nel_fn2 enx ck elfn vss nmos_lvt l=20n nfin=1
Nel_fn1 elfn enlb vss vss nmos_lvt l=20n nfin=1
* ga = NOR2(ckb, enlb) = ck & en_l, and gab: each drives 24 fins of the 12 active latches' clocks: 2 n, 3 p fins
Nga_n1 ga ckb vss vss nmos_lvt l=20n nfin=2
Nga_n2 ga enlb vss vss nmos_lvt l=20n nfin=2
Nga_p1 gap enlb vdd vdd pmos_lvt l=20n nfin=3
Nga_p2 ga ckb gap vdd pmos_lvt l=20n nfin=3
Ngab_n gab ga vss vss nmos_lvt l=20n nfin=2
Ngab_p gab ga vdd vdd pmos_lvt l=20n nfin=2
* gs = NOR2(ck, ldb) = ld & !ck, and gsb: each drives 24 fins of the 12 staging latches' clocks, sized as ga
Ngs_n1 gs ck vss vss nmos_lvt l=20n nfin=2
Ngs_n2 gs ldb vss vss nmos_lvt l=20n nfin=2
Ngs_p1 gsp ldb vdd vdd pmos_lvt l=20n nfin=3
Ngs_p2 gs ck gsp vdd pmos_lvt l=20n nfin=3
Ngsb_n gsb gs vss vss nmos_lvt l=20n nfin=2
Ngsb_p gsb gs vdd vdd pmos_lvt l=20n nfin=2

* ---- code registers: staging latch (s) then active latch (a), per bit ----
* each latch: transmission gate, inverter, clocked-feedback keeper; minimum size (they switch only on a load)
Xsu0 pu0 gs gsb su0 vdd vss codereg_latch
Xsu1 pu1 gs gsb su1 vdd vss codereg_latch
Xsu2 pu2 gs gsb su2 vdd vss codereg_latch
Xsu3 pu3 gs gsb su3 vdd vss codereg_latch
Xsu4 pu4 gs gsb su4 vdd vss codereg_latch
Xsu5 pu5 gs gsb su5 vdd vss codereg_latch
Xsd0 pd0 gs gsb sd0 vdd vss codereg_latch
Xsd1 pd1 gs gsb sd1 vdd vss codereg_latch
Xsd2 pd2 gs gsb sd2 vdd vss codereg_latch
Xsd3 pd3 gs gsb sd3 vdd vss codereg_latch
Xsd4 pd4 gs gsb sd4 vdd vss codereg_latch
Xsd5 pd5 gs gsb sd5 vdd vss codereg_latch
* staging outputs are inverted (su_k = !pu_k); the active latch inverts back: qu_k, qd_k are the codes
Xau0 su0 ga gab qu0 vdd vss codereg_latch
Xau1 su1 ga gab qu1 vdd vss codereg_latch
Xau2 su2 ga gab qu2 vdd vss codereg_latch
Xau3 su3 ga gab qu3 vdd vss codereg_latch
Xau4 su4 ga gab qu4 vdd vss codereg_latch
Xau5 su5 ga gab qu5 vdd vss codereg_latch
Xad0 sd0 ga gab qd0 vdd vss codereg_latch
Xad1 sd1 ga gab qd1 vdd vss codereg_latch
Xad2 sd2 ga gab qd2 vdd vss codereg_latch
Xad3 sd3 ga gab qd3 vdd vss codereg_latch
Xad4 sd4 ga gab qd4 vdd vss codereg_latch
Xad5 sd5 ga gab qd5 vdd vss codereg_latch

* ---- code bus: one driver and the bus wire per bit (sizes and wire at the head of this file) ----
Xbu0 qu0 pc0 vdd vss codereg_bus
Xbu1 qu1 pc1 vdd vss codereg_bus
Xbu2 qu2 pc2 vdd vss codereg_bus
Xbu3 qu3 pc3 vdd vss codereg_bus
Xbu4 qu4 pc4 vdd vss codereg_bus
Xbu5 qu5 pc5 vdd vss codereg_bus
Xbd0 qd0 dc0 vdd vss codereg_bus
Xbd1 qd1 dc1 vdd vss codereg_bus
Xbd2 qd2 dc2 vdd vss codereg_bus
Xbd3 qd3 dc3 vdd vss codereg_bus
Xbd4 qd4 dc4 vdd vss codereg_bus
Xbd5 qd5 dc5 vdd vss codereg_bus

* ---- estimated wire load on each local net ----
Cw_ldb ldb vss {0.15f*wire_x}
Cw_ckb ckb vss {0.15f*wire_x}
Cw_idq idq vss {0.15f*wire_x}
Cw_idqp idqp vss {0.15f*wire_x}
Cw_ids ids vss {0.15f*wire_x}
Cw_idsp idsp vss {0.15f*wire_x}
Cw_enb enb vss {0.15f*wire_x}
Cw_enn1 enn1 vss {0.15f*wire_x}
Cw_enn2 enn2 vss {0.15f*wire_x}
Cw_en en vss {0.15f*wire_x}
Cw_enx enx vss {0.15f*wire_x}
Cw_enlb enlb vss {0.15f*wire_x}
Cw_elfp elfp vss {0.15f*wire_x}
Cw_elfn elfn vss {0.15f*wire_x}
Cw_ga ga vss {0.15f*wire_x}
Cw_gap gap vss {0.15f*wire_x}
Cw_gab gab vss {0.15f*wire_x}
Cw_gs gs vss {0.15f*wire_x}
Cw_gsp gsp vss {0.15f*wire_x}
Cw_gsb gsb vss {0.15f*wire_x}
Cw_su0 su0 vss {0.15f*wire_x}
Cw_su1 su1 vss {0.15f*wire_x}
Cw_su2 su2 vss {0.15f*wire_x}
Cw_su3 su3 vss {0.15f*wire_x}
Cw_su4 su4 vss {0.15f*wire_x}
Cw_su5 su5 vss {0.15f*wire_x}
Cw_sd0 sd0 vss {0.15f*wire_x}
Cw_sd1 sd1 vss {0.15f*wire_x}
Cw_sd2 sd2 vss {0.15f*wire_x}
Cw_sd3 sd3 vss {0.15f*wire_x}
Cw_sd4 sd4 vss {0.15f*wire_x}
Cw_sd5 sd5 vss {0.15f*wire_x}
Cw_qu0 qu0 vss {0.15f*wire_x}
Cw_qu1 qu1 vss {0.15f*wire_x}
Cw_qu2 qu2 vss {0.15f*wire_x}
Cw_qu3 qu3 vss {0.15f*wire_x}
Cw_qu4 qu4 vss {0.15f*wire_x}
Cw_qu5 qu5 vss {0.15f*wire_x}
Cw_qd0 qd0 vss {0.15f*wire_x}
Cw_qd1 qd1 vss {0.15f*wire_x}
Cw_qd2 qd2 vss {0.15f*wire_x}
Cw_qd3 qd3 vss {0.15f*wire_x}
Cw_qd4 qd4 vss {0.15f*wire_x}
Cw_qd5 qd5 vss {0.15f*wire_x}
.ends codereg

* codereg_latch: static latch, transparent while g = 1 (gb = !g); q = !d. Transmission gate in, inverter,
* and a clocked-feedback keeper that is off while the gate is open, so a write never fights the keeper.
* Minimum fins throughout: the latch holds a code and switches only on a load.
.subckt codereg_latch d g gb q vdd vss
* input transmission gate, 1 fin each
Nt_n d g x vss nmos_lvt l=20n nfin=1
Nt_p d gb x vdd pmos_lvt l=20n nfin=1
* output inverter, 1 fin: drives the next latch or the bus driver's first inverter (10 fins)
Ni_n q x vss vss nmos_lvt l=20n nfin=1
Ni_p q x vdd vdd pmos_lvt l=20n nfin=1
* clocked-feedback keeper, 1 fin, on while g = 0
Nf_p1 fp q vdd vdd pmos_lvt l=20n nfin=1
Nf_p2 x g fp vdd pmos_lvt l=20n nfin=1
Nf_n2 x gb fn vss nmos_lvt l=20n nfin=1
Nf_n1 fn q vss vss nmos_lvt l=20n nfin=1
* estimated wire load on each local net
Cw_x x vss {0.15f*wire_x}
Cw_fp fp vss {0.15f*wire_x}
Cw_fn fn vss {0.15f*wire_x}
.ends codereg_latch

* codereg_bus: one bit of the code bus, y = a: two inverters, then the bus wire as one pi section (the
* estimate at the head of this file); y is the bus at the pre-drivers. One size for all twelve bits: the
* wire's 150 fF is most of every bit's load (gates 2 to 17 fF).
.subckt codereg_bus a y vdd vss
* first inverter, 4 n / 6 p fins: a fan-out of about 4 into the second; the latch's 1-fin output drives it
Nb1_n z a vss vss nmos_lvt l=20n nfin=4
Nb1_p z a vdd vdd pmos_lvt l=20n nfin=6
* second inverter, 16 n / 24 p fins, into about 170 fF (dc5, tt) behind 250 ohm: 90% at the far end
* 0.25 ns after its input's edge at tt, 0.37 ns at ss_wire2 (this stage and the bus alone, dc5's load);
* 8 n fins took 0.56 ns at tt. PMOS 1.5 times the NMOS: the kit's PMOS is the weaker at ss, and the
* rising and falling settles then match within 10%
Nb2_n n z vss vss nmos_lvt l=20n nfin=16
Nb2_p n z vdd vdd pmos_lvt l=20n nfin=24
* the bus: near half of the long wire, its resistance, far half with the 18 local stubs
Cb_n n vss {75f*cfac}
Rb n y {250*rfac}
Cb_y y vss {75f*cfac+18*0.15f*wire_x}
* estimated wire load on each local net (z; n is the bus's near end, whose stub this is)
Cw_z z vss {0.15f*wire_x}
Cw_n n vss {0.15f*wire_x}
.ends codereg_bus
