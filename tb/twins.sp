* Behavioural twins of the lane's blocks, for bring-up only: BLOCK_twin has the exact port list of
* spice/BLOCK.sp and does what the block is specified to do (architecture section 3), with B-sources,
* XSPICE gates and ideal T-line delays. They let the bench (sources, channel, package, DRAM capture, bit
* compare, eye and energy) be proven before the transistor blocks exist; tb/lane.py swaps each twin for
* its block one at a time (LANE_TWINS). No twin stands in the lane proper.
*
* Conventions of the twins:
* - Logic inputs are read against 0.35 V (VDD/2 at tt) by adc_bridge; internal logic levels are 0 / 1 V.
* - Every output comes from tw_out, a push-pull stage whose on-resistance draws its load's charge from
*   the twin's vdd pin and dumps it into vss, so a twin's supply current is that of a CMOS output
*   driving the real next stage (internal switching is not counted).
* - XSPICE delays are all set (their default is 1 ns); adc_bridge adds up to one time step of jitter.

.func tw_sw(a) {0.5*(1+tanh(30*(a)))}
.func gl(a) {(a)/0.7}

.model tw_adc adc_bridge (in_low=0.3 in_high=0.4 rise_delay=1p fall_delay=1p)
.model tw_adc1 adc_bridge (in_low=0.45 in_high=0.55 rise_delay=1p fall_delay=1p)
.model tw_dac dac_bridge (out_low=0 out_high=1 out_undef=0.5 input_load=1e-15 t_rise=4p t_fall=4p)
.model tw_ff d_dff (clk_delay=8p set_delay=5p reset_delay=5p ic=0 rise_delay=2p fall_delay=2p)
.model tw_lat d_dlatch (data_delay=3p enable_delay=3p set_delay=3p reset_delay=3p ic=0 rise_delay=2p fall_delay=2p)
.model tw_and d_and (rise_delay=3p fall_delay=3p)
.model tw_or d_or (rise_delay=3p fall_delay=3p)
.model tw_inv d_inverter (rise_delay=3p fall_delay=3p)
.model tw_xor d_xor (rise_delay=3p fall_delay=3p)

* Output stage: x is a logic level 0..1 V, followed through a time constant tau (the edge of the stage's
* own gate). The two halves conduct xf / r to vdd and (1 - xf) / r to vss, so the output follows
* vss + xf (vdd - vss) through r, charging its load from vdd (with the crowbar current of a CMOS stage
* while it switches).
.subckt tw_out x out vdd vss r=1k tau=8p
Rx x xf 1k
Cx xf 0 {tau/1k}
Bup vdd out i = (v(vdd)-v(out))/{r}*v(xf)
Bdn out vss i = (v(out)-v(vss))/{r}*(1-v(xf))
Cw out vss {0.15f*wire_x}
.ends tw_out

* Output stage with an inverting input, for complementary outputs from one logic node.
.subckt tw_outb x out vdd vss r=1k tau=8p
Bi xi 0 v = 1-v(x)
Xo xi out vdd vss tw_out r={r} tau={tau}
.ends tw_outb

* ---------------------------------------------------------------------------------------------------
* clkbuf: co_i = ci_i buffered, about 8 ps, 20-80% about 12 ps into 10 fF.
.subckt clkbuf_twin ci0 ci1 ci2 ci3 co0 co1 co2 co3 vdd vss
Ci0 ci0 vss 1f
Ci1 ci1 vss 1f
Ci2 ci2 vss 1f
Ci3 ci3 vss 1f
B0 x0 0 v = tw_sw(v(ci0,vss)-0.5*v(vdd,vss))
B1 x1 0 v = tw_sw(v(ci1,vss)-0.5*v(vdd,vss))
B2 x2 0 v = tw_sw(v(ci2,vss)-0.5*v(vdd,vss))
B3 x3 0 v = tw_sw(v(ci3,vss)-0.5*v(vdd,vss))
Xo0 x0 co0 vdd vss tw_out r=500 tau=4p
Xo1 x1 co1 vdd vss tw_out r=500 tau=4p
Xo2 x2 co2 vdd vss tw_out r=500 tau=4p
Xo3 x3 co3 vdd vss tw_out r=500 tau=4p
.ends clkbuf_twin

* ---------------------------------------------------------------------------------------------------
* div2: ck1g toggles on each rising edge of ck; rstb (active low) is retimed on ck, so every lane leaves
* reset on the same 2 GHz edge and ck1g first rises one ck period after the edge that retimes rstb high.
.subckt div2_twin ck ckb rstb ck1g ck1gb vdd vss
Cck ck vss 1f
Cckb ckb vss 1f
Crst rstb vss 1f
Aadc [ck rstb] [dck drstb] tw_adc
Async drstb dck NULL NULL rsync NULL tw_ff
Arst rsync rst tw_inv
Atog qn dck NULL rst q qn tw_ff
Adac [q] [x] tw_dac
Xo x ck1g vdd vss tw_out r=1k
Xob x ck1gb vdd vss tw_outb r=1k
.ends div2_twin

* ---------------------------------------------------------------------------------------------------
* retime8: q_i = d_i on the rising edge of ck (the lane's 1 GHz clock).
.subckt retime8_twin d0 d1 d2 d3 d4 d5 d6 d7 ck q0 q1 q2 q3 q4 q5 q6 q7 vdd vss
Cd0 d0 vss 1f
Cd1 d1 vss 1f
Cd2 d2 vss 1f
Cd3 d3 vss 1f
Cd4 d4 vss 1f
Cd5 d5 vss 1f
Cd6 d6 vss 1f
Cd7 d7 vss 1f
Cck ck vss 2f
Aadc [d0 d1 d2 d3 d4 d5 d6 d7 ck] [e0 e1 e2 e3 e4 e5 e6 e7 dck] tw_adc
A0 e0 dck NULL NULL r0 NULL tw_ff
A1 e1 dck NULL NULL r1 NULL tw_ff
A2 e2 dck NULL NULL r2 NULL tw_ff
A3 e3 dck NULL NULL r3 NULL tw_ff
A4 e4 dck NULL NULL r4 NULL tw_ff
A5 e5 dck NULL NULL r5 NULL tw_ff
A6 e6 dck NULL NULL r6 NULL tw_ff
A7 e7 dck NULL NULL r7 NULL tw_ff
Adac [r0 r1 r2 r3 r4 r5 r6 r7] [x0 x1 x2 x3 x4 x5 x6 x7] tw_dac
Xo0 x0 q0 vdd vss tw_out
Xo1 x1 q1 vdd vss tw_out
Xo2 x2 q2 vdd vss tw_out
Xo3 x3 q3 vdd vss tw_out
Xo4 x4 q4 vdd vss tw_out
Xo5 x5 q5 vdd vss tw_out
Xo6 x6 q6 vdd vss tw_out
Xo7 x7 q7 vdd vss tw_out
.ends retime8_twin

* ---------------------------------------------------------------------------------------------------
* ser8to4: q_i carries d_i then d_(i+4), each retimed on ck_(i+2) so that it changes 250 ps before its
* mux window (DR-5). From a ck1g rising edge (t = 0, with ck0), at which retime8 launches a word:
* q0..q3 take d0..d3 at 250, 375, 500, 625 ps; u4..u7 hold d4..d7 from ck1gb (500 ps), and q0..q3 take
* them at 750, 875, 1000, 1125 ps. q0 and q1 choose by ck1g itself; q2 and q3, which sample at ck1g's
* own edges, by s = ck1g retimed on ck3. Serial order at the mux: d0..d7 in the 8 UI from 500 ps.
.subckt ser8to4_twin d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck0 ck1 ck2 ck3 q0 q1 q2 q3 vdd vss
Cd0 d0 vss 1f
Cd1 d1 vss 1f
Cd2 d2 vss 1f
Cd3 d3 vss 1f
Cd4 d4 vss 1f
Cd5 d5 vss 1f
Cd6 d6 vss 1f
Cd7 d7 vss 1f
Cc0 ck1g vss 2f
Cc1 ck1gb vss 1f
Ck0 ck0 vss 1f
Ck1 ck1 vss 1f
Ck2 ck2 vss 1f
Ck3 ck3 vss 1f
Aadc [d0 d1 d2 d3 d4 d5 d6 d7 ck1g ck1gb ck0 ck1 ck2 ck3] [e0 e1 e2 e3 e4 e5 e6 e7 g gb c0 c1 c2 c3] tw_adc
Au4 e4 gb NULL NULL u4 NULL tw_ff
Au5 e5 gb NULL NULL u5 NULL tw_ff
Au6 e6 gb NULL NULL u6 NULL tw_ff
Au7 e7 gb NULL NULL u7 NULL tw_ff
As g c3 NULL NULL s sn tw_ff
Agn g gn tw_inv
* 2:1 selects: m0 = g ? d0 : u4, m1 = g ? d1 : u5, m2 = s ? d2 : u6, m3 = s ? d3 : u7
Aa0 [g e0] a0 tw_and
Ab0 [gn u4] b0 tw_and
Am0 [a0 b0] m0 tw_or
Aa1 [g e1] a1 tw_and
Ab1 [gn u5] b1 tw_and
Am1 [a1 b1] m1 tw_or
Aa2 [s e2] a2 tw_and
Ab2 [sn u6] b2 tw_and
Am2 [a2 b2] m2 tw_or
Aa3 [s e3] a3 tw_and
Ab3 [sn u7] b3 tw_and
Am3 [a3 b3] m3 tw_or
Aq0 m0 c2 NULL NULL r0 NULL tw_ff
Aq1 m1 c3 NULL NULL r1 NULL tw_ff
Aq2 m2 c0 NULL NULL r2 NULL tw_ff
Aq3 m3 c1 NULL NULL r3 NULL tw_ff
Adac [r0 r1 r2 r3] [x0 x1 x2 x3] tw_dac
Xo0 x0 q0 vdd vss tw_out
Xo1 x1 q1 vdd vss tw_out
Xo2 x2 q2 vdd vss tw_out
Xo3 x3 q3 vdd vss tw_out
.ends ser8to4_twin

* ---------------------------------------------------------------------------------------------------
* mux4to1: out = d_i in window i = ck_i & ck_(i+3), 125 ps each, i*125 ps after ck0 rises.
.subckt mux4to1_twin d0 d1 d2 d3 ck0 ck1 ck2 ck3 out vdd vss
Cd0 d0 vss 1f
Cd1 d1 vss 1f
Cd2 d2 vss 1f
Cd3 d3 vss 1f
Ck0 ck0 vss 2f
Ck1 ck1 vss 2f
Ck2 ck2 vss 2f
Ck3 ck3 vss 2f
Bx x 0 v = tw_sw(v(d0,vss)-0.5*v(vdd,vss))*tw_sw(v(ck0,vss)-0.5*v(vdd,vss))*tw_sw(v(ck3,vss)-0.5*v(vdd,vss))
+ + tw_sw(v(d1,vss)-0.5*v(vdd,vss))*tw_sw(v(ck1,vss)-0.5*v(vdd,vss))*tw_sw(v(ck0,vss)-0.5*v(vdd,vss))
+ + tw_sw(v(d2,vss)-0.5*v(vdd,vss))*tw_sw(v(ck2,vss)-0.5*v(vdd,vss))*tw_sw(v(ck1,vss)-0.5*v(vdd,vss))
+ + tw_sw(v(d3,vss)-0.5*v(vdd,vss))*tw_sw(v(ck3,vss)-0.5*v(vdd,vss))*tw_sw(v(ck2,vss)-0.5*v(vdd,vss))
Xo x out vdd vss tw_out r=1k tau=5p
.ends mux4to1_twin

* ---------------------------------------------------------------------------------------------------
* codereg: the byte's code register (DR-9): pu/pd are loaded on one rising edge of ck only while ld is high
* and every oe and odt of the byte (oe_dq, odt_dq, oe_dqs, odt_dqs) is low, through a latch-based clock gate
* (no glitch on ck); the outputs drive the byte's code bus, 18 pre-drivers' code inputs and the bus wire
* of spice/codereg.sp (150 fF).
.subckt codereg_twin pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5 ld ck oe_dq odt_dq oe_dqs odt_dqs pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 vdd vss
Cld ld vss 1f
Cck ck vss 1f
Coe oe_dq vss 1f
Codt odt_dq vss 1f
Coes oe_dqs vss 1f
Codts odt_dqs vss 1f
Aadc [oe_dq odt_dq oe_dqs odt_dqs ld ck pu0 pu1 pu2 pu3 pu4 pu5 pd0 pd1 pd2 pd3 pd4 pd5]
+ [doe dodt does dodts dld dck eu0 eu1 eu2 eu3 eu4 eu5 ed0 ed1 ed2 ed3 ed4 ed5] tw_adc
Abusy [doe dodt does dodts] busy tw_or
Aidle busy idle tw_inv
Aen [dld idle] en tw_and
Ackn dck dckn tw_inv
Alat en dckn NULL NULL len NULL tw_lat
Agck [dck len] gck tw_and
Au0 eu0 gck NULL NULL ru0 NULL tw_ff
Au1 eu1 gck NULL NULL ru1 NULL tw_ff
Au2 eu2 gck NULL NULL ru2 NULL tw_ff
Au3 eu3 gck NULL NULL ru3 NULL tw_ff
Au4 eu4 gck NULL NULL ru4 NULL tw_ff
Au5 eu5 gck NULL NULL ru5 NULL tw_ff
Ad0 ed0 gck NULL NULL rd0 NULL tw_ff
Ad1 ed1 gck NULL NULL rd1 NULL tw_ff
Ad2 ed2 gck NULL NULL rd2 NULL tw_ff
Ad3 ed3 gck NULL NULL rd3 NULL tw_ff
Ad4 ed4 gck NULL NULL rd4 NULL tw_ff
Ad5 ed5 gck NULL NULL rd5 NULL tw_ff
Adac [ru0 ru1 ru2 ru3 ru4 ru5 rd0 rd1 rd2 rd3 rd4 rd5] [qu0 qu1 qu2 qu3 qu4 qu5 qd0 qd1 qd2 qd3 qd4 qd5] tw_dac
Xu0 qu0 pc0 vdd vss tw_out r=600 tau=20p
Xu1 qu1 pc1 vdd vss tw_out r=600 tau=20p
Xu2 qu2 pc2 vdd vss tw_out r=600 tau=20p
Xu3 qu3 pc3 vdd vss tw_out r=600 tau=20p
Xu4 qu4 pc4 vdd vss tw_out r=600 tau=20p
Xu5 qu5 pc5 vdd vss tw_out r=600 tau=20p
Xd0 qd0 dc0 vdd vss tw_out r=600 tau=20p
Xd1 qd1 dc1 vdd vss tw_out r=600 tau=20p
Xd2 qd2 dc2 vdd vss tw_out r=600 tau=20p
Xd3 qd3 dc3 vdd vss tw_out r=600 tau=20p
Xd4 qd4 dc4 vdd vss tw_out r=600 tau=20p
Xd5 qd5 dc5 vdd vss tw_out r=600 tau=20p
Cbu0 pc0 vss 150f
Cbu1 pc1 vss 150f
Cbu2 pc2 vss 150f
Cbu3 pc3 vss 150f
Cbu4 pc4 vss 150f
Cbu5 pc5 vss 150f
Cbd0 dc0 vss 150f
Cbd1 dc1 vss 150f
Cbd2 dc2 vss 150f
Cbd3 dc3 vss 150f
Cbd4 dc4 vss 150f
Cbd5 dc5 vss 150f
.ends codereg_twin

* ---------------------------------------------------------------------------------------------------
* Code inputs of predrv_twin and drv_twin: each code bit read as a logic level 0..1 (q = 1 above VDD/2),
* with the gate load of the pre-driver's NAND2 code inputs (2 to 16 fins, 0.06 fF a fin) times mult.
.subckt tw_codes pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5
+ qu0 qu1 qu2 qu3 qu4 qu5 qd0 qd1 qd2 qd3 qd4 qd5 vdd vss mult=1
Cu0 pc0 vss {0.12f*mult}
Cu1 pc1 vss {0.12f*mult}
Cu2 pc2 vss {0.12f*mult}
Cu3 pc3 vss {0.24f*mult}
Cu4 pc4 vss {0.36f*mult}
Cu5 pc5 vss {0.48f*mult}
Cd0 dc0 vss {0.12f*mult}
Cd1 dc1 vss {0.12f*mult}
Cd2 dc2 vss {0.24f*mult}
Cd3 dc3 vss {0.24f*mult}
Cd4 dc4 vss {0.48f*mult}
Cd5 dc5 vss {0.96f*mult}
Bu0 qu0 0 v = tw_sw(v(pc0,vss)-0.5*v(vdd,vss))
Bu1 qu1 0 v = tw_sw(v(pc1,vss)-0.5*v(vdd,vss))
Bu2 qu2 0 v = tw_sw(v(pc2,vss)-0.5*v(vdd,vss))
Bu3 qu3 0 v = tw_sw(v(pc3,vss)-0.5*v(vdd,vss))
Bu4 qu4 0 v = tw_sw(v(pc4,vss)-0.5*v(vdd,vss))
Bu5 qu5 0 v = tw_sw(v(pc5,vss)-0.5*v(vdd,vss))
Bd0 qd0 0 v = tw_sw(v(dc0,vss)-0.5*v(vdd,vss))
Bd1 qd1 0 v = tw_sw(v(dc1,vss)-0.5*v(vdd,vss))
Bd2 qd2 0 v = tw_sw(v(dc2,vss)-0.5*v(vdd,vss))
Bd3 qd3 0 v = tw_sw(v(dc3,vss)-0.5*v(vdd,vss))
Bd4 qd4 0 v = tw_sw(v(dc4,vss)-0.5*v(vdd,vss))
Bd5 qd5 0 v = tw_sw(v(dc5,vss)-0.5*v(vdd,vss))
.ends tw_codes

* ---------------------------------------------------------------------------------------------------
* predrv: gpu_k = in & oe & pc_k, gpu6 = in & oe; gpd_k = ((!in & oe) | odt) & dc_k,
* gpd6 = (!in & oe) | odt; gate drive to VDD, about 20 ps 20-80% into the six legs' gates. The codes are
* static inputs from the byte's code bus (codereg_twin).
* mult: this many pre-drivers in parallel (as in spice/predrv.sp): output stages mult times as strong.
.subckt predrv_twin in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5
+ gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 vdd vss mult=1
Cin in vss {2f*mult}
Xc pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 qu0 qu1 qu2 qu3 qu4 qu5 qd0 qd1 qd2 qd3 qd4 qd5 vdd vss tw_codes mult={mult}
Bu u 0 v = tw_sw(v(in,vss)-0.5*v(vdd,vss))*tw_sw(v(oe,vss)-0.5*v(vdd,vss))
Bd d 0 v = 1-(1-(1-tw_sw(v(in,vss)-0.5*v(vdd,vss)))*tw_sw(v(oe,vss)-0.5*v(vdd,vss)))*(1-tw_sw(v(odt,vss)-0.5*v(vdd,vss)))
Bu0 u0 0 v = v(u)*v(qu0)
Bu1 u1 0 v = v(u)*v(qu1)
Bu2 u2 0 v = v(u)*v(qu2)
Bu3 u3 0 v = v(u)*v(qu3)
Bu4 u4 0 v = v(u)*v(qu4)
Bu5 u5 0 v = v(u)*v(qu5)
Bd0 d0 0 v = v(d)*v(qd0)
Bd1 d1 0 v = v(d)*v(qd1)
Bd2 d2 0 v = v(d)*v(qd2)
Bd3 d3 0 v = v(d)*v(qd3)
Bd4 d4 0 v = v(d)*v(qd4)
Bd5 d5 0 v = v(d)*v(qd5)
Xu0 u0 gpu0 vdd vss tw_out r={600/mult} tau=14p
Xu1 u1 gpu1 vdd vss tw_out r={600/mult} tau=14p
Xu2 u2 gpu2 vdd vss tw_out r={600/mult} tau=14p
Xu3 u3 gpu3 vdd vss tw_out r={600/mult} tau=14p
Xu4 u4 gpu4 vdd vss tw_out r={300/mult} tau=14p
Xu5 u5 gpu5 vdd vss tw_out r={150/mult} tau=14p
Xu6 u gpu6 vdd vss tw_out r={150/mult} tau=14p
Xd0 d0 gpd0 vdd vss tw_out r={600/mult} tau=14p
Xd1 d1 gpd1 vdd vss tw_out r={600/mult} tau=14p
Xd2 d2 gpd2 vdd vss tw_out r={600/mult} tau=14p
Xd3 d3 gpd3 vdd vss tw_out r={600/mult} tau=14p
Xd4 d4 gpd4 vdd vss tw_out r={300/mult} tau=14p
Xd5 d5 gpd5 vdd vss tw_out r={150/mult} tau=14p
Xd6 d gpd6 vdd vss tw_out r={150/mult} tau=14p
.ends predrv_twin

* ---------------------------------------------------------------------------------------------------
* drv_leg: one 240 ohm leg as conductances: base segment g0 plus binary segments g0 (S - 1) / 63 x 2^k,
* span S = G(63) / G(0) = 3.0 pull-up, 2.5 pull-down, 240 ohm at code 24 (DR-2). A segment's conductance
* grows linearly with its gate voltage up to 0.7 V (VDD at tt). Gate capacitance grows with its weight.
* mult: this many legs in parallel (as in spice/drv_leg.sp).
.subckt drv_leg_twin gpu0 gpu1 gpu2 gpu3 gpu4 gpu5 gpu6 gpd0 gpd1 gpd2 gpd3 gpd4 gpd5 gpd6 pad vddq vssq mult=1
.param gu0={mult/240/(1+2.0*24/63)} gus={gu0*2.0/63} gd0={mult/240/(1+1.5*24/63)} gds={gd0*1.5/63}
Cu0 gpu0 vssq {0.2f*mult}
Cu1 gpu1 vssq {0.2f*mult}
Cu2 gpu2 vssq {0.2f*mult}
Cu3 gpu3 vssq {0.4f*mult}
Cu4 gpu4 vssq {0.8f*mult}
Cu5 gpu5 vssq {1.6f*mult}
Cu6 gpu6 vssq {3f*mult}
Cd0 gpd0 vssq {0.2f*mult}
Cd1 gpd1 vssq {0.2f*mult}
Cd2 gpd2 vssq {0.2f*mult}
Cd3 gpd3 vssq {0.4f*mult}
Cd4 gpd4 vssq {0.8f*mult}
Cd5 gpd5 vssq {1.6f*mult}
Cd6 gpd6 vssq {3f*mult}
Bpu vddq pad i = (v(vddq)-v(pad))*({gu0}*gl(v(gpu6,vssq)) + {gus}*(gl(v(gpu0,vssq))
+ + 2*gl(v(gpu1,vssq)) + 4*gl(v(gpu2,vssq)) + 8*gl(v(gpu3,vssq))
+ + 16*gl(v(gpu4,vssq)) + 32*gl(v(gpu5,vssq))))
Bpd pad vssq i = (v(pad)-v(vssq))*({gd0}*gl(v(gpd6,vssq)) + {gds}*(gl(v(gpd0,vssq))
+ + 2*gl(v(gpd1,vssq)) + 4*gl(v(gpd2,vssq)) + 8*gl(v(gpd3,vssq))
+ + 16*gl(v(gpd4,vssq)) + 32*gl(v(gpd5,vssq))))
.ends drv_leg_twin

* ---------------------------------------------------------------------------------------------------
* drv: six legs in parallel, 40 ohm at code 24, as one resistive driver: the pre-driver's gate drive (from
* vdd, 20 ps 20-80% into the six legs' gates, 60 fF a side) and the pad conductances of six drv_leg_twin at
* the codes on its code inputs (static, from the byte's code bus). mult: this many drivers in parallel on
* one pad (as in spice/drv.sp: aggressors that share a pattern, DR-11).
.subckt drv_twin in oe odt pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 pad vdd vss vddq vssq mult=1
.param gu0={6*mult/240/(1+2.0*24/63)} gus={gu0*2.0/63} gd0={6*mult/240/(1+1.5*24/63)} gds={gd0*1.5/63}
Cin in vss {2f*mult}
Xc pc0 pc1 pc2 pc3 pc4 pc5 dc0 dc1 dc2 dc3 dc4 dc5 qu0 qu1 qu2 qu3 qu4 qu5 qd0 qd1 qd2 qd3 qd4 qd5 vdd vss tw_codes mult={mult}
Bu u 0 v = tw_sw(v(in,vss)-0.5*v(vdd,vss))*tw_sw(v(oe,vss)-0.5*v(vdd,vss))
Bd d 0 v = 1-(1-(1-tw_sw(v(in,vss)-0.5*v(vdd,vss)))*tw_sw(v(oe,vss)-0.5*v(vdd,vss)))*(1-tw_sw(v(odt,vss)-0.5*v(vdd,vss)))
Xgu u gu vdd vss tw_out r={200/mult} tau=8p
Xgd d gd vdd vss tw_out r={200/mult} tau=8p
Cgu gu vss {60f*mult}
Cgd gd vss {60f*mult}
Bpu vddq pad i = (v(vddq)-v(pad))*v(gu,vss)/v(vdd,vss)*({gu0} + {gus}*(v(qu0)
+ + 2*v(qu1) + 4*v(qu2) + 8*v(qu3) + 16*v(qu4) + 32*v(qu5)))
Bpd pad vssq i = (v(pad)-v(vssq))*v(gd,vss)/v(vdd,vss)*({gd0} + {gds}*(v(qd0)
+ + 2*v(qd1) + 4*v(qd2) + 8*v(qd3) + 16*v(qd4) + 32*v(qd5)))
.ends drv_twin

* ---------------------------------------------------------------------------------------------------
* dqs_rx: out = (dqs_t > dqs_c) while gate is high, outb its complement; with gate low, out rests low
* and outb high whatever the lines do (DR-8).
.subckt dqs_rx_twin dqs_t dqs_c gate out outb vdd vss
Ct dqs_t vss 2f
Cc dqs_c vss 2f
Cg gate vss 1f
Bx x 0 v = tw_sw(v(gate,vss)-0.5*v(vdd,vss))*0.5*(1+tanh((v(dqs_t)-v(dqs_c))/0.01))
Xo x out vdd vss tw_out r=1k tau=6p
Xob x outb vdd vss tw_outb r=1k tau=6p
.ends dqs_rx_twin

* ---------------------------------------------------------------------------------------------------
* dly_cell: a non-inverting buffer with two switched load units, a (sa high, sab its complement) and b
* (sb, sbb); a unit of weight 1 adds 4 LSB (12 ps at tt), wa and wb scale them (as in spice/dly_cell.sp;
* na and nb, its switches' fins, change nothing here).
.subckt dly_cell_twin in sa sab sb sbb out vdd vss wa=1 wb=1 na=4 nb=4
Cin in vss 1f
Csa sa vss 0.3f
Csab sab vss 0.3f
Csb sb vss 0.3f
Csbb sbb vss 0.3f
Bx x 0 v = tw_sw(v(in,vss)-0.5*v(vdd,vss))
By 0 y i = (v(x)-v(y))/(1k*(1+2.9*({wa}*tw_sw(v(sa,vss)-0.5*v(vdd,vss))+{wb}*tw_sw(v(sb,vss)-0.5*v(vdd,vss)))))
Cy y 0 6f
Xo y out vdd vss tw_out r=1k tau=2p
.ends dly_cell_twin

* ---------------------------------------------------------------------------------------------------
* dly_line: delay = 25 ps + (code x 3 ps) + the output stage; code = c5..c0 binary. Six switched ideal
* delays of 3 ps x 2^k (matched T lines, each output doubled back to the logic level), then 25 ps.
.subckt dly_line_twin in c0 c1 c2 c3 c4 c5 out vdd vss
Cin in vss 2f
Cc0 c0 vss 0.5f
Cc1 c1 vss 0.5f
Cc2 c2 vss 0.5f
Cc3 c3 vss 0.5f
Cc4 c4 vss 0.5f
Cc5 c5 vss 0.5f
Bx0 x0 0 v = tw_sw(v(in,vss)-0.5*v(vdd,vss))
R0 x0 t0 50
T0 t0 0 y0 0 z0=50 td=3p
Rl0 y0 0 50
Bx1 x1 0 v = tw_sw(v(c0,vss)-0.5*v(vdd,vss))*2*v(y0) + (1-tw_sw(v(c0,vss)-0.5*v(vdd,vss)))*v(x0)
R1 x1 t1 50
T1 t1 0 y1 0 z0=50 td=6p
Rl1 y1 0 50
Bx2 x2 0 v = tw_sw(v(c1,vss)-0.5*v(vdd,vss))*2*v(y1) + (1-tw_sw(v(c1,vss)-0.5*v(vdd,vss)))*v(x1)
R2 x2 t2 50
T2 t2 0 y2 0 z0=50 td=12p
Rl2 y2 0 50
Bx3 x3 0 v = tw_sw(v(c2,vss)-0.5*v(vdd,vss))*2*v(y2) + (1-tw_sw(v(c2,vss)-0.5*v(vdd,vss)))*v(x2)
R3 x3 t3 50
T3 t3 0 y3 0 z0=50 td=24p
Rl3 y3 0 50
Bx4 x4 0 v = tw_sw(v(c3,vss)-0.5*v(vdd,vss))*2*v(y3) + (1-tw_sw(v(c3,vss)-0.5*v(vdd,vss)))*v(x3)
R4 x4 t4 50
T4 t4 0 y4 0 z0=50 td=48p
Rl4 y4 0 50
Bx5 x5 0 v = tw_sw(v(c4,vss)-0.5*v(vdd,vss))*2*v(y4) + (1-tw_sw(v(c4,vss)-0.5*v(vdd,vss)))*v(x4)
R5 x5 t5 50
T5 t5 0 y5 0 z0=50 td=96p
Rl5 y5 0 50
Bx6 x6 0 v = tw_sw(v(c5,vss)-0.5*v(vdd,vss))*2*v(y5) + (1-tw_sw(v(c5,vss)-0.5*v(vdd,vss)))*v(x5)
R6 x6 t6 50
T6 t6 0 y6 0 z0=50 td=25p
Rl6 y6 0 50
Bx7 x7 0 v = 2*v(y6)
Xo x7 out vdd vss tw_out r=1k tau=4p
.ends dly_line_twin

* ---------------------------------------------------------------------------------------------------
* slicer: q = (in > vref) decided on the rising edge of ck and held for the period; qb its complement.
.subckt slicer_twin in vref ck q qb vdd vss
Cin in vss 1f
Cvr vref vss 1f
Cck ck vss 2f
Bx x 0 v = 0.5*(1+tanh((v(in)-v(vref))/0.002))
Aadc [x] [dx] tw_adc1
Ack [ck] [dck] tw_adc
Aff dx dck NULL NULL r NULL tw_ff
Adac [r] [y] tw_dac
Xo y q vdd vss tw_out r=1k
Xob y qb vdd vss tw_outb r=1k
.ends slicer_twin

* ---------------------------------------------------------------------------------------------------
* demux: 1:4 of one slicer's output. The slicer decides on ck rising, so the demux takes q on ck falling;
* it is armed by the first ck rising edge after rst falls, so the first decision after the DQS gate opens
* lands in d0 (DR-8), whatever level ck rests at while the gate is closed. ckd rises when a word of four
* is complete and d0..d3 (d0 first in time) change with it; it falls two bits later.
.subckt demux_twin q ck rst d0 d1 d2 d3 ckd vdd vss
Cq q vss 1f
Cck ck vss 2f
Crst rst vss 1f
Aadc [q ck rst] [dq dck drst] tw_adc
Ackn dck dckn tw_inv
Aone drst one tw_inv
Aarm one dck NULL drst armed NULL tw_ff
Anarm armed narm tw_inv
Acr [drst narm] crst tw_or
* shift register on ck falling: s0 the newest bit
As0 dq dckn NULL NULL s0 NULL tw_ff
As1 s0 dckn NULL NULL s1 NULL tw_ff
As2 s1 dckn NULL NULL s2 NULL tw_ff
As3 s2 dckn NULL NULL s3 NULL tw_ff
* two-bit counter of the bits taken since armed: n1 n0
An0 n0b dckn NULL crst n0 n0b tw_ff
Ax1 [n0 n1] t1 tw_xor
An1 t1 dckn NULL crst n1 n1b tw_ff
Ackd n1 wck tw_inv
Ao0 s3 wck NULL NULL o0 NULL tw_ff
Ao1 s2 wck NULL NULL o1 NULL tw_ff
Ao2 s1 wck NULL NULL o2 NULL tw_ff
Ao3 s0 wck NULL NULL o3 NULL tw_ff
Adac [o0 o1 o2 o3 wck] [x0 x1 x2 x3 xk] tw_dac
Xo0 x0 d0 vdd vss tw_out
Xo1 x1 d1 vdd vss tw_out
Xo2 x2 d2 vdd vss tw_out
Xo3 x3 d3 vdd vss tw_out
Xok xk ckd vdd vss tw_out
.ends demux_twin
