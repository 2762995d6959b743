* predrv: pre-driver of the 40 ohm driver: code gating and gate drive to VDD for the six legs in parallel
* (each output drives the same gate line of all six legs).
*
* Codes: pc0..pc5 (pull-up) and dc0..dc5 (pull-down) are static inputs, the byte's code bus from its one
* code register (spice/codereg.sp, which loads them under DR-9 while every driver of the byte is idle).
* Each code input is one NAND2 input of its line's gate driver (1 to 8 fins each side); the bus's wire,
* the local stubs to these inputs included, is estimated in codereg.sp.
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
.subckt predrv in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 vdd vss mult=1

* ---- control: inverted enables ----
* oe, odt inverters, 1 fin: oeb drives 26 fins of the two enables' OAI21 gates, odtb 16; they switch with
* oe and odt, never with the data, so a slow edge here costs no data timing
Noeb_n oeb oe vss vss nmos_lvt l=20n nfin=1 m={mult}
Noeb_p oeb oe vdd vdd pmos_lvt l=20n nfin=1 m={mult}
Nodtb_n odtb odt vss vss nmos_lvt l=20n nfin=1 m={mult}
Nodtb_p odtb odt vdd vdd pmos_lvt l=20n nfin=1 m={mult}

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
