// zq_top: the ZQ logic as one module: zq_fsm (word-clock domain) and zq_cnt (CLK_CN domain).
//
// The analog side sees: step_clk and cmp_rst_n to tdcmp (clk, rstb); chop to tdcmp; sel_mid,
// sel_lo, sel_hi to zq_mux; the live codes rep_pd/rep_pu to zq_replica's gate buffers. It gives
// back tdcmp's outp and clk_cn. The staged codes pd_code/pu_code go to the drivers.

`timescale 1ns / 1ps

module zq_top (
    input  logic       clk,        // 500 MHz word clock
    input  logic       rst_n,      // asynchronous reset of the word-clock domain, active low
    input  logic       zq_en,      // a rising edge starts a calibration
    input  logic       clk_cn,     // tdcmp's counter clock
    input  logic       outp,       // tdcmp's decision
    output logic       step_clk,   // tdcmp clk: the ZQ step clock
    output logic       cmp_rst_n,  // tdcmp rstb
    output logic       chop,       // tdcmp chop
    output logic       sel_mid,    // zq_mux: vinp from mid (pull-up loop)
    output logic       sel_lo,     // zq_mux: vinn from VDDQ/4
    output logic       sel_hi,     // zq_mux: vinn from 3 VDDQ/4
    output logic [5:0] rep_pd,     // live pull-down code, to the replicas
    output logic [5:0] rep_pu,     // live pull-up code, to the replica
    output logic       busy,
    output logic       done,
    output logic [5:0] pd_code,    // staged codes, to the drivers
    output logic [5:0] pu_code,
    output logic       zq_open,
    output logic       zq_short,
    output logic       zq_rail,
    output logic       zq_timeout
);

  logic       cn_rst_n;
  logic       done_tgl;
  logic       cnt_open, cnt_short, cnt_rail_pd, cnt_rail_pu;

  zq_cnt u_cnt (
      .clk_cn    (clk_cn),
      .cn_rst_n  (cn_rst_n),
      .outp      (outp),
      .pd_code   (rep_pd),
      .pu_code   (rep_pu),
      .chop      (chop),
      .sel_mid   (sel_mid),
      .sel_lo    (sel_lo),
      .sel_hi    (sel_hi),
      .open_flag (cnt_open),
      .short_flag(cnt_short),
      .rail_pd   (cnt_rail_pd),
      .rail_pu   (cnt_rail_pu),
      .done_tgl  (done_tgl)
  );

  zq_fsm u_fsm (
      .clk        (clk),
      .rst_n      (rst_n),
      .zq_en      (zq_en),
      .done_tgl   (done_tgl),
      .cnt_pd_code(rep_pd),
      .cnt_pu_code(rep_pu),
      .cnt_open   (cnt_open),
      .cnt_short  (cnt_short),
      .cnt_rail_pd(cnt_rail_pd),
      .cnt_rail_pu(cnt_rail_pu),
      .step_clk   (step_clk),
      .cmp_rst_n  (cmp_rst_n),
      .cn_rst_n   (cn_rst_n),
      .busy       (busy),
      .done       (done),
      .pd_code    (pd_code),
      .pu_code    (pu_code),
      .zq_open    (zq_open),
      .zq_short   (zq_short),
      .zq_rail    (zq_rail),
      .zq_timeout (zq_timeout)
  );

endmodule
