clock_tree: the byte's clock tree from the clock entry to a far slice's clkbuf, four phases and rstb
* Tree of doc/floorplan.md on M7, 4 tracks a phase, with four inverting repeaters a path, so a stage's
* duty error is undone by the next. The victim clkbuf carries the lane's load (spice/clkbuf.sp).
* Branches not followed are a copy of the next repeater on its own wire, open at the far end (the next
* inputs, a few fF against 35 to 70 fF of wire, are left out).
* Phases run ck0, ck1, ck2, ck3 with a VSS shield between each pair, so all of a track's capacitance
* goes to ground and no phase couples to another.
* rstb is launched on ck0's falling edges (1375 and 2375 ps) with no clock-to-output, the early side for
* div2's hold, on one track through the same repeaters.
.include bench/sources.sp
.include spice/wire.sp
.include tb/lane_nets.sp
.csparam vdd_c = {vdd}

* Tree repeater, inverting. 48 N and 56 P fins, as lane_rep's output stage: a 120 um segment is 70.6 fF
* and 376 ohm at wire_x = 1, with two repeaters (11 fF) at its far end. The entry stage takes 62 P fins
* with equal stages the phases left the clkbufs 6.8 ps off duty at ss_wire2. A stage's error
* is undone by the next only where the two are alike, and the entry stage sees the bench phase's sharp
* edges where every later one sees a wire's slow ones (and the 45 um branch is lighter than the 90 um
* one). The same P fins on every stage, 60 or 64, moved the error by 1 ps at most.
.subckt tree_rep a y vdd vss n=48 p=56
Np y a vdd vdd pmos_lvt l=20n nfin={p}
Nn y a vss vss nmos_lvt l=20n nfin={n}
Cw y vss {0.15f*wire_x}
.ends tree_rep

* One net of the tree, from the clock entry to the far end of a slice's leaf
.subckt tree_net entry far vdd vss tracks=4
* clock entry: the up and down trunks; 62 P fins for the sharp entry edge (tree_rep)
X0 entry t0 vdd vss tree_rep p=62
X0c entry t0c vdd vss tree_rep p=62
Xw0c t0c o0 vss wire len=120 rum={m7_rum} cum={m7_cum} tracks={tracks}
* trunk, repeated at 120 um
Xw1 t0 a1 vss wire len=120 rum={m7_rum} cum={m7_cum} tracks={tracks}
X1 a1 t1 vdd vss tree_rep
Xw2 t1 a2 vss wire len=120 rum={m7_rum} cum={m7_cum} tracks={tracks}
* half-column centre: two 90 um branches
X2 a2 t2 vdd vss tree_rep
X2c a2 t2c vdd vss tree_rep
Xw3 t2 a3 vss wire len=90 rum={m7_rum} cum={m7_cum} tracks={tracks}
Xw3c t2c o2 vss wire len=90 rum={m7_rum} cum={m7_cum} tracks={tracks}
* quarter point: two 45 um branches
X3 a3 t3 vdd vss tree_rep
X3c a3 t3c vdd vss tree_rep
Xw4 t3 a4 vss wire len=45 rum={m7_rum} cum={m7_cum} tracks={tracks}
Xw4c t3c o3 vss wire len=45 rum={m7_rum} cum={m7_cum} tracks={tracks}
* eighth point: three slices' last repeaters and leaves
X4 a4 t4 vdd vss lane_rep
X4c a4 t4c vdd vss lane_rep
X4d a4 t4d vdd vss lane_rep
Xw5 t4 far vss wire len=100 rum={m7_rum} cum={m7_cum} tracks={tracks}
Xw5c t4c o4c vss wire len=100 rum={m7_rum} cum={m7_cum} tracks={tracks}
Xw5d t4d o4d vss wire len=100 rum={m7_rum} cum={m7_cum} tracks={tracks}
Cw_entry entry vss {0.15f*wire_x}
.ends tree_net

Vdd vdd 0 {vdd}
Xck e0 e1 e2 e3 0 clk4ph vhi={vdd}
.param th = 16.67p
Vr rs 0 pwl(0 {vdd} {1375p-th} {vdd} {1375p+th} 0 {2375p-th} 0 {2375p+th} {vdd})
Rr rs er 100

Xt0 e0 ci0 vdd 0 tree_net
Xt1 e1 ci1 vdd 0 tree_net
Xt2 e2 ci2 vdd 0 tree_net
Xt3 e3 ci3 vdd 0 tree_net
Xtr er rstb vdd 0 tree_net tracks=1

* the slice's three clkbufs, the first measured
Xcb ci0 ci1 ci2 ci3 co0 co1 co2 co3 vdd 0 clkbuf
Xcs ci0 ci1 ci2 ci3 so0 so1 so2 so3 vdd 0 clkbuf
Xcg ci0 ci1 ci2 ci3 go0 go1 go2 go3 vdd 0 clkbuf
Xdv co0 co2 rstb ck1g ck1gb vdd 0 div2
* mux4to1 and ser8to4 as gates: 36 fins on co0 and co2, 30 on co1 and co3
Nl0n l0 co0 0 0 nmos_lvt l=20n nfin=18
Nl0p l0 co0 vdd vdd pmos_lvt l=20n nfin=18
Nl1n l1 co1 0 0 nmos_lvt l=20n nfin=15
Nl1p l1 co1 vdd vdd pmos_lvt l=20n nfin=15
Nl2n l2 co2 0 0 nmos_lvt l=20n nfin=18
Nl2p l2 co2 vdd vdd pmos_lvt l=20n nfin=18
Nl3n l3 co3 0 0 nmos_lvt l=20n nfin=15
Nl3p l3 co3 vdd vdd pmos_lvt l=20n nfin=15
Cw_co0 co0 0 {1.15f*wire_x}
Cw_co1 co1 0 {1.15f*wire_x}
Cw_co2 co2 0 {1.15f*wire_x}
Cw_co3 co3 0 {1.15f*wire_x}
Cw_so0 so0 0 {1.15f*wire_x}
Cw_so1 so1 0 {1.15f*wire_x}
Cw_so2 so2 0 {1.15f*wire_x}
Cw_so3 so3 0 {1.15f*wire_x}
Cw_go0 go0 0 {1.15f*wire_x}
Cw_go1 go1 0 {1.15f*wire_x}
Cw_go2 go2 0 {1.15f*wire_x}
Cw_go3 go3 0 {1.15f*wire_x}
Cw_l0 l0 0 {0.15f*wire_x}
Cw_l1 l1 0 {0.15f*wire_x}
Cw_l2 l2 0 {0.15f*wire_x}
Cw_l3 l3 0 {0.15f*wire_x}
Cw_ck1g ck1g 0 {1.15f*wire_x}
Cw_ck1gb ck1gb 0 {1.15f*wire_x}

.tran 0.5p 3.2n 0 1p
.control
run
set wr_singlescale
set wr_vecnames
wrdata clock_tree.txt v(e0) v(er) v(co0) v(co1) v(co2) v(co3) v(rstb)
echo "clock_tree_vdd_v = $&vdd_c"
echo "deck_done = 1"
.endc
.end
