* tdc_pd: bang-bang phase detector: an edge counter on each input, mutex + metastability filter; done only from resolved outputs (DR-1)
* Each input drives a 2-bit ripple counter of TSPC toggle flops; its MSB rises on the second rising edge of the
* input after rstb goes high, so the mutex compares the two rings' second edges, by which time the input
* difference has acted on about four starved ramps: 4.5 ps of lead per mV at tt (offset bench), against an
* estimated ps or less of delay mismatch in this block's 4-fin timing path (15 mV sigma per device). Counting
* further would slow the decision (1.1 ns at ss_cold now) and the simulation without need.
* The mutex (cross-coupled NAND) grants the first request; the filter passes a grant only once the two NAND
* outputs differ by a PMOS threshold, so a metastable mutex gives neither grant. A NOR latch holds the decision:
* outp = 1 when x's edge came first. done = (ga and outp) or (gb and outn): it rises only after the latch has
* taken the grant (the latch output that moves last is the one that is tested). rstb low re-arms: counters to
* zero, requests low, grants low, done low; outp/outn keep the last decision.
* Blocks bench: decides a 2 ps lead either way at every corner, done 66 to 130 ps after the later edge.
.subckt tdc_pd x y rstb outp outn done vdd vss
* reset polarity for the second flops' internal node: 2 fins, drives 2 small gates
Nrip rst rstb vdd vdd pmos_lvt l=20n nfin=2
* reset inverter NMOS: 2 fins
Nrin rst rstb vss vss nmos_lvt l=20n nfin=2
*
* ---- counter on x: flop 1, clocked by x (positive-edge TSPC, D = its own inverted output qa1) ----
* stage 1 PMOS on D: 4 fins; the 3 GHz flop's devices are 4 fins, so its delay mismatch is a small part of a ps
Na1p1 na1 qa1 vdd vdd pmos_lvt l=20n nfin=4
* stage 1 clocked PMOS: 4 fins
Na1p2 aa1 x na1 vdd pmos_lvt l=20n nfin=4
* stage 1 NMOS on D: 4 fins
Na1n3 aa1 qa1 vss vss nmos_lvt l=20n nfin=4
* stage 2 precharge PMOS: 4 fins
Na1p4 ba1 x vdd vdd pmos_lvt l=20n nfin=4
* stage 2 evaluate NMOS: 4 fins
Na1n5 ba1 aa1 ma1 vss nmos_lvt l=20n nfin=4
* stage 2 clocked foot: 4 fins
Na1n6 ma1 x vss vss nmos_lvt l=20n nfin=4
* stage 3 PMOS: 4 fins, drives the next flop's clock (4 gates)
Na1p7 qa1 ba1 vdd vdd pmos_lvt l=20n nfin=4
* stage 3 NMOS: 4 fins
Na1n8 qa1 ba1 ka1 vss nmos_lvt l=20n nfin=4
* stage 3 clocked foot: 4 fins
Na1n9 ka1 x vss vss nmos_lvt l=20n nfin=4
* reset: holds qa1 high (count 0) while rstb is low; x is low then (the ring is stopped), so nothing fights it
Na1r qa1 rstb vdd vdd pmos_lvt l=20n nfin=2
*
* ---- counter on x: flop 2, clocked by qa1 (rises when flop 1 returns to 0) ----
* stage 1 PMOS on D: 2 fins; this flop toggles once before the decision, its delay is common to every edge it passes
Na2p1 na2 qa2 vdd vdd pmos_lvt l=20n nfin=2
* stage 1 clocked PMOS: 2 fins
Na2p2 aa2 qa1 na2 vdd pmos_lvt l=20n nfin=2
* stage 1 NMOS on D: 2 fins
Na2n3 aa2 qa2 vss vss nmos_lvt l=20n nfin=2
* stage 2 precharge PMOS: 2 fins
Na2p4 ba2 qa1 vdd vdd pmos_lvt l=20n nfin=2
* stage 2 evaluate NMOS: 4 fins, the decision edge passes here
Na2n5 ba2 aa2 ma2 vss nmos_lvt l=20n nfin=4
* stage 2 clocked foot: 4 fins
Na2n6 ma2 qa1 vss vss nmos_lvt l=20n nfin=4
* stage 3 PMOS: 4 fins, the decision edge (qa2 falling) passes through the NMOS below, this one restores
Na2p7 qa2 ba2 vdd vdd pmos_lvt l=20n nfin=4
* stage 3 NMOS: 4 fins, pulls qa2 down on the decision edge
Na2n8 qa2 ba2 ka2 vss nmos_lvt l=20n nfin=4
* stage 3 clocked foot: 4 fins
Na2n9 ka2 qa1 vss vss nmos_lvt l=20n nfin=4
* reset: holds qa2 high while rstb is low
Na2r qa2 rstb vdd vdd pmos_lvt l=20n nfin=2
* reset: pulls ba2 low while rstb is low, since this flop's clock (qa1) is high in reset; 2 fins, no fight (ba2's precharge is off)
Na2b ba2 rst vss vss nmos_lvt l=20n nfin=2
*
* request a = count 2 reached = not qa2: 4 fins, drives one mutex NAND
Nrap ra qa2 vdd vdd pmos_lvt l=20n nfin=4
* request inverter NMOS: 4 fins
Nran ra qa2 vss vss nmos_lvt l=20n nfin=4
*
* ---- counter on y: the same as on x ----
* flop 1 stage 1 PMOS on D: 4 fins
Nb1p1 nb1 qb1 vdd vdd pmos_lvt l=20n nfin=4
* flop 1 stage 1 clocked PMOS: 4 fins
Nb1p2 ab1 y nb1 vdd pmos_lvt l=20n nfin=4
* flop 1 stage 1 NMOS on D: 4 fins
Nb1n3 ab1 qb1 vss vss nmos_lvt l=20n nfin=4
* flop 1 stage 2 precharge PMOS: 4 fins
Nb1p4 bb1 y vdd vdd pmos_lvt l=20n nfin=4
* flop 1 stage 2 evaluate NMOS: 4 fins
Nb1n5 bb1 ab1 mb1 vss nmos_lvt l=20n nfin=4
* flop 1 stage 2 clocked foot: 4 fins
Nb1n6 mb1 y vss vss nmos_lvt l=20n nfin=4
* flop 1 stage 3 PMOS: 4 fins
Nb1p7 qb1 bb1 vdd vdd pmos_lvt l=20n nfin=4
* flop 1 stage 3 NMOS: 4 fins
Nb1n8 qb1 bb1 kb1 vss nmos_lvt l=20n nfin=4
* flop 1 stage 3 clocked foot: 4 fins
Nb1n9 kb1 y vss vss nmos_lvt l=20n nfin=4
* flop 1 reset: 2 fins
Nb1r qb1 rstb vdd vdd pmos_lvt l=20n nfin=2
* flop 2 stage 1 PMOS on D: 2 fins
Nb2p1 nb2 qb2 vdd vdd pmos_lvt l=20n nfin=2
* flop 2 stage 1 clocked PMOS: 2 fins
Nb2p2 ab2 qb1 nb2 vdd pmos_lvt l=20n nfin=2
* flop 2 stage 1 NMOS on D: 2 fins
Nb2n3 ab2 qb2 vss vss nmos_lvt l=20n nfin=2
* flop 2 stage 2 precharge PMOS: 2 fins
Nb2p4 bb2 qb1 vdd vdd pmos_lvt l=20n nfin=2
* flop 2 stage 2 evaluate NMOS: 4 fins
Nb2n5 bb2 ab2 mb2 vss nmos_lvt l=20n nfin=4
* flop 2 stage 2 clocked foot: 4 fins
Nb2n6 mb2 qb1 vss vss nmos_lvt l=20n nfin=4
* flop 2 stage 3 PMOS: 4 fins
Nb2p7 qb2 bb2 vdd vdd pmos_lvt l=20n nfin=4
* flop 2 stage 3 NMOS: 4 fins
Nb2n8 qb2 bb2 kb2 vss nmos_lvt l=20n nfin=4
* flop 2 stage 3 clocked foot: 4 fins
Nb2n9 kb2 qb1 vss vss nmos_lvt l=20n nfin=4
* flop 2 reset of qb2: 2 fins
Nb2r qb2 rstb vdd vdd pmos_lvt l=20n nfin=2
* flop 2 reset of bb2: 2 fins
Nb2b bb2 rst vss vss nmos_lvt l=20n nfin=2
* request b inverter PMOS: 4 fins
Nrbp rb qb2 vdd vdd pmos_lvt l=20n nfin=4
* request b inverter NMOS: 4 fins
Nrbn rb qb2 vss vss nmos_lvt l=20n nfin=4
*
* ---- mutex: ga_b = nand(ra, gb_b), gb_b = nand(rb, ga_b) ----
* request PMOS: 4 fins; the pair regenerates a 0.2 ps lead to done within 52 to 103 ps (blocks bench)
Nmap ga_b ra vdd vdd pmos_lvt l=20n nfin=4
* cross PMOS: 4 fins
Nmaq ga_b gb_b vdd vdd pmos_lvt l=20n nfin=4
* cross NMOS (top of the NAND stack): 4 fins
Nman1 ga_b gb_b mma vss nmos_lvt l=20n nfin=4
* request NMOS at the foot: 4 fins
Nman2 mma ra vss vss nmos_lvt l=20n nfin=4
* b side PMOS on its request: 4 fins
Nmbp gb_b rb vdd vdd pmos_lvt l=20n nfin=4
* b side cross PMOS: 4 fins
Nmbq gb_b ga_b vdd vdd pmos_lvt l=20n nfin=4
* b side cross NMOS: 4 fins
Nmbn1 gb_b ga_b mmb vss nmos_lvt l=20n nfin=4
* b side request NMOS: 4 fins
Nmbn2 mmb rb vss vss nmos_lvt l=20n nfin=4
*
* ---- metastability filter: ga = 1 only when gb_b - ga_b exceeds a PMOS threshold ----
* filter PMOS, source on the other NAND output: 2 fins, drives the latch only
Nfap ga ga_b gb_b vdd pmos_lvt l=20n nfin=2
* filter NMOS: 2 fins, holds ga low while ga_b is high or both are mid-rail
Nfan ga ga_b vss vss nmos_lvt l=20n nfin=2
* b side filter PMOS: 2 fins
Nfbp gb gb_b ga_b vdd pmos_lvt l=20n nfin=2
* b side filter NMOS: 2 fins
Nfbn gb gb_b vss vss nmos_lvt l=20n nfin=2
*
* ---- decision latch (NOR): outp = nor(gb, outn), outn = nor(ga, outp) ----
* NOR PMOS on gb (series top): 4 fins, two in series drive the output port (a flop input, 2 fF)
Nlp1 lp1 gb vdd vdd pmos_lvt l=20n nfin=4
* NOR PMOS on outn (series bottom): 4 fins
Nlp2 outp outn lp1 vdd pmos_lvt l=20n nfin=4
* NOR NMOS on gb: 2 fins
Nlp3 outp gb vss vss nmos_lvt l=20n nfin=2
* NOR NMOS on outn: 2 fins
Nlp4 outp outn vss vss nmos_lvt l=20n nfin=2
* outn side: series PMOS on ga: 4 fins
Nln1 ln1 ga vdd vdd pmos_lvt l=20n nfin=4
* outn side: series PMOS on outp: 4 fins
Nln2 outn outp ln1 vdd pmos_lvt l=20n nfin=4
* outn side: NMOS on ga: 2 fins
Nln3 outn ga vss vss nmos_lvt l=20n nfin=2
* outn side: NMOS on outp: 2 fins
Nln4 outn outp vss vss nmos_lvt l=20n nfin=2
*
* ---- completion: done_b = not((ga and outp) or (gb and outn)), done = not done_b ----
* AOI22 pull-up: (PMOS ga || PMOS outp) in series with (PMOS gb || PMOS outn); PMOS on ga: 2 fins, a small gate
Ndp2 dp ga vdd vdd pmos_lvt l=20n nfin=2
* AOI22 PMOS on outp: 2 fins
Ndp3 dp outp vdd vdd pmos_lvt l=20n nfin=2
* AOI22 PMOS on gb: 2 fins
Ndp4 done_b gb dp vdd pmos_lvt l=20n nfin=2
* AOI22 PMOS on outn: 2 fins
Ndp5 done_b outn dp vdd pmos_lvt l=20n nfin=2
* AOI22 NMOS ga: 2 fins
Ndn1 done_b ga dn1 vss nmos_lvt l=20n nfin=2
* AOI22 NMOS outp: 2 fins
Ndn2 dn1 outp vss vss nmos_lvt l=20n nfin=2
* AOI22 NMOS gb: 2 fins
Ndn3 done_b gb dn2 vss nmos_lvt l=20n nfin=2
* AOI22 NMOS outn: 2 fins
Ndn4 dn2 outn vss vss nmos_lvt l=20n nfin=2
* done buffer, three inverters: the AOI switches with outp near mid-rail; two more gate delays put done 6 to 14 ps
* after outp's 90 % point (blocks bench; with one inverter it came 0.9 ps before it). First inverter: 2 fins
Nd1p dd1 done_b vdd vdd pmos_lvt l=20n nfin=2
* first inverter NMOS: 2 fins
Nd1n dd1 done_b vss vss nmos_lvt l=20n nfin=2
* second inverter: 2 fins
Nd2p dd2 dd1 vdd vdd pmos_lvt l=20n nfin=2
* second inverter NMOS: 2 fins
Nd2n dd2 dd1 vss vss nmos_lvt l=20n nfin=2
* last inverter: 4 fins, drives the clock generator's latch (2 gates of 4 and 2 fins)
Ndip done dd2 vdd vdd pmos_lvt l=20n nfin=4
* last inverter NMOS: 4 fins
Ndin done dd2 vss vss nmos_lvt l=20n nfin=4
*
* estimated wire load on each local net
Cw_rst rst vss {0.15f*wire_x}
Cw_na1 na1 vss {0.15f*wire_x}
Cw_aa1 aa1 vss {0.15f*wire_x}
Cw_ba1 ba1 vss {0.15f*wire_x}
Cw_ma1 ma1 vss {0.15f*wire_x}
Cw_qa1 qa1 vss {0.15f*wire_x}
Cw_ka1 ka1 vss {0.15f*wire_x}
Cw_na2 na2 vss {0.15f*wire_x}
Cw_aa2 aa2 vss {0.15f*wire_x}
Cw_ba2 ba2 vss {0.15f*wire_x}
Cw_ma2 ma2 vss {0.15f*wire_x}
Cw_qa2 qa2 vss {0.15f*wire_x}
Cw_ka2 ka2 vss {0.15f*wire_x}
Cw_ra ra vss {0.15f*wire_x}
Cw_nb1 nb1 vss {0.15f*wire_x}
Cw_ab1 ab1 vss {0.15f*wire_x}
Cw_bb1 bb1 vss {0.15f*wire_x}
Cw_mb1 mb1 vss {0.15f*wire_x}
Cw_qb1 qb1 vss {0.15f*wire_x}
Cw_kb1 kb1 vss {0.15f*wire_x}
Cw_nb2 nb2 vss {0.15f*wire_x}
Cw_ab2 ab2 vss {0.15f*wire_x}
Cw_bb2 bb2 vss {0.15f*wire_x}
Cw_mb2 mb2 vss {0.15f*wire_x}
Cw_qb2 qb2 vss {0.15f*wire_x}
Cw_kb2 kb2 vss {0.15f*wire_x}
Cw_rb rb vss {0.15f*wire_x}
Cw_ga_b ga_b vss {0.15f*wire_x}
Cw_gb_b gb_b vss {0.15f*wire_x}
Cw_mma mma vss {0.15f*wire_x}
Cw_mmb mmb vss {0.15f*wire_x}
Cw_ga ga vss {0.15f*wire_x}
Cw_gb gb vss {0.15f*wire_x}
Cw_lp1 lp1 vss {0.15f*wire_x}
Cw_ln1 ln1 vss {0.15f*wire_x}
Cw_dp dp vss {0.15f*wire_x}
Cw_dn1 dn1 vss {0.15f*wire_x}
Cw_dn2 dn2 vss {0.15f*wire_x}
Cw_done_b done_b vss {0.15f*wire_x}
Cw_dd1 dd1 vss {0.15f*wire_x}
Cw_dd2 dd2 vss {0.15f*wire_x}
.ends tdc_pd
