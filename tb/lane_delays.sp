lane delays: the write-DQS and read-DQS delay paths at a grid of codes, each on its real next stage
* Template of the lane's delay table: tb/lane.py fills in the fields between at-signs, plays the write and
* the read sections as two runs and picks the lane's delay codes from the table (lofzq.centring).
* The read is the lane's: the bench DRAM after its ODT, a 4 UI static preamble and six toggles (a running
* strobe; the edges swallowed are counted), then DQS and a toggling DQ through the lane's channels onto the
* pads on drv's ODT. Driven by an ideal pair instead, the path was 40 to 50 ps short at ss_hot.
.include bench/chan3.sp
.include spice/wire.sp
.include spice/dqs_spine.sp
.include spice/pad_strap.sp
.include tb/lane_nets.sp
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
let rdiff = v(rtd) - v(rcd) + vdd_c/2
@endif@
wrdata delays.txt @probes@
echo "delays_vdd = $&vdd_c"
echo "delays_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
