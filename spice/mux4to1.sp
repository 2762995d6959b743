* mux4to1: quarter-rate 4:1 of one lane. out = d_i in window i = ck_i & ck_(i+3), 125 ps each,
* i*125 .. (i+1)*125 ps after ck0 rises; out is full swing at VDD into the pre-driver.
*
* Four clocked inverters share one node x (x = !d_i in window i); one inverter drives out.
* Window i conducts through three series devices a side: NMOS gates d_i, ck_(i+3), ck_i and
* PMOS gates d_i, ck_(i+1), ck_(i+2) (ck_(i+2) = !ck_i and ck_(i+1) = !ck_(i+3), so both sides
* open and close together). The data device sits at the rail (its input settles 250 ps ahead,
* DR-5); the opening clock sits next to x, so an edge of out follows the opening edge of its
* window through one stacked device and one inverter, and the windows tile the 500 ps period:
* x is never left floating for longer than a clock edge. Duty cycle: out rises through the NMOS
* stack and the output PMOS, falls through the PMOS stack and the output NMOS; the PMOS stack has
* 5 fins to the NMOS stack's 4 and the output NMOS 5 to the PMOS's 4, which puts the two paths within
* 1.2 ps of each other at every corner (mux4to1 deck into the real pre-driver: DCD 0.1 to 1.2 ps).
* Hand-written LVT devices, not kit cells: the kit has no clocked inverter, and a NAND3-NAND4
* tree puts a 4-high NMOS stack on the falling edge of out, which costs duty cycle.
.subckt mux4to1 d0 d1 d2 d3 ck0 ck1 ck2 ck3 out vdd vss
* window i: mux4to1_win d ckopen_n ckclose_n ckopen_p ckclose_p x
Xw0 d0 ck0 ck3 ck2 ck1 x vdd vss mux4to1_win
Xw1 d1 ck1 ck0 ck3 ck2 x vdd vss mux4to1_win
Xw2 d2 ck2 ck1 ck0 ck3 x vdd vss mux4to1_win
Xw3 d3 ck3 ck2 ck1 ck0 x vdd vss mux4to1_win
Nno out x vss vss nmos_lvt l=20n nfin=5 $ 5 fins: one more than the PMOS, with the 5-fin PMOS stack sets DCD within 1 ps at every corner
Npo out x vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: out 20-80% near 10 ps into the pre-driver's input plus wire
Cw_x x vss {0.15f*wire_x}
.ends mux4to1

* One window: x = !d while ckn_open & ckn_close (and ckp_open, ckp_close low).
.subckt mux4to1_win d ckn_open ckn_close ckp_open ckp_close x vdd vss
Nnd nd1 d vss vss nmos_lvt l=20n nfin=4 $ 4 fins a device: a 3-high stack pulls x down in about 8 ps at ss
Nnc nd2 ckn_close nd1 vss nmos_lvt l=20n nfin=4 $ 4 fins: closing clock, middle of the stack
Nno x ckn_open nd2 vss nmos_lvt l=20n nfin=4 $ 4 fins: opening clock next to x sets the edge time
Npd pd1 d vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: a 3-high PMOS stack of 4 fins was 4.5 ps slower than the NMOS one (DCD 4.5 ps at tt)
Npc pd2 ckp_close pd1 vdd pmos_lvt l=20n nfin=5 $ 5 fins: closing clock (low while the window is open)
Npo x ckp_open pd2 vdd pmos_lvt l=20n nfin=5 $ 5 fins: opening clock next to x
Cw_nd1 nd1 vss {0.15f*wire_x}
Cw_nd2 nd2 vss {0.15f*wire_x}
Cw_pd1 pd1 vss {0.15f*wire_x}
Cw_pd2 pd2 vss {0.15f*wire_x}
.ends mux4to1_win
