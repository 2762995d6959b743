* dqs_rx: differential read-DQS receiver, PMOS input (line common mode about VDDQ/4 = 0.125 V), to a
* full-swing clock: out follows dqs_t, outb follows dqs_c. gate high = pass (DR-8): while gate is low the
* pair's tail is switched off and the two output nodes are clamped (yt low, yc high), so out = 0 and
* outb = 1 whatever the lines do and crosstalk on idle lines (both near VSSQ through the ODT) cannot
* toggle them; out = 0 is also the level of the static preamble (dqs_t low), so opening the gate there
* makes no edge.
* Path: PMOS pair into NMOS diodes; each output node is driven down by an NMOS mirror of one side's
* current and up by a PMOS mirror (two mirrors) of the other side's: it switches where the two currents
* cross, i.e. at the differential crossing of the lines, not at an inverter threshold set against a
* common mode. Two equal inverter chains, cross-coupled at their first stage, give out and outb.
.subckt dqs_rx dqs_t dqs_c gate out outb vdd vss
* bias: diode PMOS (4 fins) into 10 kohm: about 35 uA at tt, (VDD - Vsg)/R
Nbd pb pb vdd vdd pmos_lvt l=20n nfin=4
Rb pb vss {10k*rfac}
* gate inverter: 1+1 fins (gate is a slow control)
Ngp gb gate vdd vdd pmos_lvt l=20n nfin=1
Ngn gb gate vss vss nmos_lvt l=20n nfin=1
* tail switch: 16 fins, off while the gate is closed; about 20 mV drop when on
Nsw ts gb vdd vdd pmos_lvt l=20n nfin=4 nf=4
* tail: 4x the bias device, about 140 uA at tt
Ntail tl pb ts vdd pmos_lvt l=20n nfin=4 nf=4
* input pair: 16 fins each, slvt: low Vsg at 0.125 V of common mode keeps the tail in saturation,
* and a low overdrive lets the 170 mV swing left after the channel steer nearly all of the tail
Nin1 a dqs_t tl vdd pmos_slvt l=20n nfin=4 nf=4
Nin2 b dqs_c tl vdd pmos_slvt l=20n nfin=4 nf=4
* NMOS diodes: 4 fins each, about 0.3 V at half the tail
Nda a a vss vss nmos_lvt l=20n nfin=2 nf=2
Ndb b b vss vss nmos_lvt l=20n nfin=2 nf=2
* out side: yt pulled down by a copy of ia, up by a copy of ib (NMOS into a PMOS diode, PMOS mirror);
* 1:1 mirrors, 4 fins each
Nyt_n yt a vss vss nmos_lvt l=20n nfin=2 nf=2
Npt_n pt b vss vss nmos_lvt l=20n nfin=2 nf=2
Npt_d pt pt vdd vdd pmos_lvt l=20n nfin=2 nf=2
Nyt_p yt pt vdd vdd pmos_lvt l=20n nfin=2 nf=2
* outb side: the same with a and b swapped
Nyc_n yc b vss vss nmos_lvt l=20n nfin=2 nf=2
Npc_n pc a vss vss nmos_lvt l=20n nfin=2 nf=2
Npc_d pc pc vdd vdd pmos_lvt l=20n nfin=2 nf=2
Nyc_p yc pc vdd vdd pmos_lvt l=20n nfin=2 nf=2
* clamps while the gate is closed: yt to vss, yc to vdd (2 fins); the same devices held off on the
* other node keep the two nodes' loads equal
Nclt yt gb vss vss nmos_lvt l=20n nfin=2
Nclc yc gate vdd vdd pmos_lvt l=20n nfin=2
Ndmt yt vdd vdd vdd pmos_lvt l=20n nfin=2
Ndmc yc vss vss vss nmos_lvt l=20n nfin=2
* inverter chains: 2+2 then 4+4 fins, about 10 ps edges into the delay line's first cell and wire
Nt1p t1 yt vdd vdd pmos_lvt l=20n nfin=2
Nt1n t1 yt vss vss nmos_lvt l=20n nfin=2
Nt2p out t1 vdd vdd pmos_lvt l=20n nfin=4
Nt2n out t1 vss vss nmos_lvt l=20n nfin=4
Nc1p c1 yc vdd vdd pmos_lvt l=20n nfin=2
Nc1n c1 yc vss vss nmos_lvt l=20n nfin=2
Nc2p outb c1 vdd vdd pmos_lvt l=20n nfin=4
Nc2n outb c1 vss vss nmos_lvt l=20n nfin=4
* cross-coupled pair between t1 and c1: 2+2 fins, as strong as the drivers (1+1 left 4 ps of DCD at
* ss_wire2). Each node's rise is slower than
* its fall (one mirror against two), but every output edge has one slow and one fast side (out rises as
* yt rises slowly and yc falls fast, and falls as yt falls fast and yc rises slowly): coupled, the two
* sides switch together between the two, so both edges of out see the same delay.
Nxtp t1 c1 vdd vdd pmos_lvt l=20n nfin=2
Nxtn t1 c1 vss vss nmos_lvt l=20n nfin=2
Nxcp c1 t1 vdd vdd pmos_lvt l=20n nfin=2
Nxcn c1 t1 vss vss nmos_lvt l=20n nfin=2
* estimated wire load on each net of the block
Cw_dqs_t dqs_t vss {0.15f*wire_x}
Cw_dqs_c dqs_c vss {0.15f*wire_x}
Cw_gate gate vss {0.15f*wire_x}
Cw_gb gb vss {0.15f*wire_x}
Cw_pb pb vss {0.15f*wire_x}
Cw_ts ts vss {0.15f*wire_x}
Cw_tl tl vss {0.15f*wire_x}
Cw_a a vss {0.15f*wire_x}
Cw_b b vss {0.15f*wire_x}
Cw_pt pt vss {0.15f*wire_x}
Cw_pc pc vss {0.15f*wire_x}
Cw_yt yt vss {0.15f*wire_x}
Cw_yc yc vss {0.15f*wire_x}
Cw_t1 t1 vss {0.15f*wire_x}
Cw_c1 c1 vss {0.15f*wire_x}
Cw_out out vss {0.15f*wire_x}
Cw_outb outb vss {0.15f*wire_x}
.ends dqs_rx
