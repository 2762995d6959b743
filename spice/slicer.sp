* slicer: PMOS-input StrongARM against vref (VDDQ/4) + NAND SR latch, clocked at 4 GHz.
* Samples on the rising edge of ck: q = 1 when in > vref. q and qb are full swing at VDD and held by the
* latch through the reset half of the cycle, so they stay for one whole ck period.
* The input common mode is about VDDQ/4 = 0.125 V (the read high at the pad is about VDDQ/2 over the
* 40 ohm ODT), far below an NMOS threshold: the pair is PMOS, the regenerative pair above it is PMOS
* and the reset and cross-coupled pull-downs are NMOS (the StrongARM mirrored).
* Phases: ck low -> ckb high: tail off, x y p1 p2 discharged to vss (reset).
*         ck high -> ckb low: tail on, p1 p2 charge through the pair; the side with the lower gate
*         (more current) reaches the NMOS threshold first and the cross-coupled pair regenerates.
*         in < vref -> x high; in > vref -> y high.
.subckt slicer in vref ck q qb vdd vss
* clock inverter: one gate for the delay line to drive; 4+4 fins give a ~10 ps edge into the tail and
* the four resets (about 16 fins of gate)
Nckp ckb ck vdd vdd pmos_lvt l=20n nfin=4
Nckn ckb ck vss vss nmos_lvt l=20n nfin=4
* tail switch: 4x3 fins, about 0.35 mA at tt while both sides charge: enough for a 10 mV decision well
* inside the 125 ps half period at ss_wire2, kept small for the kick onto vref
Ntail tail ckb vdd vdd pmos_lvt l=20n nfin=4 nf=3
* input pair: 4x4 fins each, lvt: at |Vgs| about 0.5 V the pair's gm dominates the first phase;
* the size is a balance of gm (offset, speed) against gate charge kicked onto vref
Nin1 p1 in tail vdd pmos_lvt l=20n nfin=4 nf=4
Nin2 p2 vref tail vdd pmos_lvt l=20n nfin=4 nf=4
* regenerative PMOS pair: 4x2 fins, half the input pair, so p1/p2 carry the input's imbalance into x/y
Nrp1 x y p1 vdd pmos_lvt l=20n nfin=4 nf=2
Nrp2 y x p2 vdd pmos_lvt l=20n nfin=4 nf=2
* regenerative NMOS pair: 3 fins x 2, the latch's pull-down; equal to the reset devices' strength
Nrn1 x y vss vss nmos_lvt l=20n nfin=3 nf=2
Nrn2 y x vss vss nmos_lvt l=20n nfin=3 nf=2
* reset: x, y to vss in 30 ps at ss (2 fins each); p1, p2 to vss (2 fins each) so no charge from
* the last decision is left in the pair's drains (memory)
Nrx x ckb vss vss nmos_lvt l=20n nfin=2
Nry y ckb vss vss nmos_lvt l=20n nfin=2
Nrq1 p1 ckb vss vss nmos_lvt l=20n nfin=2
Nrq2 p2 ckb vss vss nmos_lvt l=20n nfin=2
* inverters x -> xb, y -> yb: rest high, one falls per decision; 2+2 fins load x and y equally
Nxbp xb x vdd vdd pmos_lvt l=20n nfin=2
Nxbn xb x vss vss nmos_lvt l=20n nfin=2
Nybp yb y vdd vdd pmos_lvt l=20n nfin=2
Nybn yb y vss vss nmos_lvt l=20n nfin=2
* NAND SR latch: q = nand(yb, qb), qb = nand(xb, q). A falling yb sets q through one 3-fin PMOS;
* the stacked NMOS are 4 fins to match that pull-up in the stack
Nq1p q yb vdd vdd pmos_lvt l=20n nfin=3
Nq2p q qb vdd vdd pmos_lvt l=20n nfin=3
Nq1n q yb nq vss nmos_lvt l=20n nfin=4
Nq2n nq qb vss vss nmos_lvt l=20n nfin=4
Nb1p qb xb vdd vdd pmos_lvt l=20n nfin=3
Nb2p qb q vdd vdd pmos_lvt l=20n nfin=3
Nb1n qb xb nqb vss nmos_lvt l=20n nfin=4
Nb2n nqb q vss vss nmos_lvt l=20n nfin=4
* estimated wire load on each net of the block
Cw_in in vss {0.15f*wire_x}
Cw_vref vref vss {0.15f*wire_x}
Cw_ck ck vss {0.15f*wire_x}
Cw_ckb ckb vss {0.15f*wire_x}
Cw_tail tail vss {0.15f*wire_x}
Cw_p1 p1 vss {0.15f*wire_x}
Cw_p2 p2 vss {0.15f*wire_x}
Cw_x x vss {0.15f*wire_x}
Cw_y y vss {0.15f*wire_x}
Cw_xb xb vss {0.15f*wire_x}
Cw_yb yb vss {0.15f*wire_x}
Cw_nq nq vss {0.15f*wire_x}
Cw_nqb nqb vss {0.15f*wire_x}
Cw_q q vss {0.15f*wire_x}
Cw_qb qb vss {0.15f*wire_x}
.ends slicer
