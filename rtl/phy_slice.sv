// phy_slice: the logic of the slice, two bytes of eight DQ lanes and one DQS pair each, with one register
// block and one ZQ sequencer. Every lane is a dq_lane and every byte's control a byte_ctl, instanced here
// directly so that the flow places eighteen macros under this top. A divider of the top's own on ck1g,
// in step with the lanes' dividers and through the gate below, is the 500 MHz word clock of every level,
// and each byte's training results load into that byte's own register fields when its train ends.

`timescale 1ns / 1ps

module phy_slice #(
    parameter int NB = 8  // DQ lanes a byte
) (
    input  logic                   ck1g,         // 1 GHz from div2, in step in every lane
    input  logic                   rst_n,        // active low, released synchronously to ck1g
    output logic                   clk_w,        // 500 MHz word clock
    output logic                   rst_w_n,      // reset of the word-clock domain
    // APB (word clock)
    input  logic                   psel,
    input  logic                   penable,
    input  logic                   pwrite,
    input  logic [7:0]             paddr,
    input  logic [31:0]            pwdata,
    output logic [31:0]            prdata,
    output logic                   pready,
    output logic                   pslverr,
    // controller (word clock)
    input  logic                   wr_en,        // a write word this clock: write DQS toggles
    input  logic                   wr_prbs,      // send each lane's PRBS7 instead of wr_data
    input  logic                   prbs_load,    // reload the generators' seed
    input  logic [2*NB-1:0][15:0]  wr_data,
    input  logic                   rd_cmd,       // a read starts: the gate streams follow
    output logic [2*NB-1:0]        rd_valid,
    output logic [2*NB-1:0][15:0]  rd_data,
    output logic [2*NB-1:0]        rd_ovf,
    output logic [2*NB-1:0]        prbs_lock,
    input  logic [1:0]             train_start,  // per byte
    output logic [1:0]             train_busy,
    output logic [1:0]             train_done,
    output logic [1:0]             train_fail,
    output logic [1:0]             tr_rd_cmd,    // train's read and write commands to the DRAM
    output logic [1:0][1:0]        tr_rd_mode,
    output logic [1:0]             tr_wr_cmd,
    input  logic [1:0]             oe_dq,
    input  logic [1:0]             odt_dq,
    input  logic [1:0]             oe_dqs,
    input  logic [1:0]             odt_dqs,
    output logic [1:0]             code_ld,
    output logic [1:0]             code_hold,
    output logic [5:0]             stg_pd,
    output logic [5:0]             stg_pu,
    // write path (ck1g)
    output logic [2*NB-1:0][7:0]   dq_q,         // to each lane's retime8
    output logic [1:0][7:0]        dqs_q,        // write DQS
    output logic [1:0][7:0]        gate_q,       // read gate enable
    output logic [1:0][5:0]        wdqs_code,    // write-DQS delay lines
    output logic [2*NB-1:0][5:0]   dq_dly,       // read delay lines
    // read path (strobe domain)
    input  logic [1:0]             dqs,          // gated read strobe from each byte's dqs_rx
    input  logic [1:0]             gate,         // gate enable as dqs_rx receives it
    input  logic [2*NB-1:0]        rd_rst,       // each lane's demux reset, high while its gate is closed
    input  logic [2*NB-1:0]        rd_wclk,      // each lane's demux load clock
    input  logic [2*NB-1:0][7:0]   rd_byte,
    // ZQ (tdcmp, zq_mux and replicas)
    input  logic                   clk_cn,
    input  logic                   outp,
    output logic                   step_clk,
    output logic                   cmp_rst_n,
    output logic                   chop,
    output logic                   sel_mid,
    output logic                   sel_lo,
    output logic                   sel_hi,
    output logic [5:0]             rep_pd,
    output logic [5:0]             rep_pu
);

  localparam int NL = 2 * NB;

  // word clock
  logic [NL-1:0] div_clk, div_rst_n;

  // The word clock has a divider of its own on ck1g, so that its lag behind ck1g holds no lane's clock
  // tree. A copy of the lanes' retimed reset releases it on the same ck1g edge as theirs, so it runs in
  // step with every lane's divider. It leaves through a gate, so that the flow's generated clock sits on
  // a gate's output and not on the divider's.
  logic word_en, word_ph;
  always_ff @(posedge ck1g or negedge rst_n) begin
    if (!rst_n) word_en <= 1'b0;
    else        word_en <= 1'b1;
  end

  always_ff @(posedge ck1g or negedge word_en) begin
    if (!word_en) word_ph <= 1'b0;
    else          word_ph <= ~word_ph;
  end

  (* keep *) logic clk_word;
  assign clk_word = word_ph & word_en;
  assign clk_w    = clk_word;
  assign rst_w_n  = div_rst_n[0];

  // registers
  logic             zq_en, zq_busy, zq_done, zq_open, zq_short, zq_rail, zq_timeout;
  logic [5:0]       zq_pd_code, zq_pu_code;
  logic [NL-1:0][5:0] reg_dq_dly, res_dq_dly;
  logic [NL-1:0][3:0] reg_dq_uioff, res_dq_uioff;
  logic [1:0][5:0]  reg_wdqs_trim, res_wdqs_trim;
  logic [1:0][2:0]  reg_wdqs_launch, reg_wdq_launch, res_wdqs_launch, res_wdq_launch;
  logic [1:0][7:0]  reg_gate_open, reg_gate_close, res_gate_open, res_gate_close;
  logic [1:0]       res_load;

  regs u_regs (
      .clk(clk_word), .rst_n(rst_w_n),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .zq_en(zq_en), .zq_busy(zq_busy), .zq_done(zq_done), .zq_open(zq_open), .zq_short(zq_short),
      .zq_rail(zq_rail), .zq_timeout(zq_timeout), .zq_pd_code(zq_pd_code), .zq_pu_code(zq_pu_code),
      .oe_dq(oe_dq), .odt_dq(odt_dq), .oe_dqs(oe_dqs), .odt_dqs(odt_dqs),
      .code_ld(code_ld), .code_hold(code_hold), .stg_pd(stg_pd), .stg_pu(stg_pu),
      .dq_dly(reg_dq_dly), .dq_uioff(reg_dq_uioff), .wdqs_trim(reg_wdqs_trim),
      .wdqs_launch(reg_wdqs_launch), .wdq_launch(reg_wdq_launch),
      .gate_open(reg_gate_open), .gate_close(reg_gate_close),
      .res_load(res_load), .res_dq_dly(res_dq_dly), .res_dq_uioff(res_dq_uioff),
      .res_wdqs_trim(res_wdqs_trim), .res_wdqs_launch(res_wdqs_launch), .res_wdq_launch(res_wdq_launch),
      .res_gate_open(res_gate_open), .res_gate_close(res_gate_close)
  );

  // bytes
  for (genvar y = 0; y < 2; y++) begin : g_byte
    logic [15:0]         train_word;
    logic [NB-1:0]       chk_seed, chk_err_valid;
    logic [NB-1:0][4:0]  chk_err_word;
    logic [NB-1:0][3:0]  dq_uioff;
    logic [2:0]          wdq_launch;

    byte_ctl #(.NB(NB)) u_ctl (
        .ck1g(ck1g), .rst_n(rst_n), .clk_w(clk_word), .rst_w_n(rst_w_n),
        .train_start(train_start[y]), .train_busy(train_busy[y]), .train_done(train_done[y]),
        .train_fail(train_fail[y]), .tr_rd_cmd(tr_rd_cmd[y]), .tr_rd_mode(tr_rd_mode[y]),
        .tr_wr_cmd(tr_wr_cmd[y]), .rd_cmd(rd_cmd), .wr_en(wr_en),
        .train_word(train_word), .chk_seed(chk_seed),
        .rd_valid(rd_valid[NB*y +: NB]), .rd_data(rd_data[NB*y +: NB]),
        .chk_err_valid(chk_err_valid), .chk_err_word(chk_err_word),
        .dq_uioff(dq_uioff), .wdq_launch(wdq_launch),
        .res_load(res_load[y]), .res_gate_open(res_gate_open[y]), .res_gate_close(res_gate_close[y]),
        .res_dq_dly(res_dq_dly[NB*y +: NB]), .res_dq_uioff(res_dq_uioff[NB*y +: NB]),
        .res_wdqs_trim(res_wdqs_trim[y]), .res_wdqs_launch(res_wdqs_launch[y]),
        .res_wdq_launch(res_wdq_launch[y]),
        .reg_gate_open(reg_gate_open[y]), .reg_gate_close(reg_gate_close[y]),
        .reg_dq_dly(reg_dq_dly[NB*y +: NB]), .reg_dq_uioff(reg_dq_uioff[NB*y +: NB]),
        .reg_wdqs_trim(reg_wdqs_trim[y]), .reg_wdqs_launch(reg_wdqs_launch[y]),
        .reg_wdq_launch(reg_wdq_launch[y]),
        .dq_dly(dq_dly[NB*y +: NB]), .wdqs_code(wdqs_code[y]), .dqs_q(dqs_q[y]), .gate_q(gate_q[y]),
        .dqs(dqs[y]), .gate(gate[y])
    );

    for (genvar b = 0; b < NB; b++) begin : g_lane
      localparam int L = NB * y + b;

      dq_lane u_lane (
          .ck1g(ck1g), .rst_n(rst_n), .div_clk(div_clk[L]), .div_rst_n(div_rst_n[L]),
          .clk_w(clk_word), .rst_w_n(rst_w_n),
          .train_busy(train_busy[y]), .train_word(train_word), .wr_prbs(wr_prbs), .prbs_load(prbs_load),
          .wr_data(wr_data[L]), .wdq_launch(wdq_launch), .dq_q(dq_q[L]),
          .rd_wclk(rd_wclk[L]), .rd_rst(rd_rst[L]), .rd_byte(rd_byte[L]), .dq_uioff(dq_uioff[b]),
          .rd_valid(rd_valid[L]), .rd_data(rd_data[L]), .rd_ovf(rd_ovf[L]),
          .chk_seed(chk_seed[b]), .prbs_lock(prbs_lock[L]), .chk_err_valid(chk_err_valid[b]),
          .chk_err_word(chk_err_word[b])
      );
    end
  end

  // ZQ
  zq_top u_zq (
      .clk(clk_word), .rst_n(rst_w_n), .zq_en(zq_en), .clk_cn(clk_cn), .outp(outp),
      .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .sel_mid(sel_mid), .sel_lo(sel_lo),
      .sel_hi(sel_hi), .rep_pd(rep_pd), .rep_pu(rep_pu), .busy(zq_busy), .done(zq_done),
      .pd_code(zq_pd_code), .pu_code(zq_pu_code), .zq_open(zq_open), .zq_short(zq_short),
      .zq_rail(zq_rail), .zq_timeout(zq_timeout)
  );

endmodule
