* predrv: pre-driver of the 40 ohm driver: staged code registers, code gating, and gate drive to VDD for
* the six legs in parallel (each output drives the same gate line of all six legs).
*
* Code registers (DR-9). Per bit, a staging latch and an active latch, both static (clocked feedback):
*   staging latch transparent while  gs = ld & !ck      (captures pu/pd while ld is high and ck low)
*   active latch transparent while   ga = ck & en_l     (copies the staging latch while ck is high)
*   en_l = ld & !oe & !odt, latched while ck is low (a clock-gate latch), so ga cannot glitch.
* Together they are a master-slave register that loads on one rising edge of ck, and only when ld was
* high with oe and odt low at that edge; the staging latches are shut while ck is high, so all twelve
* bits change together. While ld is low no clock reaches the latches.
* The logic keeps oe and odt low for the ck cycle that follows a load (the new code settles ~50 ps
* after the edge).
*
* Code gating and gate drive (from VDD):
*   gpu_k = in & oe & pc_k  (gpu6 = in & oe)      gpd_k = ((!in & oe) | odt) & dc_k  (gpd6 = (!in & oe) | odt)
* odt = 1 with oe = 1 would turn both sides on; the logic never asserts both.
* in is buffered once (xb), then split into true (int, an inverter) and complement (inb, a transmission
* gate of the same delay), both driven by xb. From there the PU and PD chains are the same gates in the
* same order (OAI21, NAND2, inverter), so a PU turn-on (in rising) and a PD turn-on (in falling) pass
* through the same kinds of edge.
* Duty cycle: the NMOS pull-up is a source follower and rises more slowly into the pad than the pull-down
* falls, which alone leaves the pad's high time 4 to 8 ps short at 8 Gb/s (40 ohm to VSSQ, 200 fF). The xb
* inverter is skewed (6 n fins to 3 p fins) so that the gates answer a rising in earlier than a falling
* one, by about 5 ps at tt; the pad's duty-cycle error is then within 1 ps at every corner
* (tb/blocks/predrv.sp: predrv_dcd_ps at the pad, predrv_gate_skew_ps at the gates).
* Gate load per line, six legs: 0.036 fF per PU fin and 0.044 fF per PD fin (charge from 0 to VDD with
* the pad at VDDQ/2, tt), plus 6 x 0.15 fF x wire_x of wire (0.9 fF, 1.8 fF at ss_wire2).
* The final inverters are super-low-Vt, sized for 20-80% edges within 20 ps at ss_wire2 (VDD 0.665 V,
* 110 C, doubled wire); everything else is low-Vt. The PD chain carries about twice the PU chain's load
* and is sized about twice as wide.
* mult (default 1): this many pre-drivers in parallel; every device and capacitor carries m={mult}.
.subckt predrv in oe odt ld ck pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 vdd vss mult=1

* ---- control: inverted enables and register clocks ----
* oe, odt, ld, ck inverters: each drives a few gates (1 fin)
Noeb_n oeb oe vss vss nmos_lvt l=20n nfin=1 m={mult}
Noeb_p oeb oe vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nodtb_n odtb odt vss vss nmos_lvt l=20n nfin=1 m={mult}
Nodtb_p odtb odt vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nldb_n ldb ld vss vss nmos_lvt l=20n nfin=1 m={mult}
Nldb_p ldb ld vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nckb_n ckb ck vss vss nmos_lvt l=20n nfin=1 m={mult}
Nckb_p ckb ck vdd vdd pmos_lvt l=20n nfin=1 m={mult}
* en = NOR3(ldb, oe, odt) = ld & !oe & !odt: static-path gate, minimum size
Nen_n1 en ldb vss vss nmos_lvt l=20n nfin=1 m={mult}
Nen_n2 en oe vss vss nmos_lvt l=20n nfin=1 m={mult}
Nen_n3 en odt vss vss nmos_lvt l=20n nfin=1 m={mult}
Nen_p1 enp1 ldb vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nen_p2 enp2 oe enp1 vdd pmos_lvt l=20n nfin=1 m={mult}
Nen_p3 en odt enp2 vdd pmos_lvt l=20n nfin=1 m={mult}
* en latch, transparent while ck is low: transmission gate and clocked-feedback keeper, minimum size
Nel_tn en ckb enx vss nmos_lvt l=20n nfin=1 m={mult}
Nel_tp en ck enx vdd pmos_lvt l=20n nfin=1 m={mult}
Nel_in enlb enx vss vss nmos_lvt l=20n nfin=1 m={mult}
Nel_ip enlb enx vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nel_fp1 elfp enlb vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nel_fp2 enx ckb elfp vdd pmos_lvt l=20n nfin=1 m={mult}
Nel_fn2 enx ck elfn vss nmos_lvt l=20n nfin=1 m={mult}
Nel_fn1 elfn enlb vss vss nmos_lvt l=20n nfin=1 m={mult}
* ga = NOR2(ckb, enlb) = ck & en_l, and gab: each drives 24 fins of the 12 active latches' clocks: 2 n, 3 p fins
Nga_n1 ga ckb vss vss nmos_lvt l=20n nfin=2 m={mult}
Nga_n2 ga enlb vss vss nmos_lvt l=20n nfin=2 m={mult}
Nga_p1 gap enlb vdd vdd pmos_lvt l=20n nfin=3 m={mult}
Nga_p2 ga ckb gap vdd pmos_lvt l=20n nfin=3 m={mult}
Ngab_n gab ga vss vss nmos_lvt l=20n nfin=2 m={mult}
Ngab_p gab ga vdd vdd pmos_lvt l=20n nfin=2 m={mult}
* gs = NOR2(ck, ldb) = ld & !ck, and gsb: each drives 24 fins of the 12 staging latches' clocks, sized as ga
Ngs_n1 gs ck vss vss nmos_lvt l=20n nfin=2 m={mult}
Ngs_n2 gs ldb vss vss nmos_lvt l=20n nfin=2 m={mult}
Ngs_p1 gsp ldb vdd vdd pmos_lvt l=20n nfin=3 m={mult}
Ngs_p2 gs ck gsp vdd pmos_lvt l=20n nfin=3 m={mult}
Ngsb_n gsb gs vss vss nmos_lvt l=20n nfin=2 m={mult}
Ngsb_p gsb gs vdd vdd pmos_lvt l=20n nfin=2 m={mult}

* ---- code registers: staging latch (s) then active latch (a), per bit ----
* each latch: transmission gate, inverter, clocked-feedback keeper; minimum size (they switch only on a load)
Xsu0 pu0 gs gsb su0 vdd vss predrv_latch mult={mult}
Xsu1 pu1 gs gsb su1 vdd vss predrv_latch mult={mult}
Xsu2 pu2 gs gsb su2 vdd vss predrv_latch mult={mult}
Xsu3 pu3 gs gsb su3 vdd vss predrv_latch mult={mult}
Xsu4 pu4 gs gsb su4 vdd vss predrv_latch mult={mult}
Xsu5 pu5 gs gsb su5 vdd vss predrv_latch mult={mult}
Xsd0 pd0 gs gsb sd0 vdd vss predrv_latch mult={mult}
Xsd1 pd1 gs gsb sd1 vdd vss predrv_latch mult={mult}
Xsd2 pd2 gs gsb sd2 vdd vss predrv_latch mult={mult}
Xsd3 pd3 gs gsb sd3 vdd vss predrv_latch mult={mult}
Xsd4 pd4 gs gsb sd4 vdd vss predrv_latch mult={mult}
Xsd5 pd5 gs gsb sd5 vdd vss predrv_latch mult={mult}
* staging outputs are inverted (su_k = !pu_k); the active latch inverts back: pc_k, dc_k are the codes
Xau0 su0 ga gab pc0 vdd vss predrv_latch mult={mult}
Xau1 su1 ga gab pc1 vdd vss predrv_latch mult={mult}
Xau2 su2 ga gab pc2 vdd vss predrv_latch mult={mult}
Xau3 su3 ga gab pc3 vdd vss predrv_latch mult={mult}
Xau4 su4 ga gab pc4 vdd vss predrv_latch mult={mult}
Xau5 su5 ga gab pc5 vdd vss predrv_latch mult={mult}
Xad0 sd0 ga gab dc0 vdd vss predrv_latch mult={mult}
Xad1 sd1 ga gab dc1 vdd vss predrv_latch mult={mult}
Xad2 sd2 ga gab dc2 vdd vss predrv_latch mult={mult}
Xad3 sd3 ga gab dc3 vdd vss predrv_latch mult={mult}
Xad4 sd4 ga gab dc4 vdd vss predrv_latch mult={mult}
Xad5 sd5 ga gab dc5 vdd vss predrv_latch mult={mult}

* ---- data split: xb = !in; int = !xb (inverter); inb = xb through an always-on transmission gate.
* Both branches hang on the same inverter, so their match does not depend on what drives in.
* xb: drives the int inverter (6 fins) and, through the gate, the PU OAI21 (10 fins); 6 n to 3 p fins:
* the skew that pre-compensates the pull-up's slower pad edge (see the head of this file)
Nxb_n xb in vss vss nmos_lvt l=20n nfin=6 m={mult}
Nxb_p xb in vdd vdd pmos_lvt l=20n nfin=3 m={mult}
* int: drives the PD chain's OAI21 (6 + 10 fins): 3 fins each
Nint_n int xb vss vss nmos_lvt l=20n nfin=3 m={mult}
Nint_p int xb vdd vdd pmos_lvt l=20n nfin=3 m={mult}
* inb: drives the PU chain's OAI21 (4 + 6 fins), about half the load of int: 2 fin gate
Ninb_n xb vdd inb vss nmos_lvt l=20n nfin=2 m={mult}
Ninb_p xb vss inb vdd pmos_lvt l=20n nfin=2 m={mult}

* ---- PU enable: pu_on = OAI21(inb, oeb, 1) = in & oe; same gate as the PD side, B input tied on ----
* drives the PU chain's 7 NAND2 inputs (32 fins): n 4 fins, p 6 fins (two in series; the data device at the
* output, the static one at the rail)
Npo_na pu_on inb pon vss nmos_lvt l=20n nfin=4 m={mult}
Npo_no pu_on oeb pon vss nmos_lvt l=20n nfin=4 m={mult}
Npo_nb pon vdd vss vss nmos_lvt l=20n nfin=4 m={mult}
Npo_po pop oeb vdd vdd pmos_lvt l=20n nfin=6 m={mult}
Npo_pa pu_on inb pop vdd pmos_lvt l=20n nfin=6 m={mult}
Npo_pb pu_on vdd vdd vdd pmos_lvt l=20n nfin=6 m={mult}
* ---- PD enable: pd_on = OAI21(int, oeb, odtb) = (!in & oe) | odt ----
* drives the PD chain's 7 NAND2 inputs (50 fins): n 6 fins, p 10 fins
Npd_na pd_on int pdn vss nmos_lvt l=20n nfin=6 m={mult}
Npd_no pd_on oeb pdn vss nmos_lvt l=20n nfin=6 m={mult}
Npd_nb pdn odtb vss vss nmos_lvt l=20n nfin=6 m={mult}
Npd_po pdp oeb vdd vdd pmos_lvt l=20n nfin=10 m={mult}
Npd_pa pd_on int pdp vdd pmos_lvt l=20n nfin=10 m={mult}
Npd_pb pd_on odtb vdd vdd pmos_lvt l=20n nfin=10 m={mult}

* ---- PU gate drive: NAND2(pu_on, pc_k), then an inverter sized for the line's load ----
* inverter about 2 fins per fF at ss_wire2 load, 4 fins at least (wire dominates the small lines);
* NAND2 about a quarter of its inverter, 1 fin at least
* gpu0: 6 fins of gate, 1.1 fF (2.0 fF at ss_wire2)
Xu0 pu_on pc0 gpu0 vdd vss predrv_out nn=1 np=1 wn=4 wp=4 mult={mult}
* gpu1: 12 fins, 1.3 fF (2.2)
Xu1 pu_on pc1 gpu1 vdd vss predrv_out nn=1 np=1 wn=4 wp=4 mult={mult}
* gpu2: 24 fins, 1.8 fF (2.7)
Xu2 pu_on pc2 gpu2 vdd vss predrv_out nn=1 np=1 wn=5 wp=5 mult={mult}
* gpu3: 48 fins, 2.6 fF (3.5)
Xu3 pu_on pc3 gpu3 vdd vss predrv_out nn=2 np=2 wn=6 wp=6 mult={mult}
* gpu4: 96 fins, 4.4 fF (5.3)
Xu4 pu_on pc4 gpu4 vdd vss predrv_out nn=3 np=3 wn=10 wp=10 mult={mult}
* gpu5: 192 fins, 7.8 fF (8.7)
Xu5 pu_on pc5 gpu5 vdd vss predrv_out nn=4 np=4 wn=16 wp=16 mult={mult}
* gpu6 (base): 168 fins, 7.0 fF (7.9); the NAND2's code input tied on keeps its delay equal to the others
Xu6 pu_on vdd gpu6 vdd vss predrv_out nn=4 np=4 wn=15 wp=15 mult={mult}

* ---- PD gate drive: NAND2(pd_on, dc_k), then an inverter sized for the line's load ----
* inverter p fins about 1.5 times n fins: the PD lines' rising edge (PD turn-on) was the slowest
* gpd0: 12 fins of gate, 1.4 fF (2.3 fF at ss_wire2)
Xd0 pd_on dc0 gpd0 vdd vss predrv_out nn=1 np=1 wn=3 wp=5 mult={mult}
* gpd1: 24 fins, 2.0 fF (2.9)
Xd1 pd_on dc1 gpd1 vdd vss predrv_out nn=1 np=1 wn=4 wp=6 mult={mult}
* gpd2: 48 fins, 3.0 fF (3.9)
Xd2 pd_on dc2 gpd2 vdd vss predrv_out nn=2 np=2 wn=5 wp=8 mult={mult}
* gpd3: 96 fins, 5.1 fF (6.0)
Xd3 pd_on dc3 gpd3 vdd vss predrv_out nn=2 np=2 wn=8 wp=12 mult={mult}
* gpd4: 192 fins, 9.3 fF (10.2)
Xd4 pd_on dc4 gpd4 vdd vss predrv_out nn=4 np=4 wn=14 wp=20 mult={mult}
* gpd5: 384 fins, 17.8 fF (18.7)
Xd5 pd_on dc5 gpd5 vdd vss predrv_out nn=8 np=8 wn=26 wp=38 mult={mult}
* gpd6 (base): 336 fins, 15.7 fF (16.6); code input tied on
Xd6 pd_on vdd gpd6 vdd vss predrv_out nn=7 np=7 wn=23 wp=33 mult={mult}

* ---- estimated wire load on each local net ----
Cw_oeb oeb vss {0.15f*wire_x} m={mult}
Cw_odtb odtb vss {0.15f*wire_x} m={mult}
Cw_ldb ldb vss {0.15f*wire_x} m={mult}
Cw_ckb ckb vss {0.15f*wire_x} m={mult}
Cw_en en vss {0.15f*wire_x} m={mult}
Cw_enp1 enp1 vss {0.15f*wire_x} m={mult}
Cw_enp2 enp2 vss {0.15f*wire_x} m={mult}
Cw_enx enx vss {0.15f*wire_x} m={mult}
Cw_enlb enlb vss {0.15f*wire_x} m={mult}
Cw_elfp elfp vss {0.15f*wire_x} m={mult}
Cw_elfn elfn vss {0.15f*wire_x} m={mult}
Cw_ga ga vss {0.15f*wire_x} m={mult}
Cw_gap gap vss {0.15f*wire_x} m={mult}
Cw_gab gab vss {0.15f*wire_x} m={mult}
Cw_gs gs vss {0.15f*wire_x} m={mult}
Cw_gsp gsp vss {0.15f*wire_x} m={mult}
Cw_gsb gsb vss {0.15f*wire_x} m={mult}
Cw_su0 su0 vss {0.15f*wire_x} m={mult}
Cw_su1 su1 vss {0.15f*wire_x} m={mult}
Cw_su2 su2 vss {0.15f*wire_x} m={mult}
Cw_su3 su3 vss {0.15f*wire_x} m={mult}
Cw_su4 su4 vss {0.15f*wire_x} m={mult}
Cw_su5 su5 vss {0.15f*wire_x} m={mult}
Cw_sd0 sd0 vss {0.15f*wire_x} m={mult}
Cw_sd1 sd1 vss {0.15f*wire_x} m={mult}
Cw_sd2 sd2 vss {0.15f*wire_x} m={mult}
Cw_sd3 sd3 vss {0.15f*wire_x} m={mult}
Cw_sd4 sd4 vss {0.15f*wire_x} m={mult}
Cw_sd5 sd5 vss {0.15f*wire_x} m={mult}
Cw_pc0 pc0 vss {0.15f*wire_x} m={mult}
Cw_pc1 pc1 vss {0.15f*wire_x} m={mult}
Cw_pc2 pc2 vss {0.15f*wire_x} m={mult}
Cw_pc3 pc3 vss {0.15f*wire_x} m={mult}
Cw_pc4 pc4 vss {0.15f*wire_x} m={mult}
Cw_pc5 pc5 vss {0.15f*wire_x} m={mult}
Cw_dc0 dc0 vss {0.15f*wire_x} m={mult}
Cw_dc1 dc1 vss {0.15f*wire_x} m={mult}
Cw_dc2 dc2 vss {0.15f*wire_x} m={mult}
Cw_dc3 dc3 vss {0.15f*wire_x} m={mult}
Cw_dc4 dc4 vss {0.15f*wire_x} m={mult}
Cw_dc5 dc5 vss {0.15f*wire_x} m={mult}
Cw_xb xb vss {0.15f*wire_x} m={mult}
Cw_inb inb vss {0.15f*wire_x} m={mult}
Cw_int int vss {0.15f*wire_x} m={mult}
Cw_pu_on pu_on vss {0.15f*wire_x} m={mult}
Cw_pon pon vss {0.15f*wire_x} m={mult}
Cw_pop pop vss {0.15f*wire_x} m={mult}
Cw_pd_on pd_on vss {0.15f*wire_x} m={mult}
Cw_pdn pdn vss {0.15f*wire_x} m={mult}
Cw_pdp pdp vss {0.15f*wire_x} m={mult}
.ends predrv

* predrv_latch: static latch, transparent while g = 1 (gb = !g); q = !d. Transmission gate in, inverter,
* and a clocked-feedback keeper that is off while the gate is open, so a write never fights the keeper.
* Minimum fins throughout: the latch holds a code and switches only on a load.
.subckt predrv_latch d g gb q vdd vss mult=1
* input transmission gate, 1 fin each
Nt_n d g x vss nmos_lvt l=20n nfin=1 m={mult}
Nt_p d gb x vdd pmos_lvt l=20n nfin=1 m={mult}
* output inverter, 1 fin: drives the next latch or one NAND2 input
Ni_n q x vss vss nmos_lvt l=20n nfin=1 m={mult}
Ni_p q x vdd vdd pmos_lvt l=20n nfin=1 m={mult}
* clocked-feedback keeper, 1 fin, on while g = 0
Nf_p1 fp q vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nf_p2 x g fp vdd pmos_lvt l=20n nfin=1 m={mult}
Nf_n2 x gb fn vss nmos_lvt l=20n nfin=1 m={mult}
Nf_n1 fn q vss vss nmos_lvt l=20n nfin=1 m={mult}
* estimated wire load on each local net
Cw_x x vss {0.15f*wire_x} m={mult}
Cw_fp fp vss {0.15f*wire_x} m={mult}
Cw_fn fn vss {0.15f*wire_x} m={mult}
.ends predrv_latch

* predrv_out: one gate driver, y = a & b: NAND2 (nn, np fins) then an inverter (wn, wp fins), sized per
* line on the instance (the reasons stand beside each instance in predrv). a is the data enable (pu_on or
* pd_on), on the NMOS next to the output; b is the static code bit.
.subckt predrv_out a b y vdd vss mult=1 nn=1 np=1 wn=1 wp=1
* NAND2, low-Vt, nn / np fins from the instance
Nn_a z a nz vss nmos_lvt l=20n nfin={nn} m={mult}
Nn_b nz b vss vss nmos_lvt l=20n nfin={nn} m={mult}
Np_a z a vdd vdd pmos_lvt l=20n nfin={np} m={mult}
Np_b z b vdd vdd pmos_lvt l=20n nfin={np} m={mult}
* output inverter, super-low-Vt, wn / wp fins from the instance: the edge into the legs' gates
No_n y z vss vss nmos_slvt l=20n nfin={wn} m={mult}
No_p y z vdd vdd pmos_slvt l=20n nfin={wp} m={mult}
* estimated wire load on each local net
Cw_z z vss {0.15f*wire_x} m={mult}
Cw_nz nz vss {0.15f*wire_x} m={mult}
.ends predrv_out
