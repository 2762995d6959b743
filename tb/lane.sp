lane: PRBS7 written through the write path, channel and package, captured by the DRAM on its DQS, read back
* Template of the lane deck: tb/lane.py fills in the fields between at-signs and keeps, of the marked
* sections, those that the run's sequence drives.
.include bench/chan3.sp
.include bench/pkg.sp
.include bench/dram.sp
.include bench/sources.sp
.include spice/wire.sp
.include spice/dqs_spine.sp
.include spice/pad_strap.sp
.include tb/lane_nets.sp
@includes@
.csparam vdd_c = {vdd}
.csparam vddq_c = {vddq}

* The odd slicer and demux take the complement of the read line's output. dqs_rx's outb cannot feed a
* second line, as it idles high while the gate is closed and dly_line needs its input to idle low.
* 4+4 fins: a ~10 ps edge into a slicer's clock inverter (8 fins) and a demux's clock (4 fins); its delay
* makes the odd bits sample about 10 ps after the even ones at one code.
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
Vs_dr vdd_dr vdd_d 0
Vq_dr vddq_dr vddq_d 0
Vs_drt vdd_drt vdd_d 0
Vs_drc vdd_drc vdd_d 0
Vq_drt vddq_drt vddq_d 0
Vq_drc vddq_drc vddq_d 0
* the clock repeaters: the victim's leaf, and the DQS slice's own leaf as a quarter (tb/lane.py)
Vs_ck vdd_ck vdd_d 0

* ---- bench sources: 2 GHz phases, and the run's files ----
* The phases start early by the delay that repeater and leaf add at the clkbufs' outputs at the corner
* (tb/lane_leaf.sp), so the clocks leave the clkbufs at the times that every other bench source is planned
* on: the other lanes' data above all, which the byte's balanced tree clocks in step with the victim's.
Xck ckb0 ckb1 ckb2 ckb3 vss_d clk4ph vhi={vdd} t0=@ck_t0@
@sources@

* ---- clock leaves: the tree's last repeater and 100 um of M7, 4 tracks, to the slice's clkbufs ----
Xrp0 ckb0 ckr0 vdd_ck vss_d lane_rep
Xrp1 ckb1 ckr1 vdd_ck vss_d lane_rep
Xrp2 ckb2 ckr2 vdd_ck vss_d lane_rep
Xrp3 ckb3 ckr3 vdd_ck vss_d lane_rep
Xlf0 ckr0 ck0 vss_d wire len=100 rum={m7_rum} cum={m7_cum} tracks=4
Xlf1 ckr1 ck1 vss_d wire len=100 rum={m7_rum} cum={m7_cum} tracks=4
Xlf2 ckr2 ck2 vss_d wire len=100 rum={m7_rum} cum={m7_cum} tracks=4
Xlf3 ckr3 ck3 vss_d wire len=100 rum={m7_rum} cum={m7_cum} tracks=4

@if codereg@
* ---- the byte's code register: staged codes loaded on one ck1g_b edge while ld is high and every oe and
* odt of the byte is off (DR-9); its bus reaches six drivers here, 18 pre-drivers' worth of load ----
Xcr pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ld ck1g_b oe_dq odt_dq oe_dqs odt_dqs
+ pcn0 pcn1 pcn2 pcn3 pcn4 pcn5 dcn0 dcn1 dcn2 dcn3 dcn4 dcn5 vdd_d vss_d @codereg@
* the bus to the farthest slice, the drivers at its far end (tb/lane_nets.sp: lane_code_bus). codereg keeps
* its own bus estimate (one pi section), so some of the wire is counted twice: the pessimistic side.
Xbp0 pcn0 pc0 vdd_d vss_d lane_code_bus
Xbp1 pcn1 pc1 vdd_d vss_d lane_code_bus
Xbp2 pcn2 pc2 vdd_d vss_d lane_code_bus
Xbp3 pcn3 pc3 vdd_d vss_d lane_code_bus
Xbp4 pcn4 pc4 vdd_d vss_d lane_code_bus
Xbp5 pcn5 pc5 vdd_d vss_d lane_code_bus
Xbd0 dcn0 dc0 vdd_d vss_d lane_code_bus
Xbd1 dcn1 dc1 vdd_d vss_d lane_code_bus
Xbd2 dcn2 dc2 vdd_d vss_d lane_code_bus
Xbd3 dcn3 dc3 vdd_d vss_d lane_code_bus
Xbd4 dcn4 dc4 vdd_d vss_d lane_code_bus
Xbd5 dcn5 dc5 vdd_d vss_d lane_code_bus
@endif@

* ---- victim write path: the serializer where the run's words start, then mux and driver ----
Vs_cbv vdd_cbv vdd_d 0
Vs_mx vdd_mx vdd_d 0
Xcbv ck0 ck1 ck2 ck3 vck0 vck1 vck2 vck3 vdd_cbv vss_d @clkbuf@
@if serializer@
Vs_dv vdd_dv vdd_d 0
Vs_rt vdd_rt vdd_d 0
Vs_sr vdd_sr vdd_d 0
Vs_wb vdd_wb vdd_d 0
* The bench source stands for the last repeater of the divider reset, which reaches the slice over a 100 um
* leaf of M7, 1 track. rstb is released once, between two ck0 edges, and is static after that, so no
* repeater is simulated for it.
Xlfr rstb_s rstb vss_d wire len=100 rum={m7_rum} cum={m7_cum} tracks=1
* The logic launches each word on its ck1g, made by a divider like the slice's from the same balanced tree
* and started by the same rstb, so the victim's ck1g stands for it (div2's output is sized for the logic's
* clock). The word flops are retime8's (LVT, a shorter clock-to-q than the kit's flops: the hold side),
* held at 0 until the first edge as the logic's reset holds them (tb/lane.py: .ic). The bench sources feed
* them half a cycle ahead of the launching edge.
Xlr ws0 ws1 ws2 ws3 ws4 ws5 ws6 ws7 vck1g l0 l1 l2 l3 l4 l5 l6 l7 vdd_d vss_d @retime8@
* the word bus to the farthest slice, the logic's BUFx2 then 400 um repeated (tb/lane_nets.sp)
Xwb0 l0 w0 vdd_wb vss_d lane_word_bus
Xwb1 l1 w1 vdd_wb vss_d lane_word_bus
Xwb2 l2 w2 vdd_wb vss_d lane_word_bus
Xwb3 l3 w3 vdd_wb vss_d lane_word_bus
Xwb4 l4 w4 vdd_wb vss_d lane_word_bus
Xwb5 l5 w5 vdd_wb vss_d lane_word_bus
Xwb6 l6 w6 vdd_wb vss_d lane_word_bus
Xwb7 l7 w7 vdd_wb vss_d lane_word_bus
Xdv vck0 vck2 rstb vck1g vck1gb vdd_dv vss_d @div2@
Xrt w0 w1 w2 w3 w4 w5 w6 w7 vck1g r0 r1 r2 r3 r4 r5 r6 r7 vdd_rt vss_d @retime8@
Xsr r0 r1 r2 r3 r4 r5 r6 r7 vck1g vck1gb vck0 vck1 vck2 vck3 s0 s1 s2 s3 vdd_sr vss_d @ser8to4@
@endif@
Xmx s0 s1 s2 s3 vck0 vck1 vck2 vck3 dq_in vdd_mx vss_d @mux4to1@
Xdr dq_in oe_dq odt_dq @bus@ dq_drv vdd_dr vss_d vddq_dr vssq_d @drv@
Xsdr dq_drv dq_pad vssq_d pad_strap

* ---- write DQS: its own clock buffer; DQS_t and DQS_c each a mux, a delay line and a driver ----
Vs_cbs vdd_cbs vdd_d 0
Vs_mxt vdd_mxt vdd_d 0
Vs_mxc vdd_mxc vdd_d 0
Vs_dlt vdd_dlt vdd_d 0
Vs_dlc vdd_dlc vdd_d 0
Xcbs ck0 ck1 ck2 ck3 sck0 sck1 sck2 sck3 vdd_cbs vss_d @clkbuf@
Xmxt qt0 qt1 qt2 qt3 sck0 sck1 sck2 sck3 dqst_in vdd_mxt vss_d @mux4to1@
Xmxc qc0 qc1 qc2 qc3 sck0 sck1 sck2 sck3 dqsc_in vdd_mxc vss_d @mux4to1@
Xdlt dqst_in @wcode@ dqst_dl vdd_dlt vss_d @dly_line@
Xdlc dqsc_in @wcode@ dqsc_dl vdd_dlc vss_d @dly_line@
Xdrt dqst_dl oe_dqs odt_dqs @bus@ dqst_drv vdd_drt vss_d vddq_drt vssq_d @drv@
Xdrc dqsc_dl oe_dqs odt_dqs @bus@ dqsc_drv vdd_drc vss_d vddq_drc vssq_d @drv@
Xsdt dqst_drv dqst_pad vssq_d pad_strap
Xsdc dqsc_drv dqsc_pad vssq_d pad_strap

* ---- aggressors: the two neighbours, and the other 13 lanes as one driver of mult=13 ----
* A driver is predrv and six drv_leg in parallel (spice/drv.sp): the 13 lanes are a predrv of mult=13 and
* legs of mult=78 on the die's VDD and VDDQ, so their gate charge bounces VDD as 13 drivers would.
Xdn1 nb1_in oe_dq odt_dq @bus@ dq1_drv vdd_d vss_d vddq_d vssq_d @drv@
Xdn3 nb3_in oe_dq odt_dq @bus@ dq3_drv vdd_d vss_d vddq_d vssq_d @drv@
Xagg agg_in oe_dq vss_d @bus@ agg_drv vdd_d vss_d vddq_d vssq_d @drv@ mult=13
Xsn1 dq1_drv dq1_pad vssq_d pad_strap
Xsn3 dq3_drv dq3_pad vssq_d pad_strap
Xsag agg_drv agg_pad vssq_d pad_strap lanes=13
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

@if read@
* ---- read path ----
Vs_dlr vdd_dlr vdd_d 0
Xvref vref1 vref2 vref3 vddq_d vssq_d vref
* the read gate, one bit a UI from the gate stream on the four 2 GHz phases, as the write DQS pattern
Xcbg ck0 ck1 ck2 ck3 gck0 gck1 gck2 gck3 vdd_d vss_d @clkbuf@
Xmxg g0 g1 g2 g3 gck0 gck1 gck2 gck3 gate vdd_d vss_d @mux4to1@
* demux reset: the gate carried on a spine like the strobe's and through a copy of the read line at the
* read code, then inverted. Edges still in the line when the gate closes must reach the demuxes, and at
* ss_wire2 the line holds 3.5 UI, so a reset taken from the gate itself cut the odd demux's last load. rst
* thus rises as far after the last edge at the demuxes as the gate closes after it at dqs_rx, at every
* code (doc/failures.md).
Xspg gate gate_sp vdd_d vss_d lane_spine
Xdlg gate_sp @rcode@ gate_d vdd_dlr vss_d @dly_line@
* 2+2 fins into the two demuxes' rst inverters (8 fins)
Nrst_p rst gate_d vdd_d vdd_d pmos_lvt l=20n nfin=2
Nrst_n rst gate_d vss_d vss_d nmos_lvt l=20n nfin=2
Cw_rst rst vss_d {0.3f*wire_x}
* The receivers take the drivers' outputs, where they sit on the die, not the bumps: a high level's ODT
* current drops about 7 mV across the strap at tt.
Xrx dqst_drv dqsc_drv gate rx_out rx_outb vdd_d vss_d @dqs_rx@
* the half byte's read DQS spine; the victim's read line at its far tap
Xsp rx_out rx_sp vdd_d vss_d lane_spine
Xdlr rx_sp @rcode@ rd_ck vdd_dlr vss_d @dly_line@
Xinv rd_ck rd_ckb vdd_d vss_d lane_inv
Xsla dq_drv vref1 rd_ck qa qab vdd_d vss_d @slicer@
Xslb dq_drv vref1 rd_ckb qb qbb vdd_d vss_d @slicer@
Xdma qa rd_ck rst a0 a1 a2 a3 a_ckd vdd_d vss_d @demux@
Xdmb qb rd_ckb rst b0 b1 b2 b3 b_ckd vdd_d vss_d @demux@
* the next stages: the deserializer's flop inputs (about 1 fF each)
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
@endif@

* Current tolerance 100 pA: with ngspice's 1 pA, Newton failed at every step longer than about 0.3 ps
* once the mult=13 aggressor had loaded its codes (doc/failures.md). Every current measured is uA or more.
.option abstol=1e-10
* the channels' T-line breakpoints can fall closer than a step resolves; no KLU (48 times slower here)
.option minbreak=5e-15
* Power-up start (uic) with the supplies, decoupling and references charged: the whole lane's operating
* point needs gmin and source stepping through every latch. Every latch is reset or loaded before use.
.ic v(vdd_b)={vdd} v(vddq_b)={vddq} v(xpkg.d1)={vdd} v(xpkg.q1)={vddq} v(vdd_d)={vdd} v(vddq_d)={vddq}
@ic@
.tran 0.5p @tstop@ 0 @tmax@ uic
* only the vectors that tb/lane.py reads: every node saved held 1.5 GB for a 22 ns run
.save @save@
.control
run
rusage all
set wr_singlescale
set wr_vecnames
@let@
wrdata lane.txt @wrdata@
echo "lane_vdd = $&vdd_c"
echo "lane_vddq = $&vddq_c"
echo "deck_done = 1"
.endc
.end
