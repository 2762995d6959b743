* demux: 1:4 of one slicer's output in the DQS domain: static transmission-gate flops in transistors.
* ck is the clock of the slicer that drives q (the slicer samples on ck rising and holds q one period).
*   shift:  four falling-edge flops shift q in half a period after the slicer's sampling edge, once q
*           has resolved (the slicer resolves within the half period).
*   divide: a 2-bit Johnson counter (u, v), an arming flop and a load flop z, on ck rising. rst (high
*           while the DQS gate is closed) holds them at u v = 0 1, armed = 0, z = 0, so whatever the last
*           burst left, the rising edges after rst falls count 1, 2, 3, 4 and z rises on the 5th, 9th, ...
*           (z <- not u and v and armed; armed is 0 only at the 1st): the bit sampled on the first rising
*           edge of ck after rst falls always lands in d0 (DR-8). A clock that rests high (the slicer on
*           the DQS falling edges) gives one falling edge before its first rising one: it shifts a stale
*           bit that has left the register before the first load.
*   load:   ckd = z buffered (high one ck period in four, 1 GHz) rises on rising edges 5, 9, ...; four
*           flops load d0..d3 (arrival order) on it. They change within a flop delay of ckd rising and
*           hold until the next load: four ck periods in a burst, and after a burst's last word until the
*           next burst's first word. rst takes ckd low (never high), so it neither clocks nor clears d.
* Edges after the last bit: the word holding the last bit is on d0..d3 after TWO edges of ck that follow
* the rising edge that samples it: the falling edge that shifts it in and the next rising edge (load).
* On a read DQS the pair of slicers (one on each DQS phase) thus needs one full postamble cycle, a rising
* and a falling edge, after the DQS edge that carries the last bit.
* rst must fall ahead of the first rising edge of ck by its two inverters, a NAND/NOR and a flop's
* setup; the bench gives 200 ps, and the recovery margin has not been scanned.

* static positive-edge flop on c (cb its complement): master transparent while c is low, slave while c is
* high; q = d, qn = not d. 2-fin forward devices, 1-fin keepers.
.subckt demux_dff d q qn c cb vdd vss
* master: 2-fin transmission gate into a 2-fin inverter; 1-fin clocked keeper (on while c is high)
Nmtn d cb m vss nmos_lvt l=20n nfin=2
Nmtp d c m vdd pmos_lvt l=20n nfin=2
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2
Nmin mb m vss vss nmos_lvt l=20n nfin=2
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1
Nmkp2 m cb mk1 vdd pmos_lvt l=20n nfin=1
Nmkn2 m c mk2 vss nmos_lvt l=20n nfin=1
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1
* slave: the same, transparent while c is high; qn is the slave's storage node, q its 2-fin inverter
Nstn mb c qn vss nmos_lvt l=20n nfin=2
Nstp mb cb qn vdd pmos_lvt l=20n nfin=2
Nsip q qn vdd vdd pmos_lvt l=20n nfin=2
Nsin q qn vss vss nmos_lvt l=20n nfin=2
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1
Nskp2 qn c sk1 vdd pmos_lvt l=20n nfin=1
Nskn2 qn cb sk2 vss nmos_lvt l=20n nfin=1
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1
Cw_m m vss {0.15f*wire_x}
Cw_mb mb vss {0.15f*wire_x}
Cw_mk1 mk1 vss {0.15f*wire_x}
Cw_mk2 mk2 vss {0.15f*wire_x}
Cw_sk1 sk1 vss {0.15f*wire_x}
Cw_sk2 sk2 vss {0.15f*wire_x}
Cw_q q vss {0.15f*wire_x}
Cw_qn qn vss {0.15f*wire_x}
.ends demux_dff

* the same flop with an asynchronous reset to q = 0 while r is high (rn its complement): the master's
* inverter becomes nand(m, rn) (mb = 1, so the slave takes q = 0 when it opens) and the slave's becomes
* nor(qn, r) (q = 0 at once); the keepers then hold that state after r falls.
.subckt demux_dffr d q qn c cb r rn vdd vss
Nmtn d cb m vss nmos_lvt l=20n nfin=2
Nmtp d c m vdd pmos_lvt l=20n nfin=2
* nand(m, rn): 2-fin pull-ups, 2-fin stacked pull-downs (one per input)
Nmip1 mb m vdd vdd pmos_lvt l=20n nfin=2
Nmip2 mb rn vdd vdd pmos_lvt l=20n nfin=2
Nmin1 mb m mx vss nmos_lvt l=20n nfin=2
Nmin2 mx rn vss vss nmos_lvt l=20n nfin=2
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1
Nmkp2 m cb mk1 vdd pmos_lvt l=20n nfin=1
Nmkn2 m c mk2 vss nmos_lvt l=20n nfin=1
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1
Nstn mb c qn vss nmos_lvt l=20n nfin=2
Nstp mb cb qn vdd pmos_lvt l=20n nfin=2
* nor(qn, r): 3-fin stacked pull-ups against 2-fin pull-downs
Nsip1 sx qn vdd vdd pmos_lvt l=20n nfin=3
Nsip2 q r sx vdd pmos_lvt l=20n nfin=3
Nsin1 q qn vss vss nmos_lvt l=20n nfin=2
Nsin2 q r vss vss nmos_lvt l=20n nfin=2
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1
Nskp2 qn c sk1 vdd pmos_lvt l=20n nfin=1
Nskn2 qn cb sk2 vss nmos_lvt l=20n nfin=1
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1
Cw_m m vss {0.15f*wire_x}
Cw_mb mb vss {0.15f*wire_x}
Cw_mx mx vss {0.15f*wire_x}
Cw_sx sx vss {0.15f*wire_x}
Cw_mk1 mk1 vss {0.15f*wire_x}
Cw_mk2 mk2 vss {0.15f*wire_x}
Cw_sk1 sk1 vss {0.15f*wire_x}
Cw_sk2 sk2 vss {0.15f*wire_x}
Cw_q q vss {0.15f*wire_x}
Cw_qn qn vss {0.15f*wire_x}
.ends demux_dffr

* the same flop with an asynchronous set to q = 1 while r is high: master nor(m, r) (mb = 0),
* slave nand(qn, rn) (q = 1 at once).
.subckt demux_dffs d q qn c cb r rn vdd vss
Nmtn d cb m vss nmos_lvt l=20n nfin=2
Nmtp d c m vdd pmos_lvt l=20n nfin=2
* nor(m, r): 3-fin stacked pull-ups against 2-fin pull-downs
Nmip1 mx m vdd vdd pmos_lvt l=20n nfin=3
Nmip2 mb r mx vdd pmos_lvt l=20n nfin=3
Nmin1 mb m vss vss nmos_lvt l=20n nfin=2
Nmin2 mb r vss vss nmos_lvt l=20n nfin=2
Nmkp1 mk1 mb vdd vdd pmos_lvt l=20n nfin=1
Nmkp2 m cb mk1 vdd pmos_lvt l=20n nfin=1
Nmkn2 m c mk2 vss nmos_lvt l=20n nfin=1
Nmkn1 mk2 mb vss vss nmos_lvt l=20n nfin=1
Nstn mb c qn vss nmos_lvt l=20n nfin=2
Nstp mb cb qn vdd pmos_lvt l=20n nfin=2
* nand(qn, rn): 2-fin pull-ups, 2-fin stacked pull-downs
Nsip1 q qn vdd vdd pmos_lvt l=20n nfin=2
Nsip2 q rn vdd vdd pmos_lvt l=20n nfin=2
Nsin1 q qn sx vss nmos_lvt l=20n nfin=2
Nsin2 sx rn vss vss nmos_lvt l=20n nfin=2
Nskp1 sk1 q vdd vdd pmos_lvt l=20n nfin=1
Nskp2 qn c sk1 vdd pmos_lvt l=20n nfin=1
Nskn2 qn cb sk2 vss nmos_lvt l=20n nfin=1
Nskn1 sk2 q vss vss nmos_lvt l=20n nfin=1
Cw_m m vss {0.15f*wire_x}
Cw_mb mb vss {0.15f*wire_x}
Cw_mx mx vss {0.15f*wire_x}
Cw_sx sx vss {0.15f*wire_x}
Cw_mk1 mk1 vss {0.15f*wire_x}
Cw_mk2 mk2 vss {0.15f*wire_x}
Cw_sk1 sk1 vss {0.15f*wire_x}
Cw_sk2 sk2 vss {0.15f*wire_x}
Cw_q q vss {0.15f*wire_x}
Cw_qn qn vss {0.15f*wire_x}
.ends demux_dffs

.subckt demux q ck rst d0 d1 d2 d3 ckd vdd vss
* clock: two 4-fin inverters: the delay line sees one small gate; c1/c1b drive 8 flops (32 gate fins
* in all, about 10 ps edges at ss); their 15-20 ps also add to the shift flops' setup after the slicer
Nc1p ckb1 ck vdd vdd pmos_lvt l=20n nfin=2
Nc1n ckb1 ck vss vss nmos_lvt l=20n nfin=2
Nc2p ck1 ckb1 vdd vdd pmos_lvt l=20n nfin=4
Nc2n ck1 ckb1 vss vss nmos_lvt l=20n nfin=4
Nc3p ckb2 ck1 vdd vdd pmos_lvt l=20n nfin=4
Nc3n ckb2 ck1 vss vss nmos_lvt l=20n nfin=4
* rst buffer: 2-fin inverters give rn and a re-driven r for the four counter flops
Nr1p rn rst vdd vdd pmos_lvt l=20n nfin=2
Nr1n rn rst vss vss nmos_lvt l=20n nfin=2
Nr2p r1 rn vdd vdd pmos_lvt l=20n nfin=2
Nr2n r1 rn vss vss nmos_lvt l=20n nfin=2
* shift register on the falling edge of ck (clock pins swapped): a0 = q(n) ... a3 = q(n-3)
Xs0 q a0 a0n ckb2 ck1 vdd vss demux_dff
Xs1 a0 a1 a1n ckb2 ck1 vdd vss demux_dff
Xs2 a1 a2 a2n ckb2 ck1 vdd vss demux_dff
Xs3 a2 a3 a3n ckb2 ck1 vdd vss demux_dff
* counter on the rising edge: Johnson u <- not v, v <- u; rst state u v = 0 1 (the state before a load)
Xu vn u un ck1 ckb2 r1 rn vdd vss demux_dffr
Xv u v vn ck1 ckb2 r1 rn vdd vss demux_dffs
Xarm vdd arm armn ck1 ckb2 r1 rn vdd vss demux_dffr
* z <- nor(u, not v, not armed): 3-fin stacked pull-ups (it has a whole period to settle), 1-fin pull-downs
Nzp1 zx1 u vdd vdd pmos_lvt l=20n nfin=3
Nzp2 zx2 vn zx1 vdd pmos_lvt l=20n nfin=3
Nzp3 zd armn zx2 vdd pmos_lvt l=20n nfin=3
Nzn1 zd u vss vss nmos_lvt l=20n nfin=1
Nzn2 zd vn vss vss nmos_lvt l=20n nfin=1
Nzn3 zd armn vss vss nmos_lvt l=20n nfin=1
Xz zd z zn ck1 ckb2 r1 rn vdd vss demux_dffr
* load clock: z through a 2-fin then a 4-fin inverter to four flops' clocks and the ckd output;
* ldb is the flops' complementary clock
Nl1p ldb z vdd vdd pmos_lvt l=20n nfin=2
Nl1n ldb z vss vss nmos_lvt l=20n nfin=2
Nl2p ckd ldb vdd vdd pmos_lvt l=20n nfin=4
Nl2n ckd ldb vss vss nmos_lvt l=20n nfin=4
* output register: d0 takes the oldest bit
Xd0 a3 d0 d0n ckd ldb vdd vss demux_dff
Xd1 a2 d1 d1n ckd ldb vdd vss demux_dff
Xd2 a1 d2 d2n ckd ldb vdd vss demux_dff
Xd3 a0 d3 d3n ckd ldb vdd vss demux_dff
* estimated wire load on each net of the block
Cw_q q vss {0.15f*wire_x}
Cw_ck ck vss {0.15f*wire_x}
Cw_rst rst vss {0.15f*wire_x}
Cw_ckb1 ckb1 vss {0.15f*wire_x}
Cw_ck1 ck1 vss {0.15f*wire_x}
Cw_ckb2 ckb2 vss {0.15f*wire_x}
Cw_rn rn vss {0.15f*wire_x}
Cw_r1 r1 vss {0.15f*wire_x}
Cw_a0 a0 vss {0.15f*wire_x}
Cw_a1 a1 vss {0.15f*wire_x}
Cw_a2 a2 vss {0.15f*wire_x}
Cw_a3 a3 vss {0.15f*wire_x}
Cw_u u vss {0.15f*wire_x}
Cw_vn vn vss {0.15f*wire_x}
Cw_armn armn vss {0.15f*wire_x}
Cw_zx1 zx1 vss {0.15f*wire_x}
Cw_zx2 zx2 vss {0.15f*wire_x}
Cw_zd zd vss {0.15f*wire_x}
Cw_z z vss {0.15f*wire_x}
Cw_ldb ldb vss {0.15f*wire_x}
Cw_ckd ckd vss {0.15f*wire_x}
Cw_d0 d0 vss {0.15f*wire_x}
Cw_d1 d1 vss {0.15f*wire_x}
Cw_d2 d2 vss {0.15f*wire_x}
Cw_d3 d3 vss {0.15f*wire_x}
.ends demux
