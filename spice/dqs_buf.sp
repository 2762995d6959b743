* dqs_buf: the read strobe's buffer onto the half byte's spine, and its repeater halfway (spice/dqs_spine.sp).
* Two inverters into 80 um of M7, 4 tracks (94 fF and 500 ohm at wire_x = 1, twice both at wire_x = 2),
* and two delay lines' inputs.
.subckt dqs_buf a y vdd vss
Nn1 x a vss vss nmos_lvt l=20n nfin=12 $ fan-out 3 from dqs_rx's 4-fin output stage, 4 into the output stage
Np1 x a vdd vdd pmos_lvt l=20n nfin=12 $ as the NMOS
Nn2 y x vss vss nmos_lvt l=20n nfin=48 $ the far tap swings 0.03 to 0.63 V of 0.665 at 4 GHz, ss_wire2; 32 fins: 0.54 V top
Np2 y x vdd vdd pmos_lvt l=20n nfin=56 $ 56, not 48: far-tap DCD 14 ps at ss_wire2 with 48, 1.7 with 56, within 2.5 at every corner
Cw_x x vss {0.15f*wire_x}
.ends dqs_buf
