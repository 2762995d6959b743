* dqs_buf: the read strobe's buffer onto the half byte's spine, and its repeater halfway (spice/dqs_spine.sp).
* Two inverters into 80 um of M7, 4 tracks (47 fF and 251 ohm at wire_x = 1, twice both at wire_x = 2),
* and two delay lines' inputs. SLVT: the spine's delay then moves 0.08 ps/mV with VDD at ss_wire2 against
* 0.13 with LVT, which the read margin's VDD bounce takes out of the window.
.subckt dqs_buf a y vdd vss
Nn1 x a vss vss nmos_slvt l=20n nfin=12 $ fan-out 3 from dqs_rx's 4-fin output stage, 4 into the output stage
Np1 x a vdd vdd pmos_slvt l=20n nfin=12 $ as the NMOS
Nn2 y x vss vss nmos_slvt l=20n nfin=48 $ the far tap swings 92 % of VDD at 4 GHz, ss_wire2; 32 fins (LVT): 0.54 of 0.665 V top
Np2 y x vdd vdd pmos_slvt l=20n nfin=56 $ 56, not 48: far-tap DCD 14 ps at ss_wire2 with 48 (LVT); 56: -0.6 ps there, -2.5 at tt
Cw_x x vss {0.15f*wire_x}
.ends dqs_buf
