lane delays: the write-DQS and read-DQS delay paths at a grid of codes, each on its real next stage
* Template: tb/lane.py fills in the fields between at-signs (the blocks or their twins, one instance group per
* code, the stop time) and runs it before the lane deck; the lane's delay codes are chosen from its table
* (lofzq.centring), so that the strobes sit in the middle of the bits at this corner.
*   write: the DQS pattern as mux4to1 hands it to its delay line (full swing, 20 ps 20-80%, 100 ohm),
*          one dly_line per code of the grid, each loaded by a driver (drv, pad to 40 ohm); delay from
*          the line's input to its output, both at VDD/2.
*   read:  the DQS pair at the controller's pads (0 / VDDQ/2 each, 40 ps 20-80% as the channel leaves
*          them, 20 ohm: the DRAM's 40 ohm driver against the controller's 40 ohm ODT, 200 fF of pad),
*          one dqs_rx, its out through a dly_line at one code into the even slicer's and demux's clocks
*          and, through lane_inv (as in tb/lane.sp), the odd ones; delay from the pair's crossing to the
*          even clock and to the odd clock (the inverse sense) at VDD/2. The slicers decide the pad
*          against VDDQ/4 from a vref block of their own.
* Each delay is the mean of the edges of two 4 GHz pulses, the first rise (out of idle) left out.
* The run starts from a power-up (uic), every node at 0 V but the supplies and the reference: the
* operating point of the latches costs more than the 0.25 ns of power-up ahead of the first edge.
@includes@
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}

Vd vdd 0 {vdd}
Vq vddq 0 {vddq}

* write DQS at the line's input: two 250 ps periods from 0.25 ns, then low; 20 ps 20-80%, 100 ohm
Vw sw 0 pwl(@wpwl@)
Rw sw win 100
* read DQS pair: the same timing, DQS_t rises where DQS_c falls, 40 ps 20-80% (the channel's), 20 ohm,
* 200 fF pads
Vt st 0 pwl(@tpwl@)
Vc sc 0 pwl(@cpwl@)
Rt st rt 20
Rc sc rc 20
Ct rt 0 {200f*cfac}
Cc rc 0 {200f*cfac}
* the odd read clock's inverter, as in tb/lane.sp
.subckt lane_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=4
Cw y vss {0.15f*wire_x}
.ends lane_inv

@groups@

.ic v(vr)={vddq/4} v(vm)={vddq/2} v(vh)={3*vddq/4}
.tran 0.5p 1.3n 0 0.5p uic
.control
run
set wr_singlescale
set wr_vecnames
let rdiff = v(rt) - v(rc) + vdd_c/2
wrdata delays.txt v(win) rdiff @probes@
echo "delays_vdd = $&vdd_c"
echo "deck_done = 1"
.endc
.end
