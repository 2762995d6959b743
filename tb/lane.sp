lane: PRBS7 written through the write path, channel and package, captured by the DRAM on its DQS, read back
* Template of the lane deck: tb/lane.py fills in the fields between at-signs (the block or its twin, the codes, the source
* files, the stop time) and runs it. One DQ byte lane's victim bit with its write DQS pair:
*   write: 8-bit words at 1 GHz -> retime8 -> ser8to4 -> mux4to1 -> drv -> chan3 (victim, line 2) -> DRAM pad;
*   write DQS: 1010 through mux4to1 -> dly_line -> drv, DQS_t and DQS_c each (chan3 lines 1 and 2);
*   read: DRAM -> chan3 -> controller pad, on drv's ODT (PD legs on the PD code) -> two slicers against
*   vref1, clocked by DQS through dqs_rx (gated after the preamble, DR-8) and the bit's dly_line: the even
*   slicer on the line's output, the odd slicer on its complement (lane_inv, below) -> two demux;
*   aggressors: the two coupled neighbours (chan3 lines 1 and 3) from their own drivers on their own PRBS,
*   the other 13 lanes as one drv of mult=13 on its own PRBS into their matched load, all on the package.
*   codes: the byte's code register (codereg) stages the logic's codes and drives every driver's code bus.
* Codes: the driver codes come from drv_leg's sweep at the corner (tb/lane.py: run_zq) and reach codereg
* from the bench's sources as the logic would send them; the delay codes come from the delay paths'
* table, run at the corner just before this deck, and are tied off here.
.include bench/chan3.sp
.include bench/pkg.sp
.include bench/dram.sp
.include bench/sources.sp
@includes@
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}

* The odd slicer and demux take the complement of the read line's output. No block holds this inverter
* yet: dqs_rx's outb cannot feed a second line, as it idles high while the gate is closed and dly_line
* needs its input to idle low. It belongs in dly_line as a complementary output (its output stage's
* first inverter through a second 4N/3P inverter), kept here until then. 4+4 fins: a ~10 ps edge into a
* slicer's clock inverter (8 fins) and a demux's clock (4 fins); its delay makes the odd bits sample
* about 10 ps after the even ones at one code.
.subckt lane_inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=4
Cw y vss {0.15f*wire_x}
.ends lane_inv

* ---- supplies: the board's sources, the package and the on-die decoupling ----
Vbq vddq_b 0 {vddq}
Vbd vdd_b 0 {vdd}
Xpkg vddq_b 0 vdd_b 0 vddq_d vssq_d vdd_d vss_d pkg
* 0 V senses (+ at the block) of every supply that the write energy counts
Vs_cbv vdd_cbv vdd_d 0
Vs_dv vdd_dv vdd_d 0
Vs_rt vdd_rt vdd_d 0
Vs_sr vdd_sr vdd_d 0
Vs_mx vdd_mx vdd_d 0
Vs_dr vdd_dr vdd_d 0
Vq_dr vddq_dr vddq_d 0
Vs_cbs vdd_cbs vdd_d 0
Vs_mxt vdd_mxt vdd_d 0
Vs_mxc vdd_mxc vdd_d 0
Vs_dlt vdd_dlt vdd_d 0
Vs_dlc vdd_dlc vdd_d 0
Vs_drt vdd_drt vdd_d 0
Vs_drc vdd_drc vdd_d 0
Vq_drt vddq_drt vddq_d 0
Vq_drc vddq_drc vddq_d 0
Vs_dlr vdd_dlr vdd_d 0

* ---- bench sources: 2 GHz phases, and the files (words, DQS pattern, controls, codes, aggressor data) ----
Xck ck0 ck1 ck2 ck3 vss_d clk4ph vhi={vdd}
@sources@

* ---- the byte's code register: one for every driver of the byte, its outputs the code bus ----
* The codes from the logic (pu, pd) are staged and loaded on one rising edge of the byte's 1 GHz clock
* (ck1g_b, the bench's stand-in for it) while ld is high and every oe and odt of the byte is off (DR-9).
* Its bus reaches six drivers here, 18 pre-drivers' worth of load (the aggressor is 13 of them).
Xcr pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ld ck1g_b oe_dq odt_dq oe_dqs odt_dqs
+ pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 vdd_d vss_d @codereg@

* ---- victim write path ----
Xcbv ck0 ck1 ck2 ck3 vck0 vck1 vck2 vck3 vdd_cbv vss_d @clkbuf@
Xdv vck0 vck2 rstb vck1g vck1gb vdd_dv vss_d @div2@
Xrt w0 w1 w2 w3 w4 w5 w6 w7 vck1g r0 r1 r2 r3 r4 r5 r6 r7 vdd_rt vss_d @retime8@
Xsr r0 r1 r2 r3 r4 r5 r6 r7 vck1g vck1gb vck0 vck1 vck2 vck3 s0 s1 s2 s3 vdd_sr vss_d @ser8to4@
Xmx s0 s1 s2 s3 vck0 vck1 vck2 vck3 dq_in vdd_mx vss_d @mux4to1@
Xdr dq_in oe_dq odt_dq pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 dq_pad vdd_dr vss_d vddq_dr vssq_d @drv@

* ---- write DQS path: its own clock buffer; DQS_t and DQS_c each a mux, a delay line and a driver ----
Xcbs ck0 ck1 ck2 ck3 sck0 sck1 sck2 sck3 vdd_cbs vss_d @clkbuf@
Xmxt qt0 qt1 qt2 qt3 sck0 sck1 sck2 sck3 dqst_in vdd_mxt vss_d @mux4to1@
Xmxc qc0 qc1 qc2 qc3 sck0 sck1 sck2 sck3 dqsc_in vdd_mxc vss_d @mux4to1@
Xdlt dqst_in @wcode@ dqst_dl vdd_dlt vss_d @dly_line@
Xdlc dqsc_in @wcode@ dqsc_dl vdd_dlc vss_d @dly_line@
Xdrt dqst_dl oe_dqs odt_dqs pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 dqst_pad vdd_drt vss_d vddq_drt vssq_d @drv@
Xdrc dqsc_dl oe_dqs odt_dqs pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 dqsc_pad vdd_drc vss_d vddq_drc vssq_d @drv@

* ---- aggressors: the two neighbours, and the other 13 lanes as one driver of mult=13 ----
Xdn1 nb1_in oe_dq odt_dq pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 dq1_pad vdd_d vss_d vddq_d vssq_d @drv@
Xdn3 nb3_in oe_dq odt_dq pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 dq3_pad vdd_d vss_d vddq_d vssq_d @drv@
* mult=13 (drv's parameter: ngspice does not carry an X line's m= into nested subcircuits)
Xagg agg_in oe_dq vss_d pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 agg_pad vdd_d vss_d vddq_d vssq_d @drv@ mult=13
* their matched load: 13 lines of 40 ohm terminated at the far end, and 13 pads of 200 fF
Ragg agg_pad 0 {40/13}
Cagg agg_pad vssq_d {13*200f*cfac}

* ---- channels and the DRAM ----
Xchq dq1_pad dq_pad dq3_pad dq1_far dq_far dq3_far vssq_d 0 chan3
Xchs dqst_pad dqsc_pad qs3_near dqst_far dqsc_far qs3_far vssq_d 0 chan3
* the DQS channel's third line, quiet, terminated at both ends
Rqs3n qs3_near 0 40
Rqs3f qs3_far 0 40
Xdram dq1_far dq_far dq3_far dqst_far dqsc_far 0 dram

* ---- read path ----
Xvref vref1 vref2 vref3 vddq_d vssq_d vref
Xrx dqst_pad dqsc_pad gate rx_out rx_outb vdd_d vss_d @dqs_rx@
Xdlr rx_out @rcode@ rd_ck vdd_dlr vss_d @dly_line@
Xinv rd_ck rd_ckb vdd_d vss_d lane_inv
Xsla dq_pad vref1 rd_ck qa qab vdd_d vss_d @slicer@
Xslb dq_pad vref1 rd_ckb qb qbb vdd_d vss_d @slicer@
Xdma qa rd_ck rst a0 a1 a2 a3 a_ckd vdd_d vss_d @demux@
Xdmb qb rd_ckb rst b0 b1 b2 b3 b_ckd vdd_d vss_d @demux@
* the next stages that are not in the deck: the deserializer's flop inputs (about 1 fF each)
Cl_rxb rx_outb vss_d 1f
Cl_qab qab vss_d 1f
Cl_qbb qbb vss_d 1f
Cl_a0 a0 vss_d 1f
Cl_a1 a1 vss_d 1f
Cl_a2 a2 vss_d 1f
Cl_a3 a3 vss_d 1f
Cl_ak a_ckd vss_d 1f
Cl_b0 b0 vss_d 1f
Cl_b1 b1 vss_d 1f
Cl_b2 b2 vss_d 1f
Cl_b3 b3 vss_d 1f
Cl_bk b_ckd vss_d 1f

* Current tolerance 100 pA (ngspice's default is 1 pA): with 1 pA, Newton failed to converge at every time
* step longer than about 0.3 ps once the mult=13 aggressor had loaded its codes (seen while each driver
* still held its own code register; each failure cut the step by 8), and the run crawled at about 0.1 ps
* a point. With 100 pA, 2.4 ns of that aggressor alone on the
* package took 9 CPU-s against 200, and in the deck without it the clocks and pads moved by under 60 uV
* (doc/failures.md). Every current the lane measures is microamperes or more.
.option abstol=1e-10
* breakpoints of the channels' 60 T lines can fall closer together than a time step can resolve
* ('Timestep too small' at a channel node): merge those closer than 5 fs. No KLU: with the kit's OSDI
* devices in the deck, KLU left Newton at about 47 iterations a time point with a quarter of the points
* rejected (0.3 ns took 277 CPU-s against 5.8 s with the default sparse solver)
.option minbreak=5e-15
* The run starts from a power-up (uic) with the supplies and the decoupling already charged, not from an
* operating point: ngspice's operating point of the whole lane needed gmin and then source stepping
* through the latches of every block (593 CPU-s at tt), more than the first nanoseconds of power-up that
* replace it. Every other node starts at 0 V; div2, the code registers and the demux are reset or
* loaded before they are used, and vref settles (15 ns) long before the read.
.ic v(vdd_b)={vdd} v(vddq_b)={vddq} v(xpkg.d1)={vdd} v(xpkg.q1)={vddq} v(vdd_d)={vdd} v(vddq_d)={vddq}
+ v(vref1)={vddq/4} v(vref2)={vddq/2} v(vref3)={3*vddq/4}
.tran 0.5p @tstop@ 0 @tmax@ uic
* Only the vectors that tb/lane.py reads are kept, and the die's VDD (the read path's supply, looked at
* from the waves: doc/failures.md): with every node saved a 22 ns run held about 1.5 GB
* (10831 equations a time point), and the bench plays three runs at each of five corners at once.
.save v(dq_far) v(dqst_far) v(dqsc_far) v(dq_pad) v(a0) v(a1) v(a2) v(a3) v(a_ckd) v(b0) v(b1) v(b2) v(b3)
+ v(b_ckd) i(Vs_cbv) i(Vs_dv) i(Vs_rt) i(Vs_sr) i(Vs_mx) i(Vs_dr) i(Vs_dlr) i(Vq_dr) i(Vs_cbs) i(Vs_mxt)
+ i(Vs_mxc) i(Vs_dlt) i(Vs_dlc) i(Vs_drt) i(Vs_drc) i(Vq_drt) i(Vq_drc) v(vddq_d) v(vssq_d) v(dq_in)
+ v(dqst_dl) v(rd_ck) v(rd_ckb) v(qa) v(qb) v(gate) v(vdd_d) v(vss_d)
* rusage: the run's statistics (time points, iterations, CPU) into the log
.control
run
rusage all
set wr_singlescale
set wr_vecnames
let i_vic_vdd = i(Vs_cbv) + i(Vs_dv) + i(Vs_rt) + i(Vs_sr) + i(Vs_mx) + i(Vs_dr) + i(Vs_dlr)
let i_vic_vddq = i(Vq_dr)
let i_dqs_vdd = i(Vs_cbs) + i(Vs_mxt) + i(Vs_mxc) + i(Vs_dlt) + i(Vs_dlc) + i(Vs_drt) + i(Vs_drc)
let i_dqs_vddq = i(Vq_drt) + i(Vq_drc)
wrdata lane.txt v(dq_far) v(dqst_far) v(dqsc_far) v(dq_pad) v(a0) v(a1) v(a2) v(a3) v(a_ckd) v(b0) v(b1) v(b2) v(b3) v(b_ckd) i_vic_vdd i_vic_vddq i_dqs_vdd i_dqs_vddq v(vddq_d,vssq_d) v(dq_in) v(dqst_dl) v(rd_ck) v(rd_ckb) v(qa) v(qb) v(gate) v(vdd_d,vss_d)
echo "lane_vdd = $&vdd_c"
echo "lane_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
