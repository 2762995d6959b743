* lane nets: the hand-written repeaters and buffers of the byte's long nets

* Clock repeater: the last stage of the byte's clock tree, which drives a slice's 100 um leaf (M7, 4 tracks)
.subckt lane_rep a y vdd vss
* 8+8 fins: a fan-out of 6 into the output stage, and little load on the 100 ohm phase source
Np1 x a vdd vdd pmos_lvt l=20n nfin=8
Nn1 x a vss vss nmos_lvt l=20n nfin=8
* 48 fins: the leaf is 59 fF and 313 ohm at wire_x = 1, twice both at ss_wire2, where its far end's 20-80 %
* edge is then 84 ps (an ideal 100 ohm source gives 61 ps). PMOS 56 fins: mux4to1 opens its windows on one
* phase's rise and the opposite phase's fall, so the duty at the clkbuf outputs matters. With equal fins it
* moved by 5.9 ps at ss_wire2 against the bench phase driving a clkbuf directly; with 56 by 0.7 ps at
* ss_wire2 and 2.2 ps at tt.
Np2 y x vdd vdd pmos_lvt l=20n nfin=56
Nn2 y x vss vss nmos_lvt l=20n nfin=48
Cw x vss {0.15f*wire_x}
.ends lane_rep

* Read DQS spine of a half byte (spice/dqs_spine.sp), y its far tap at 160 um. The nearer taps carry the
* other slices' read lines: dly_line's input is 0.21 fF at ss_wire2, 0.23 at tt and 0.27 at ff_cold
* (charge into it over a full edge), with its stub.
.subckt lane_spine a y vdd vss
Xsp a t1 t2 t3 y vdd vss dqs_spine
Ct1 t1 vss {0.27f+0.15f*wire_x}
Ct2 t2 vss {0.27f+0.15f*wire_x}
Ct3 t3 vss {0.27f+0.15f*wire_x}
.ends lane_spine

* Code bus bit: the code register's bus to the farthest slice, 400 um of M5 (1 track), repeated every 100 um.
* The bus is static, but the logic gives it one 1 GHz cycle after a load (DR-9). Unrepeated, the far end
* crossed 90 % 2.3 ns after the loading ck1g edge in the lane at ss_wire2, and the second code burst began
* with the codes near mid-rail; repeated, 0.85 to 0.95 ns.
.subckt lane_code_bus a y vdd vss
Xw1 a r1 vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
Xr1 r1 s1 vdd vss lane_bus_rep
Xw2 s1 r2 vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
Xr2 r2 s2 vdd vss lane_bus_rep
Xw3 s2 r3 vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
Xr3 r3 s3 vdd vss lane_bus_rep
Xw4 s3 y vss wire len=100 rum={m5_rum} cum={m5_cum} tracks=1
.ends lane_code_bus

* Code bus repeater, non-inverting. The segment's wire (3.9 kohm at ss_wire2) sets the settle: 12/18 fins in
* the second stage instead of 8/12 gained 47 ps.
.subckt lane_bus_rep a y vdd vss
Np1 x a vdd vdd pmos_lvt l=20n nfin=3
Nn1 x a vss vss nmos_lvt l=20n nfin=2
* PMOS 1.5 times the NMOS, as in codereg's bus driver: the kit's PMOS is the weaker at ss
Np2 y x vdd vdd pmos_lvt l=20n nfin=12
Nn2 y x vss vss nmos_lvt l=20n nfin=8
Cw x vss {0.15f*wire_x}
.ends lane_bus_rep

* Word bus bit: the logic's 16:8 stage to the farthest slice's retime8, 400 um of M5 (1 track) repeated as
* the code bus is. Every slice's bus is routed at this length, so the words reach all slices together.
.subckt lane_word_bus a y vdd vss
Xd a d vdd vss lane_word_drv
Xb d y vdd vss lane_code_bus
.ends lane_word_bus

* The logic's output cell: the devices of the kit's BUFx2 (2 fins, then two fingers of 3 fins, regular Vt)
* without its extraction parasitics, which stall ngspice.
.subckt lane_word_drv a y vdd vss
Nn1 x a vss vss nmos_rvt l=20n nfin=2
Np1 x a vdd vdd pmos_rvt l=20n nfin=2
Nn2 y x vss vss nmos_rvt l=20n nfin=6
Np2 y x vdd vdd pmos_rvt l=20n nfin=6
Cw x vss {0.15f*wire_x}
.ends lane_word_drv
