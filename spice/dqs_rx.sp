* dqs_rx: read-DQS receiver, PMOS input at a common mode near VDDQ/4; out follows dqs_t, outb dqs_c
* We copy the pair's drain currents onto yt and yc, each against a fixed half-tail current from the same
* bias, so each node switches where the lines cross, with no latch in the path (R4-1). The bias is a
* constant-gm loop, which holds the sources' gm near a fixed multiple of 1/R over process, temperature
* and VDD, so only rfac moves it. gate low (DR-8) turns off the tail and both half-tail sources through
* their gate line and clamps yt low and c1 and yc high (out = 0, outb = 1). The clamps let go two gate
* delays after the gate opens, so opening it in the static preamble makes no edge (R4-9).
.subckt dqs_rx dqs_t dqs_c gate out outb vdd vss

* bias: constant gm, Nbp2 4x Nbp1
Nbp1 pb pb vdd vdd pmos_lvt l=20n nfin=4
Nbp2 nb pb rs vdd pmos_lvt l=20n nfin=4 nf=4
Rbias vdd rs {3k*rfac}
Nbn1 pb nb vss vss nmos_lvt l=20n nfin=4
Nbn2 nb nb vss vss nmos_lvt l=20n nfin=4

* start-up: pulls pb down while nb sits at 0 V; a weak 3-stack pull-up keeps st low once nb is up
Nsup st nb s1 vdd pmos_lvt l=20n nfin=1
Nsup2 s1 vss s2 vdd pmos_lvt l=20n nfin=1
Nsup3 s2 vss vdd vdd pmos_lvt l=20n nfin=1
Nsun st nb vss vss nmos_lvt l=20n nfin=4
Nstart pb st vss vss nmos_lvt l=20n nfin=1

* gate logic: kt = gate NAND its delayed copy (on one gate delay after closing, off two after opening);
* kc its inverse
Ng1p g1 gate vdd vdd pmos_lvt l=20n nfin=1
Ng1n g1 gate vss vss nmos_lvt l=20n nfin=1
Ng2p g2 g1 vdd vdd pmos_lvt l=20n nfin=1
Ng2n g2 g1 vss vss nmos_lvt l=20n nfin=1
Nkt1p kt gate vdd vdd pmos_lvt l=20n nfin=3
Nkt2p kt g2 vdd vdd pmos_lvt l=20n nfin=1
Nkt1n kt gate kx vss nmos_lvt l=20n nfin=2
Nkt2n kx g2 vss vss nmos_lvt l=20n nfin=2
Nkcp kc kt vdd vdd pmos_lvt l=20n nfin=1
Nkcn kc kt vss vss nmos_lvt l=20n nfin=1

* source bias: pbs follows pb while the gate is open, at VDD (tail and half-tail sources off) while closed
Npass pbs gate pb vss nmos_lvt l=20n nfin=4
Npoff pbs gate vdd vdd pmos_lvt l=20n nfin=2

* tail 4x Nbp1; pair slvt, 32 fins a side, in weak inversion, so that 150 mV steers nearly the whole
* tail; slvt diodes keep a and b low enough for the pair to stay out of triode at VDD - 5 %
Ntail tl pbs vdd vdd pmos_lvt l=20n nfin=4 nf=4
Nin1 a dqs_t tl vdd pmos_slvt l=20n nfin=4 nf=8
Nin2 b dqs_c tl vdd pmos_slvt l=20n nfin=4 nf=8
Nda a a vss vss nmos_slvt l=20n nfin=4 nf=4
Ndb b b vss vss nmos_slvt l=20n nfin=4 nf=4

* comparators: yt pulled down by a 1:1 copy of the dqs_t side's current, up by half the tail (8 fins)
Nyt_n yt a vss vss nmos_slvt l=20n nfin=4 nf=4
Nyt_p yt pbs vdd vdd pmos_lvt l=20n nfin=4 nf=2
Nyc_n yc b vss vss nmos_slvt l=20n nfin=4 nf=4
Nyc_p yc pbs vdd vdd pmos_lvt l=20n nfin=4 nf=2

* clamps, each with an equal idle device on the other side's node; Nclb takes c1 low at once on
* closing, ahead of yc
Nclt yt kt vss vss nmos_lvt l=20n nfin=2
Nclc yc kc vdd vdd pmos_lvt l=20n nfin=2
Ndmt yt vdd vdd vdd pmos_lvt l=20n nfin=2
Ndmc yc vss vss vss nmos_lvt l=20n nfin=2
Nclb c1 kt vss vss nmos_lvt l=20n nfin=4
Ndm1 t1 vss vss vss nmos_lvt l=20n nfin=4

* output inverters: the first skewed 4:5 so that its threshold sits at the level yt and yc rest at when
* the lines cross (one fin either way moves the DCD by about 5 ps)
Nt1p t1 yt vdd vdd pmos_lvt l=20n nfin=4
Nt1n t1 yt vss vss nmos_lvt l=20n nfin=5
Nt2p out t1 vdd vdd pmos_lvt l=20n nfin=4
Nt2n out t1 vss vss nmos_lvt l=20n nfin=4
Nc1p c1 yc vdd vdd pmos_lvt l=20n nfin=4
Nc1n c1 yc vss vss nmos_lvt l=20n nfin=5
Nc2p outb c1 vdd vdd pmos_lvt l=20n nfin=4
Nc2n outb c1 vss vss nmos_lvt l=20n nfin=4

* wire
Cw_dqs_t dqs_t vss {0.15f*wire_x}
Cw_dqs_c dqs_c vss {0.15f*wire_x}
Cw_gate gate vss {0.15f*wire_x}
Cw_g1 g1 vss {0.15f*wire_x}
Cw_g2 g2 vss {0.15f*wire_x}
Cw_kt kt vss {0.15f*wire_x}
Cw_kc kc vss {0.15f*wire_x}
Cw_kx kx vss {0.15f*wire_x}
Cw_pb pb vss {0.15f*wire_x}
Cw_nb nb vss {0.15f*wire_x}
Cw_rs rs vss {0.15f*wire_x}
Cw_st st vss {0.15f*wire_x}
Cw_s1 s1 vss {0.15f*wire_x}
Cw_s2 s2 vss {0.15f*wire_x}
Cw_pbs pbs vss {0.15f*wire_x}
Cw_tl tl vss {0.15f*wire_x}
Cw_a a vss {0.15f*wire_x}
Cw_b b vss {0.15f*wire_x}
Cw_yt yt vss {0.15f*wire_x}
Cw_yc yc vss {0.15f*wire_x}
Cw_t1 t1 vss {0.15f*wire_x}
Cw_c1 c1 vss {0.15f*wire_x}
Cw_out out vss {0.15f*wire_x}
Cw_outb outb vss {0.15f*wire_x}
.ends dqs_rx
