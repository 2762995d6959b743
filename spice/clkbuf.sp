* clkbuf: the four 2 GHz phases of one lane, ci0..ci3 (ck0 at 0, ck1 at 125 ps, ck2 at 250 ps,
* ck3 at 375 ps) from the slice's clock spine, buffered to co0..co3 for ser8to4, mux4to1 and div2.
* Each phase: two inverters (non-inverting), the four chains equal, so the phases keep the spine's
* spacing. Loads a phase: mux4to1 18 fins of gates; ser8to4 the clock gates of three flip-flops on
* co0 and co2 and of two on co1 and co3 (6 fins each); div2 one 2-fin inverter on co0 and on co2.
* So co0/co2 carry 40 fins and co1/co3 30, plus the route: behind a 10-fin stage the difference
* moves them by under 1 ps (clkbuf deck, tt: skew 0.8 ps).
* Hand-written LVT inverters: the second stage is sized for the load, the first for a small
* input (the spine drives it through about 100 ohm) at fan-out 3.
.subckt clkbuf ci0 ci1 ci2 ci3 co0 co1 co2 co3 vdd vss
Xp0 ci0 co0 vdd vss clkbuf_phase
Xp1 ci1 co1 vdd vss clkbuf_phase
Xp2 ci2 co2 vdd vss clkbuf_phase
Xp3 ci3 co3 vdd vss clkbuf_phase
.ends clkbuf

* One phase: co = ci through two inverters.
.subckt clkbuf_phase ci co vdd vss
Nn1 x ci vss vss nmos_lvt l=20n nfin=3 $ 3 fins: fan-out 3 into the output stage; 6 fins of input for the spine
Np1 x ci vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: equal to the NMOS, ASAP7 P and N fins drive about alike
Nn2 co x vss vss nmos_lvt l=20n nfin=10 $ 10 fins: 30 to 40 fins of gates plus route, 20-80% near 6 ps at tt
Np2 co x vdd vdd pmos_lvt l=20n nfin=10 $ 10 fins: as the NMOS
Cw_x x vss {0.15f*wire_x}
.ends clkbuf_phase
