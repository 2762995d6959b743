// zqmodel_top: one ZQ calibration of the logic (rtl/zq_top.sv) closed on the real-number model
// (model/zq_afe.sv), for bench zqmodel (tb/zqmodel.py through lofzq/zq_model.py).
//
//   iverilog -g2012 -s zqmodel_top -o zqmodel.vvp rtl/zq_cnt.sv rtl/zq_fsm.sv rtl/zq_top.sv model/*.sv tb/zqmodel_top.sv
//   vvp -n zqmodel.vvp +zq_model=zq_model.txt [+offset_mv=MV] [+aggr_phase_ui=UI] [+aggr=0] [+rzq=OHMS]
//       [+zq_pin=open|short] [+t_en_ns=NS] [+trace]
//
// Word clock 500 MHz, rst_n released at 5 ns, zq_en raised at t_en_ns (20 ns unless given). The run
// ends when done rises, or 2.5 us after enable (a calibration that never ends: done_seen = 0). It
// prints, one 'name = number' a line:
//   pd_code, pu_code          the staged codes when done rose
//   cal_us                    enable (zq_en's rising edge) to done's rising edge
//   zq_open, zq_short, zq_rail, zq_timeout    the logic's flags
//   steps                     comparator decisions taken (clk_cn rising edges)
//   bounce_mv                 peak-to-peak of the die's VDDQ - VSSQ in the aggressors' steady state (over
//                             their 127-bit period, at the package's 5 ps step)
//   droop_mv                  the same of the die's VDDQ against the board's ground
//   done_seen                 1 when done rose
//   model_done                1: the last line; a run without it did not end normally
// +trace adds a line per decision at its clk_cn: 'step TIME_NS pd pu sel_mid chop outp' and, in mV, the
// rings' filtered inputs a and b, the selected vinp and vinn sources, the die's VDDQ and VSSQ (not figures).
// Checks: the staged codes and flags carry no unknown bit once done has risen (else $fatal).

`timescale 1ns / 1ps

module zqmodel_top;

  logic       clk = 1'b0, rst_n = 1'b0, zq_en = 1'b0;
  logic       clk_cn, outp, step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi, busy, done;
  logic [5:0] rep_pd, rep_pu, pd_code, pu_code;
  logic       zq_open, zq_short, zq_rail, zq_timeout;

  zq_top u_top (.*);
  zq_afe u_afe (.*);

  always #1 clk = ~clk;  // 500 MHz

  real t_en_ns = 20.0, t_en, t_done;
  int  steps = 0;
  bit  trace = 1'b0;

  always @(posedge clk_cn) begin
    steps++;
    if (trace)
      $display("step %.3f %0d %0d %0d %0d %0d %.3f %.3f %.3f %.3f %.3f %.3f", $realtime, rep_pd, rep_pu, sel_mid,
               chop, outp, 1e3 * u_afe.v_inp, 1e3 * u_afe.v_inn, 1e3 * u_afe.v_src_p, 1e3 * u_afe.v_src_n,
               1e3 * u_afe.v_vddq, 1e3 * u_afe.v_vssq);
  end

  initial begin
    if ($value$plusargs("t_en_ns=%f", t_en_ns)) ;
    if ($test$plusargs("trace")) trace = 1'b1;
    #5 rst_n = 1'b1;
    #(t_en_ns - 5.0);
    @(negedge clk) zq_en = 1'b1;
    t_en = $realtime;
    fork
      @(posedge done);
      #2500;
    join_any
    disable fork;
    t_done = $realtime;
    if (done === 1'b1 && (^{pd_code, pu_code, zq_open, zq_short, zq_rail, zq_timeout}) === 1'bx)
      $fatal(1, "zqmodel_top: unknown bits in the codes or flags after done: pd %b pu %b open %b short %b rail %b timeout %b",
             pd_code, pu_code, zq_open, zq_short, zq_rail, zq_timeout);
    $display("pd_code = %0d", pd_code);
    $display("pu_code = %0d", pu_code);
    $display("cal_us = %.6f", (t_done - t_en) * 1e-3);
    $display("zq_open = %0d", zq_open);
    $display("zq_short = %0d", zq_short);
    $display("zq_rail = %0d", zq_rail);
    $display("zq_timeout = %0d", zq_timeout);
    $display("steps = %0d", steps);
    $display("bounce_mv = %.4f", u_afe.u_pkg.bounce_pp_mv);
    $display("droop_mv = %.4f", u_afe.u_pkg.droop_pp_mv);
    $display("done_seen = %0d", done === 1'b1);
    $display("model_done = 1");
    $finish;
  end

endmodule
