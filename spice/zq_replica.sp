* zq_replica: level above: the ZQ loops' replica legs and their gate buffers.
*   PD replica on the ZQ pad: one drv_leg, pull-down on the PD code, pull-up off; RZQ (240 ohm, off chip)
*   pulls the pad to VDDQ, so the pad sits at VDDQ/2 when the replica is 240 ohm.
*   PU replica over a PD replica at mid: one drv_leg pulls up on the PU code, another pulls down on the
*   same PD code, so mid sits at VDDQ/2 when the pull-up equals the calibrated pull-down.
* The legs are the driver's own drv_leg, one leg of the six, so each replica is 240 ohm at its code, with
* its base segment (gpu6 / gpd6) on throughout. The codes come from the ZQ logic's counters (zq_cnt) as
* VDD-level bits and are held for a whole step (8 to 14 ns); each bit is buffered here by two inverters at VDD
* (hand-written: the kit's cell netlists carry 1e-5 ohm extraction resistors that stall ngspice), so the
* gates see a real driver on the same VDD that bounces under the slice.
* Decks .include spice/zq_replica.sp; drv_leg comes from signoff's netlist.
.subckt zq_replica pdc0 pdc1 pdc2 pdc3 pdc4 pdc5 puc0 puc1 puc2 puc3 puc4 puc5 zq mid vdd vss vddq vssq
* ---- legs ----
* PD replica on the ZQ pad: pull-up gates held off at VSS, base segment on
Xpdz vss vss vss vss vss vss vss gd0 gd1 gd2 gd3 gd4 gd5 vdd zq vddq vssq drv_leg
* PU replica to mid: pull-down gates off, base segment on
Xpum gu0 gu1 gu2 gu3 gu4 gu5 vdd vss vss vss vss vss vss vss mid vddq vssq drv_leg
* PD replica at mid, on the same PD gate lines as the pad's replica
Xpdm vss vss vss vss vss vss vss gd0 gd1 gd2 gd3 gd4 gd5 vdd mid vddq vssq drv_leg
* ---- code buffers: first inverter minimum (1 fin each) on the logic's wire; second inverter 2 fins each,
* which drives its gate line (largest: gd5, two legs' 32 two-fin stacks, about 6 fF) within 0.1 ns ----
Nipd0_n gd0b pdc0 vss vss nmos_lvt l=20n nfin=1
Nipd0_p gd0b pdc0 vdd vdd pmos_lvt l=20n nfin=1
Nbpd0_n gd0 gd0b vss vss nmos_lvt l=20n nfin=2
Nbpd0_p gd0 gd0b vdd vdd pmos_lvt l=20n nfin=2
Nipd1_n gd1b pdc1 vss vss nmos_lvt l=20n nfin=1
Nipd1_p gd1b pdc1 vdd vdd pmos_lvt l=20n nfin=1
Nbpd1_n gd1 gd1b vss vss nmos_lvt l=20n nfin=2
Nbpd1_p gd1 gd1b vdd vdd pmos_lvt l=20n nfin=2
Nipd2_n gd2b pdc2 vss vss nmos_lvt l=20n nfin=1
Nipd2_p gd2b pdc2 vdd vdd pmos_lvt l=20n nfin=1
Nbpd2_n gd2 gd2b vss vss nmos_lvt l=20n nfin=2
Nbpd2_p gd2 gd2b vdd vdd pmos_lvt l=20n nfin=2
Nipd3_n gd3b pdc3 vss vss nmos_lvt l=20n nfin=1
Nipd3_p gd3b pdc3 vdd vdd pmos_lvt l=20n nfin=1
Nbpd3_n gd3 gd3b vss vss nmos_lvt l=20n nfin=2
Nbpd3_p gd3 gd3b vdd vdd pmos_lvt l=20n nfin=2
Nipd4_n gd4b pdc4 vss vss nmos_lvt l=20n nfin=1
Nipd4_p gd4b pdc4 vdd vdd pmos_lvt l=20n nfin=1
Nbpd4_n gd4 gd4b vss vss nmos_lvt l=20n nfin=2
Nbpd4_p gd4 gd4b vdd vdd pmos_lvt l=20n nfin=2
Nipd5_n gd5b pdc5 vss vss nmos_lvt l=20n nfin=1
Nipd5_p gd5b pdc5 vdd vdd pmos_lvt l=20n nfin=1
Nbpd5_n gd5 gd5b vss vss nmos_lvt l=20n nfin=2
Nbpd5_p gd5 gd5b vdd vdd pmos_lvt l=20n nfin=2
Nipu0_n gu0b puc0 vss vss nmos_lvt l=20n nfin=1
Nipu0_p gu0b puc0 vdd vdd pmos_lvt l=20n nfin=1
Nbpu0_n gu0 gu0b vss vss nmos_lvt l=20n nfin=2
Nbpu0_p gu0 gu0b vdd vdd pmos_lvt l=20n nfin=2
Nipu1_n gu1b puc1 vss vss nmos_lvt l=20n nfin=1
Nipu1_p gu1b puc1 vdd vdd pmos_lvt l=20n nfin=1
Nbpu1_n gu1 gu1b vss vss nmos_lvt l=20n nfin=2
Nbpu1_p gu1 gu1b vdd vdd pmos_lvt l=20n nfin=2
Nipu2_n gu2b puc2 vss vss nmos_lvt l=20n nfin=1
Nipu2_p gu2b puc2 vdd vdd pmos_lvt l=20n nfin=1
Nbpu2_n gu2 gu2b vss vss nmos_lvt l=20n nfin=2
Nbpu2_p gu2 gu2b vdd vdd pmos_lvt l=20n nfin=2
Nipu3_n gu3b puc3 vss vss nmos_lvt l=20n nfin=1
Nipu3_p gu3b puc3 vdd vdd pmos_lvt l=20n nfin=1
Nbpu3_n gu3 gu3b vss vss nmos_lvt l=20n nfin=2
Nbpu3_p gu3 gu3b vdd vdd pmos_lvt l=20n nfin=2
Nipu4_n gu4b puc4 vss vss nmos_lvt l=20n nfin=1
Nipu4_p gu4b puc4 vdd vdd pmos_lvt l=20n nfin=1
Nbpu4_n gu4 gu4b vss vss nmos_lvt l=20n nfin=2
Nbpu4_p gu4 gu4b vdd vdd pmos_lvt l=20n nfin=2
Nipu5_n gu5b puc5 vss vss nmos_lvt l=20n nfin=1
Nipu5_p gu5b puc5 vdd vdd pmos_lvt l=20n nfin=1
Nbpu5_n gu5 gu5b vss vss nmos_lvt l=20n nfin=2
Nbpu5_p gu5 gu5b vdd vdd pmos_lvt l=20n nfin=2
* ---- estimated wire load on each local net: gate lines, buffer midpoints, mid ----
Cw_gd0 gd0 vss {0.15f*wire_x}
Cw_gd0b gd0b vss {0.15f*wire_x}
Cw_gd1 gd1 vss {0.15f*wire_x}
Cw_gd1b gd1b vss {0.15f*wire_x}
Cw_gd2 gd2 vss {0.15f*wire_x}
Cw_gd2b gd2b vss {0.15f*wire_x}
Cw_gd3 gd3 vss {0.15f*wire_x}
Cw_gd3b gd3b vss {0.15f*wire_x}
Cw_gd4 gd4 vss {0.15f*wire_x}
Cw_gd4b gd4b vss {0.15f*wire_x}
Cw_gd5 gd5 vss {0.15f*wire_x}
Cw_gd5b gd5b vss {0.15f*wire_x}
Cw_gu0 gu0 vss {0.15f*wire_x}
Cw_gu0b gu0b vss {0.15f*wire_x}
Cw_gu1 gu1 vss {0.15f*wire_x}
Cw_gu1b gu1b vss {0.15f*wire_x}
Cw_gu2 gu2 vss {0.15f*wire_x}
Cw_gu2b gu2b vss {0.15f*wire_x}
Cw_gu3 gu3 vss {0.15f*wire_x}
Cw_gu3b gu3b vss {0.15f*wire_x}
Cw_gu4 gu4 vss {0.15f*wire_x}
Cw_gu4b gu4b vss {0.15f*wire_x}
Cw_gu5 gu5 vss {0.15f*wire_x}
Cw_gu5b gu5b vss {0.15f*wire_x}
Cw_mid mid vssq {0.15f*wire_x}
.ends zq_replica
