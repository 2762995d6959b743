lane delays: the write-DQS and read-DQS delay paths at a grid of codes, each on its real next stage
* Template of the lane's delay table: tb/lane.py fills in the fields between at-signs, plays the write and
* the read sections as two runs and picks the lane's delay codes from the table (lofzq.centring).
* The read is the lane's: the bench DRAM after its ODT, a 4 UI static preamble and six toggles (a running
* strobe; the edges swallowed are counted), then DQS and a toggling DQ through the lane's channels onto the
* pads on drv's ODT. Driven by an ideal pair instead, the path was 40 to 50 ps short at ss_hot.
.include bench/chan3.sp
.include spice/wire.sp
@includes@
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}

* VDD steps up once in each run, for the paths' change with VDD
Vd vdd 0 pwl(@vpwl@)
Vq vddq 0 {vddq}

@if write@
* write DQS at the line's input: two 250 ps periods from 0.25 ns, then low; 20 ps 20-80%, 100 ohm
Vw sw 0 pwl(@wpwl@)
Rw sw win 100
@endif@

@if read@
* read: the DRAM's sources (low while idle: its ODT; DQS_c high in the static preamble), 40 ohm each
Vt st 0 pwl(@tpwl@)
Vc sc 0 pwl(@cpwl@)
Vdq sdq 0 pwl(@dqpwl@)
Rt st ft 40
Rc sc fc 40
Rdq sdq fdq 40
* the DQS channel (its third line quiet, terminated at both ends) and the DQ channel (the neighbours
* quiet on 40 ohm at both ends: the DRAM's ODT and the controller's)
Xchs rt rc q3n ft fc q3f 0 0 chan3
Rq3n q3n 0 40
Rq3f q3f 0 40
Xchq n1 dqp n3 f1 fdq f3 0 0 chan3
Rn1 n1 0 40
Rn3 n3 0 40
Rf1 f1 0 40
Rf3 f3 0 40
* the read gate: closed until the static preamble is at the pads, 100 ohm, 20 ps
Vg sg 0 pwl(@gpwl@)
Rg sg gate 100
* the odd read clock's inverter, as in tb/lane.sp
.subckt lane_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=4
Cw y vss {0.15f*wire_x}
.ends lane_inv

* the read DQS spine and the pad straps, as in tb/lane.sp
* Read DQS spine of a half byte: dqs_rx's output to the four DQ slices' read lines, 160 um of M7, 4 tracks,
* tapped at 40, 80, 120 and 160 um; y is the far tap. One buffer could not drive it: at ss_wire2 the 160 um
* are 1.0 kohm and 188 fF, and the far end of a 4 GHz strobe swung 0.17 to 0.45 V behind 48 fins, so a
* second buffer sits at the middle tap. Each 80 um then swings 0.06 to 0.60 V at its far end (ss_wire2).
.subckt lane_spine a y vdd vss
Xb0 a s0 vdd vss lane_spine_buf
Xw1 s0 t1 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
Xw2 t1 t2 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
Xb2 t2 s2 vdd vss lane_spine_buf
Xw3 s2 t3 vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
Xw4 t3 y vss wire len=40 rum={m7_rum} cum={m7_cum} tracks=4
* the nearer slices' read lines: dly_line's input is 0.21 fF at ss_wire2, 0.23 at tt and 0.27 at ff_cold
* (charge into it over a full edge), with its stub
Ct1 t1 vss {0.27f+0.15f*wire_x}
Ct2 t2 vss {0.27f+0.15f*wire_x}
Ct3 t3 vss {0.27f+0.15f*wire_x}
.ends lane_spine

* Spine buffer, non-inverting, so that the read lines' inputs idle low as dqs_rx's output does
.subckt lane_spine_buf a y vdd vss
* 8+8 fins: a fan-out of 4 on dqs_rx's 4+4 fin output stage
Np1 x a vdd vdd pmos_lvt l=20n nfin=8
Nn1 x a vss vss nmos_lvt l=20n nfin=8
* 32 fins into 80 um (94 fF at ss_wire2); PMOS 40 fins, as the kit's PMOS is the weaker: the spine's rising
* and falling delays from a 4+4 fin inverter match within 2 ps at ss_wire2 and 5 ps at tt (31 ps apart with
* equal fins)
Np2 y x vdd vdd pmos_lvt l=20n nfin=40
Nn2 y x vss vss nmos_lvt l=20n nfin=32
Cw x vss {0.15f*wire_x}
.ends lane_spine_buf

* Pad strap: a driver's output to its bump, 5 um of M6 and of M7 in parallel, 32 tracks each a lane
.subckt lane_strap a b vss lanes=1
X6 a b vss wire len=5 rum={m6_rum} cum={m6_cum} tracks={32*lanes}
X7 a b vss wire len=5 rum={m7_rum} cum={m7_cum} tracks={32*lanes}
.ends lane_strap
@endif@

@groups@

* breakpoints of the channels' T lines can fall closer together than a time step can resolve
.option minbreak=5e-15
@if read@
.ic v(vr)={vddq/4} v(vm)={vddq/2} v(vh)={3*vddq/4}
@endif@
.tran 0.5p @tstop@ 0 @tmax@ uic
.control
run
set wr_singlescale
set wr_vecnames
@if read@
let rdiff = v(rt) - v(rc) + vdd_c/2
@endif@
wrdata delays.txt @probes@
echo "delays_vdd = $&vdd_c"
echo "delays_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
