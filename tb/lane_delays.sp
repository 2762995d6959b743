lane delays: the write-DQS and read-DQS delay paths at a grid of codes, each on its real next stage
* Template: tb/lane.py fills in the fields between at-signs (the blocks or their twins, one instance group per
* code, the sources, the stop time) and runs it before the lane deck; the lane's delay codes are chosen from
* its table (lofzq.centring), so that the strobes sit in the middle of the bits at this corner.
*   write: the DQS pattern as mux4to1 hands it to its delay line (full swing, 20 ps 20-80%, 100 ohm),
*          one dly_line per code of the grid, each loaded by a driver (drv, pad to 40 ohm); delay from
*          the line's input to its output, both at VDD/2.
*   read:  the read as the lane receives it: the bench DRAM (bench/dram.sp's 40 ohm sources, 0 / VDDQ,
*          25 ps 20-80%) sends, after idling on its ODT, a static preamble of 4 UI as in the lane, six
*          toggles (the lane's DRAM sends two: dqs_rx may swallow up to four at the slow corners, and the
*          table wants a running strobe), then DQS_t/DQS_c and a toggling DQ, edge-aligned, through the
*          lane's channels (DQS on chan3 lines 1 and 2 with line 3 quiet, DQ on the victim line 2 with
*          its neighbours quiet) onto the controller's pads, each on a drv's ODT at the corner's PD code
*          as in tb/lane.sp;
*          one dqs_rx (gated open in the static preamble, as the lane's gate opens), its out through a
*          dly_line at one code into the even slicer's and demux's clocks and, through lane_inv (as in
*          tb/lane.sp), the odd ones; the slicers decide the DQ pad against VDDQ/4 from a vref block of
*          their own. Delay from the DQ pad's crossing of VDDQ/4 to the even clock and to the odd clock
*          (the inverse sense) at VDD/2, through the DQS edge sent with that data edge: the path's delay
*          and the two channels' skew, the strobe's position in the bit that the lane's slicers see.
*          (Driven by an ideal pair of 40 ps edges through 20 ohm instead, the path was 40 to 50 ps
*          shorter at ss_hot than in the lane: doc/failures.md.)
* The write delays are the mean of the edges of two 4 GHz pulses, the first rise (out of idle) left out;
* the read delays the mean over the data edges after the first two (tb/lane.py: run_delays), and the
* strobe edges the read path swallowed after the static preamble are counted (rdqs_wake_edges).
* The run starts from a power-up (uic), every node at 0 V but the supplies and the reference: the
* operating point of the latches costs more than the 0.25 ns of power-up ahead of the first edge.
.include bench/chan3.sp
@includes@
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}

Vd vdd 0 {vdd}
Vq vddq 0 {vddq}

* write DQS at the line's input: two 250 ps periods from 0.25 ns, then low; 20 ps 20-80%, 100 ohm
Vw sw 0 pwl(@wpwl@)
Rw sw win 100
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

@groups@

* breakpoints of the channels' T lines can fall closer together than a time step can resolve
.option minbreak=5e-15
.ic v(vr)={vddq/4} v(vm)={vddq/2} v(vh)={3*vddq/4}
.tran 0.5p @tstop@ 0 0.5p uic
.control
run
set wr_singlescale
set wr_vecnames
let rdiff = v(rt) - v(rc) + vdd_c/2
wrdata delays.txt v(win) rdiff v(dqp) @probes@
echo "delays_vdd = $&vdd_c"
echo "delays_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
