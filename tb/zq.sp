zq: ZQ calibration closed on the transistor comparator, replicas and input selects, logic in Icarus, VDDQ bouncing under 15 drivers
* The logic runs in Icarus through d_cosim inside tb/zq_replay.sv, compiled by tb/zq.py; the run stops at done.
* aggr = 0 turns the aggressors off (tb/zq.py then cuts their section out).
.param aggr=1
.param t_en=10n
* the die's VDDQ - VSSQ bounce is measured from t_en, or from t_meas when that is later (tb/zq.py's pull-up
* run, whose aggressors start late)
.param t_meas=0
.csparam t_meas_c = {max(t_en, t_meas)}
.csparam vdd_c = {vdd}
.csparam t_en_c = {t_en}

* ---- supplies: board sources, package and on-die decoupling (bench/pkg.sp) ----
.include bench/pkg.sp
Vqb vddq_b 0 {vddq}
Vdb vdd_b 0 {vdd}
Xpkg vddq_b 0 vdd_b 0 vddq vssq vdd vss pkg

* ---- the ZQ pin: RZQ (off chip, to the board's VDDQ), pad and ESD 200 fF on die ----
Rzq zq vddq_b {rzq}
Czq zq vssq {200f*cfac}

* ---- the IP: references, replicas, selects, comparator ----
.include spice/zq_replica.sp
.include spice/tdcmp.sp
Xref r1 r2 r3 vddq vssq vref
Xrep pd0 pd1 pd2 pd3 pd4 pd5 pu0 pu1 pu2 pu3 pu4 pu5 zq mid vdd vss vddq vssq zq_replica
Xmux zq mid selmid r1 r2 r3 rlo rhi vinp vinn vdd vss zq_mux
Xcmp vinp vinn chop stepclk cmprstb outp clk_cn vdd vss tdcmp

* ---- aggressor: begin (tb/zq.py cuts from here to 'aggressor: end' when aggr = 0) ----
* ---- 15 aggressor drivers in phase on a PRBS7 at 8 Gb/s, each into 40 ohm at its far end ----
* One drv_leg at code 22 switches 240 ohm and a sixth of the pad; F sources copy its VDDQ and VSSQ currents
* 89 more times onto the die (15 drivers x 6 legs). The pad capacitance must return into avs, inside the
* copied branch: outside it the copied loop was not passive and oscillated near 115 GHz.
* A drv_leg with mult=90 gave the same bounce with 1.8 times the Newton iterations.
Vsq_agg vddq avq 0
Vss_agg avs vssq 0
Xagg vss ain ain vss ain vss ain vss ainb ainb vss ainb vss ainb apad avq avs drv_leg
Raload apad 0 240
Caload apad avs {200f/6*cfac}
* the other 89 legs' supply currents: drawn from the die's VDDQ, returned into its VSSQ
Fagg_q vddq 0 Vsq_agg {aggr*89}
Fagg_s 0 vssq Vss_agg {aggr*89}
* gate drive: PRBS7 with 20 ps tanh edges through 100 ohm, written by tb/zq.py (gate_drive). A smooth
* source sets no breakpoints; a PWL source with linear ramps took 1.8 times the Newton iterations.
.include zq_aggr.sp
Rain ain_g ain 100
Rainb ainb_g ainb 100
* ---- aggressor: end ----

* ---- the logic: Icarus through d_cosim ----
* the digital sources' control input (a d_osc's frequency control, held at 0 V)
Vgnd_c gnd_c 0 0
* word clock 500 MHz; reset released at 5 ns; enable at t_en
aosc5 gnd_c wclk osc5
.model osc5 d_osc cntl_array=[-1 1] freq_array=[500e6 500e6] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12
Vrst rst_s 0 pwl(0 0 5.1n 0 5.13n {vdd})
Ven en_s 0 pwl(0 0 {t_en} 0 {t_en+30p} {vdd})
ain_bridge [rst_s en_s outp clk_cn] [rst_n zq_en outp_d clk_cn_d] adc_vdd
Alogic [wclk rst_n zq_en clk_cn_d outp_d]
+ [stepclk_d cmprstb_d chop_d selmid_d rlo_d rhi_d rpd5 rpd4 rpd3 rpd2 rpd1 rpd0 rpu5 rpu4 rpu3 rpu2 rpu1 rpu0
+  busy_d done_d spd5 spd4 spd3 spd2 spd1 spd0 spu5 spu4 spu3 spu2 spu1 spu0 open_d short_d rail_d tmo_d] zqlogic
* outputs 100 ps after the logic's clock edge (the default is 1 ns), longer than any time step, so
* d_cosim never has to cut a step short to deliver an output
.model zqlogic d_cosim simulation="ivlng" sim_args=["./zq_top.vvp"] delay=100p
* to the analog: the comparator's inputs through the logic's output cells (lbuf); the selects and codes
* straight into zq_mux and zq_replica, whose own input inverters are the first gates they meet
aout_bridge [stepclk_d cmprstb_d chop_d selmid_d rlo_d rhi_d rpd5 rpd4 rpd3 rpd2 rpd1 rpd0 rpu5 rpu4 rpu3 rpu2 rpu1 rpu0]
+ [stepclk_q cmprstb_q chop_q selmid rlo rhi pd5 pd4 pd3 pd2 pd1 pd0 pu5 pu4 pu3 pu2 pu1 pu0] dac_vdd
Xb_clk stepclk_q stepclk vdd vss lbuf
Xb_rst cmprstb_q cmprstb vdd vss lbuf
Xb_chop chop_q chop vdd vss lbuf
* status for the measurement only (no load on the IP)
astat_bridge [busy_d done_d spd5 spd4 spd3 spd2 spd1 spd0 spu5 spu4 spu3 spu2 spu1 spu0 open_d short_d rail_d tmo_d]
+ [busy done spd5_a spd4_a spd3_a spd2_a spd1_a spd0_a spu5_a spu4_a spu3_a spu2_a spu1_a spu0_a zq_open_a zq_short_a zq_rail_a zq_tmo_a] dac_vdd
.model adc_vdd adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model dac_vdd dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=33p t_fall=33p

* the logic's output cell: the devices of the kit's BUFx2 (2 fins, then 3 fins, regular Vt), without the
* cell's extraction parasitics, which stall ngspice; its wire to the block 0.15 fF
.subckt lbuf a y vdd vss
Nn1 ab a vss vss nmos_rvt l=20n nfin=2
Np1 ab a vdd vdd pmos_rvt l=20n nfin=2
Nn2 y ab vss vss nmos_rvt l=20n nfin=3
Np2 y ab vdd vdd pmos_rvt l=20n nfin=3
Cw_ab ab vss {0.15f*wire_x}
Cw_y y vss {0.15f*wire_x}
.ends lbuf

* Power-up state of the comparator's decision latch: tdc_pd's NOR latch (outp/outn) has no reset and
* keeps the last decision, so the operating point finds it at its metastable point (0.35 V on both
* sides), and the transient then left it there to grow as an alternating error under the trapezoidal
* rule. A latch powers up on one side: outp = 0 is held for the operating point and released at t = 0.
.ic v(outp)=0
* Time step: at most 20 ps, set by the truncation-error control. The default chgtol (1e-14 C) is a hundred
* times a local node's charge here and stopped the deck at its first comparison ("Timestep too small"), so
* chgtol is tightened to 1e-16. 20 ps against 2 ps gave the same decisions and codes step for step.
.option chgtol=1e-16
* ngspice runs this deck at trtol 1 (it cuts trtol to 1 once XSPICE 'A' devices are in). Looser settings
* between comparisons halved the iterations but stalled or stopped the run (doc/failures.md, ZQ loop).
* only what the control block reads
.save v(done) v(selmid) v(stepclk_q) v(vddq) v(vssq) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5)
+ v(pu0) v(pu1) v(pu2) v(pu3) v(pu4) v(pu5) v(spd0_a) v(spd1_a) v(spd2_a) v(spd3_a) v(spd4_a) v(spd5_a)
+ v(spu0_a) v(spu1_a) v(spu2_a) v(spu3_a) v(spu4_a) v(spu5_a) v(zq_open_a) v(zq_short_a) v(zq_rail_a) v(zq_tmo_a)
* The longest calibration ends 1.45 us after enable (rtl/zq_fsm.sv), the time-out 1.9 us after it.
.tran 1n 1.95u 0 20p
.control
* stop once done is well up (0.6 V: above half of VDD at every corner), so its half-way crossing is in the data;
* tb/zq.py's pull-down run also stops once sel_mid is up (the next line, which it adds)
stop when v(done) > 0.6
* @stop_mid@
run
* the run's time points, Newton iterations and analysis time, for the CPU per simulated ns
rusage traniter tranpoints accept rejected trantime
let t_end = time[length(time)-1]
let half = vdd_c/2
let last = length(time) - 1
* done: enable to done, and the run's end for the bounce; a run stopped at sel_mid prints done = 0
let done_up = v(done)[last] gt half
let t_done = t_end
if done_up
  meas tran t_done when v(done)=half rise=1
  let cal_us = (t_done - t_en_c)*1e6
  echo "cal_us = $&cal_us"
end
* the pull-up loop's start: sel_mid's first rise, when it came
let mid_max = vecmax(v(selmid))
if mid_max > half
  meas tran t_mid when v(selmid)=half rise=1
  echo "t_mid = $&t_mid"
end
let pd_code = (v(spd0_a)[last] gt half) + 2*(v(spd1_a)[last] gt half) + 4*(v(spd2_a)[last] gt half) + 8*(v(spd3_a)[last] gt half) + 16*(v(spd4_a)[last] gt half) + 32*(v(spd5_a)[last] gt half)
let pu_code = (v(spu0_a)[last] gt half) + 2*(v(spu1_a)[last] gt half) + 4*(v(spu2_a)[last] gt half) + 8*(v(spu3_a)[last] gt half) + 16*(v(spu4_a)[last] gt half) + 32*(v(spu5_a)[last] gt half)
* the live codes at the replicas when the run stopped
let live_pd_code = (v(pd0)[last] gt half) + 2*(v(pd1)[last] gt half) + 4*(v(pd2)[last] gt half) + 8*(v(pd3)[last] gt half) + 16*(v(pd4)[last] gt half) + 32*(v(pd5)[last] gt half)
let live_pu_code = (v(pu0)[last] gt half) + 2*(v(pu1)[last] gt half) + 4*(v(pu2)[last] gt half) + 8*(v(pu3)[last] gt half) + 16*(v(pu4)[last] gt half) + 32*(v(pu5)[last] gt half)
let zq_open = v(zq_open_a)[last] gt half
let zq_short = v(zq_short_a)[last] gt half
let zq_rail = v(zq_rail_a)[last] gt half
let zq_timeout = v(zq_tmo_a)[last] gt half
let vq_die = v(vddq) - v(vssq)
meas tran vddq_pp pp vq_die from=$&t_meas_c to=$&t_done
let vddq_bounce_mv = vddq_pp*1e3
echo "t_en = $&t_en_c"
echo "t_end = $&t_end"
echo "done = $&done_up"
echo "pd_code = $&pd_code"
echo "pu_code = $&pu_code"
echo "live_pd_code = $&live_pd_code"
echo "live_pu_code = $&live_pu_code"
echo "zq_open = $&zq_open"
echo "zq_short = $&zq_short"
echo "zq_rail = $&zq_rail"
echo "zq_timeout = $&zq_timeout"
echo "vddq_bounce_mv = $&vddq_bounce_mv"
* enable to the open flag, measured only when the flag is up: zq_fsm raises it with done, on the same clock,
* so its half-way crossing is in the data (the 1 ns trace below stops short of it)
if zq_open
  meas tran t_open when v(zq_open_a)=half rise=1
  let open_us = (t_open - t_en_c)*1e6
  echo "open_us = $&open_us"
end
* the per-step trace for tb/zq.py: the comparator's clock and the live codes on a 1 ns grid
linearize v(stepclk_q) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pu0) v(pu1) v(pu2) v(pu3) v(pu4) v(pu5)
set wr_singlescale
set wr_vecnames
wrdata zq_trace.txt v(stepclk_q) v(pd0) v(pd1) v(pd2) v(pd3) v(pd4) v(pd5) v(pu0) v(pu1) v(pu2) v(pu3) v(pu4) v(pu5)
echo "deck_done = 1"
.endc
.end
