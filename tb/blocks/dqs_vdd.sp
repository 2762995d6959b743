dqs_vdd: the read-DQS path's delay against VDD (R3-5), DQS pads to the slicers' clocks, codes 0 and 63
* The read strobe reaches the DQ bit's slicers through dqs_rx (gate open) and the bit's delay line, while
* DQ goes to them straight; a change of VDD moves that path's delay and so the sampling point. Six copies
* of the path, as in the lane (tb/lane.sp), each on a VDD of its own: code 0 and code 63, each at
* VDD - 10 mV, VDD and VDD + 10 mV, held static for the whole run. All six see the same time points, so
* the step's error is nearly common to the three supplies of a code.
* One copy (dqs_vdd_path, below): the DQS pair at the controller's pads, DRAM driver 40 ohm against the
* 40 ohm ODT (20 ohm Thevenin) and 200 fF of pad and ESD each; dqs_rx with its gate tied open; its out
* through the half byte's spine (spice/dqs_spine.sp) to the far tap (160 um), the three nearer taps each
* carrying a line's first inverter (a dly_cell with its units off); from there through dly_line at the
* code into the even slicer's clock and the even demux's, and through lane_inv (the lane's inverter, as in
* tb/lane.sp) into the odd slicer's and odd demux's clocks. Each demux is its clock input as
* spice/demux.sp builds it (2+2 fins into 4+4 fins; its flops hang two inverters
* away from the slicer's clock); at tt the delays agree within 0.8 ps and the slopes within 0.003 ps/mV
* with a run of three DQS cycles at a 1 ps step with the whole demuxes, from the operating point (303
* CPU-s, about 130 of them in the operating point's source stepping). dqs_rx's outb and the slicers' q and qb carry 1 fF each (the deserializer's
* and the demux's flop inputs in the lane). The slicers decide the copy's own DQ pad (a 1100 pattern at
* 8 Gb/s, edge-aligned with DQS, same levels and pad) against VDDQ/4 from a vref block of the copy's
* own, so no copy's kick reaches another.
* Stimulus: the DQS pair 0.04 V / 0.21 V (170 mV a line after the channel, common mode 0.125 V, 40 ps
* 20-80%): static preamble (DQS_t low) from the start, two 4 GHz cycles with edges at 250, 375, 500 and
* 625 ps, then static postamble.
* The run starts from a power-up (uic), every node at 0 V but the supplies and the vref taps: the
* operating point of six copies' latches cost more than the whole transient. At tt the slicer clocks
* cross VDD/2 once in the first 5 ps (the odd clock rises; the even one stays low) and not again before
* the first DQS edge arrives; the companion reads from 0.15 ns on, and leaves the first edges out.
* The companion dqs_vdd.py measures, for each copy, the delay from the pads' differential crossing to
* the crossing of each slicer clock at the copy's own VDD/2 (lofzq.centring.ordered_delays: the k-th
* input edge to the k-th output edge, as several edges are in the line at once at code 63), for the
* edges on which each slicer samples: DQS rising to the even clock rising, DQS falling to the odd clock
* rising; the first rising and first falling edge, out of the static preamble, are left out, which
* leaves one of each. The slope of each of these delays against VDD is fitted over the three supplies
* (lofzq.supply).
* Time step 2 ps; the path's edges inside the line take 15 to 40 ps.
.include spice/dly_line.sp
.include spice/dqs_spine.sp
.include spice/wire.sp
.csparam vdd_c = {vdd}
.param dv = 10m
.csparam dv_c = {dv}
Vq vddq 0 {vddq}
Vdm vdd_m 0 {vdd-dv}
Vd0 vdd_0 0 {vdd}
Vdp vdd_p 0 {vdd+dv}
* DQS_t and DQS_c at the DRAM's driver (ideal; each copy has its own 20 ohm and pads)
Vt st 0 pwl(0 40m 216.7p 40m 283.3p 210m 341.7p 210m 408.3p 40m 466.7p 40m 533.3p 210m 591.7p 210m
+ 658.3p 40m)
Vc sc 0 pwl(0 210m 216.7p 210m 283.3p 40m 341.7p 40m 408.3p 210m 466.7p 210m 533.3p 40m 591.7p 40m
+ 658.3p 210m)
* DQ: 1100 at 8 Gb/s, edges at 250 + 250n ps, same levels and edges
Vdq sq 0 pulse(40m 210m 216.7p 66.7p 66.7p 183.3p 500p)

* the odd read clock's inverter, as in tb/lane.sp
.subckt lane_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=4
Cw y vss {0.15f*wire_x}
.ends lane_inv

* The demux's clock input as spice/demux.sp builds it: a 2+2-fin inverter into a 4+4-fin one; the rest of
* the demux (its flops) hangs on ck1, two inverters away from the slicer's clock, and is left out
.subckt demux_ckin ck vdd vss
Nc1p ckb1 ck vdd vdd pmos_lvt l=20n nfin=2
Nc1n ckb1 ck vss vss nmos_lvt l=20n nfin=2
Nc2p ck1 ckb1 vdd vdd pmos_lvt l=20n nfin=4
Nc2n ck1 ckb1 vss vss nmos_lvt l=20n nfin=4
Cw_ck ck vss {0.15f*wire_x}
Cw_ckb1 ckb1 vss {0.15f*wire_x}
Cw_ck1 ck1 vss {0.15f*wire_x}
.ends demux_ckin

* One read-DQS path with its pads and its next stages. re: the even slicer's clock; rd: the odd one's.
.subckt dqs_vdd_path st sc sq c0 c1 c2 c3 c4 c5 rt rc re rd vddc vddq vss
Rt st rt 20
Ct rt vss {200f*cfac}
Rc sc rc 20
Cc rc vss {200f*cfac}
Rq sq dq 20
Cq dq vss {200f*cfac}
Xvr vr vm vh vddq vss vref
Xrx rt rc vddc ro rob vddc vss dqs_rx
Xsp ro t1 t2 t3 dl vddc vss dqs_spine
Xt1 t1 vss vddc vss vddc u1 vddc vss dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xt2 t2 vss vddc vss vddc u2 vddc vss dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xt3 t3 vss vddc vss vddc u3 vddc vss dly_cell wa=0.34 wb=0.605 na=1 nb=2
Xdl dl c0 c1 c2 c3 c4 c5 re vddc vss dly_line
Xinv re rd vddc vss lane_inv
Xse dq vr re qe qeb vddc vss slicer
Xso dq vr rd qo qob vddc vss slicer
Xde re vddc vss demux_ckin
Xdo rd vddc vss demux_ckin
Cl_rob rob vss 1f
Cl_qe qe vss 1f
Cl_qeb qeb vss 1f
Cl_qo qo vss 1f
Cl_qob qob vss 1f
* wires between the blocks: 0.15 fF on every net
Cw_ro ro vss {0.15f*wire_x}
Cw_re re vss {0.15f*wire_x}
Cw_qe qe vss {0.15f*wire_x}
Cw_qo qo vss {0.15f*wire_x}
Cw_dq dq vss {0.15f*wire_x}
.ends dqs_vdd_path

* code 0: c5..c0 low; code 63: c5..c0 at the copy's VDD
X0m st sc sq 0 0 0 0 0 0 rt0m rc0m re0m rd0m vdd_m vddq 0 dqs_vdd_path
X00 st sc sq 0 0 0 0 0 0 rt00 rc00 re00 rd00 vdd_0 vddq 0 dqs_vdd_path
X0p st sc sq 0 0 0 0 0 0 rt0p rc0p re0p rd0p vdd_p vddq 0 dqs_vdd_path
X63m st sc sq vdd_m vdd_m vdd_m vdd_m vdd_m vdd_m rt63m rc63m re63m rd63m vdd_m vddq 0 dqs_vdd_path
X630 st sc sq vdd_0 vdd_0 vdd_0 vdd_0 vdd_0 vdd_0 rt630 rc630 re630 rd630 vdd_0 vddq 0 dqs_vdd_path
X63p st sc sq vdd_p vdd_p vdd_p vdd_p vdd_p vdd_p rt63p rc63p re63p rd63p vdd_p vddq 0 dqs_vdd_path

* the last edge enters at 625 ps; the path at code 63 was 0.40 ns at tt and 0.65 ns at ss_wire2 without the
* spine, which adds 38 to 100 ps
.ic v(x0m.vr)={vddq/4} v(x00.vr)={vddq/4} v(x0p.vr)={vddq/4} v(x63m.vr)={vddq/4} v(x630.vr)={vddq/4}
+ v(x63p.vr)={vddq/4} v(x0m.vm)={vddq/2} v(x00.vm)={vddq/2} v(x0p.vm)={vddq/2} v(x63m.vm)={vddq/2}
+ v(x630.vm)={vddq/2} v(x63p.vm)={vddq/2} v(x0m.vh)={3*vddq/4} v(x00.vh)={3*vddq/4} v(x0p.vh)={3*vddq/4}
+ v(x63m.vh)={3*vddq/4} v(x630.vh)={3*vddq/4} v(x63p.vh)={3*vddq/4}
.tran 2p 1.5n 0 2p uic
.control
run
set wr_singlescale
set wr_vecnames
wrdata dqs_vdd.txt v(rt0m) v(rc0m) v(re0m) v(rd0m) v(rt00) v(rc00) v(re00) v(rd00) v(rt0p) v(rc0p) v(re0p) v(rd0p) v(rt63m) v(rc63m) v(re63m) v(rd63m) v(rt630) v(rc630) v(re630) v(rd630) v(rt63p) v(rc63p) v(re63p) v(rd63p)
echo "dqs_vdd_vdd_v = $&vdd_c"
echo "dqs_vdd_step_v = $&dv_c"
echo "deck_done = 1"
.endc
.end
