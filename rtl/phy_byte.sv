// phy_byte: the logic of one byte, eight DQ lanes and one DQS pair (the slice's sixteen DQ lanes are two
// such bytes, each with its own strobe). Each DQ lane has a ser16to8, a deser and a prbs7; two more
// ser16to8 send the write-DQS pattern and the read gate's stream on the same quarter-rate path as data.
// One train, gate_edges, zq_top and regs serve the byte; lane 0's divider gives the 500 MHz word clock
// of all the word-domain logic, and train's settings drive the lanes while it runs, the registers' after.

`timescale 1ns / 1ps

module phy_byte #(
    parameter int NB = 8  // DQ lanes of the byte
) (
    input  logic                ck1g,        // 1 GHz from div2, in step in every lane
    input  logic                rst_n,       // active low, released synchronously to ck1g
    output logic                clk_w,       // the byte's 500 MHz word clock
    output logic                rst_w_n,     // reset of the word-clock domain
    // APB (word clock)
    input  logic                psel,
    input  logic                penable,
    input  logic                pwrite,
    input  logic [7:0]          paddr,
    input  logic [31:0]         pwdata,
    output logic [31:0]         prdata,
    output logic                pready,
    output logic                pslverr,
    // controller (word clock)
    input  logic                wr_en,       // a write word this clock: write DQS toggles
    input  logic                wr_prbs,     // send each lane's PRBS7 instead of wr_data
    input  logic                prbs_load,   // reload the generators' seed
    input  logic [NB-1:0][15:0] wr_data,
    input  logic                rd_cmd,      // a read starts: the gate stream follows
    output logic [NB-1:0]       rd_valid,
    output logic [NB-1:0][15:0] rd_data,
    output logic [NB-1:0]       rd_ovf,
    output logic [NB-1:0]       prbs_lock,
    input  logic                train_start,
    output logic                train_busy,
    output logic                train_done,
    output logic                train_fail,
    output logic                tr_rd_cmd,   // train's read and write commands to the DRAM
    output logic [1:0]          tr_rd_mode,
    output logic                tr_wr_cmd,
    input  logic                oe_dq,
    input  logic                odt_dq,
    input  logic                oe_dqs,
    input  logic                odt_dqs,
    output logic                code_ld,
    output logic                code_hold,
    output logic [5:0]          stg_pd,
    output logic [5:0]          stg_pu,
    // write path (ck1g)
    output logic [NB-1:0][7:0]  dq_q,        // to each lane's retime8
    output logic [7:0]          dqs_q,       // write DQS
    output logic [7:0]          gate_q,      // read gate enable
    output logic [5:0]          wdqs_code,   // write DQS delay line
    output logic [NB-1:0][5:0]  dq_dly,      // read delay lines
    // read path (strobe domain)
    input  logic                dqs,         // gated read strobe from dqs_rx
    input  logic                gate,        // gate enable as dqs_rx receives it
    input  logic                rd_rst,      // demux reset, high while the gate is closed
    input  logic [NB-1:0]       rd_wclk,     // each lane's demux load clock
    input  logic [NB-1:0][7:0]  rd_byte,
    // ZQ (tdcmp, zq_mux and replicas)
    input  logic                clk_cn,
    input  logic                outp,
    output logic                step_clk,
    output logic                cmp_rst_n,
    output logic                chop,
    output logic                sel_mid,
    output logic                sel_lo,
    output logic                sel_hi,
    output logic [5:0]          rep_pd,
    output logic [5:0]          rep_pu
);

  localparam logic [15:0] DQS_WORD = 16'h5555;  // 1010 on the wire, bit 0 first

  // word clock
  logic [NB+1:0] lane_clk_w, lane_rst_w_n;

  // The word clock leaves lane 0 through a gate (the AND with its own reset, which is high whenever the
  // divider runs), so that the flow's generated clock sits on a gate's output and not on the divider's.
  (* keep *) logic clk_word;
  assign clk_word = lane_clk_w[0] & lane_rst_w_n[0];
  assign clk_w    = clk_word;
  assign rst_w_n  = lane_rst_w_n[0];

  // train
  logic [15:0]          tr_gate_word, tr_wr_word;
  logic [6:0]           gate_edges;
  logic                 gate_edges_valid;
  logic [NB-1:0]        chk_seed, chk_err_valid;
  logic [NB-1:0][4:0]   chk_err_word;
  logic [3:0]           step_fail;
  logic                 tr_timeout;
  logic [7:0]           tr_gate_open, tr_gate_close;
  logic [NB-1:0][5:0]   tr_dq_dly;
  logic [NB-1:0][3:0]   tr_dq_uioff;
  logic [5:0]           tr_wdqs_trim;
  logic [2:0]           tr_wdqs_launch, tr_wdq_launch;

  train #(.NB(NB)) u_train (
      .clk(clk_word), .rst_n(rst_w_n), .start(train_start),
      .busy(train_busy), .done(train_done), .res_load(), .step_done(), .step_fail(step_fail),
      .timeout(tr_timeout), .off_fail(), .win_flag(), .win_edge(), .wr_edge(),
      .rd_cmd(tr_rd_cmd), .rd_mode(tr_rd_mode), .gate_word(tr_gate_word),
      .gate_edges_valid(gate_edges_valid), .gate_edges(gate_edges),
      .rvalid(rd_valid), .rdata(rd_data),
      .chk_seed(chk_seed), .chk_err_valid(chk_err_valid), .chk_err_word(chk_err_word),
      .wr_cmd(tr_wr_cmd), .wr_word(tr_wr_word),
      .gate_open(tr_gate_open), .gate_close(tr_gate_close), .dq_dly(tr_dq_dly), .dq_uioff(tr_dq_uioff),
      .wdqs_trim(tr_wdqs_trim), .wdqs_launch(tr_wdqs_launch), .wdq_launch(tr_wdq_launch)
  );

  assign train_fail = (|step_fail) | tr_timeout;

  // registers
  logic             zq_en, zq_busy, zq_done, zq_open, zq_short, zq_rail, zq_timeout;
  logic [5:0]       zq_pd_code, zq_pu_code;
  logic [1:0]       reg_code_ld, reg_code_hold;
  logic [15:0][5:0] reg_dq_dly;
  logic [15:0][3:0] reg_dq_uioff;
  logic [1:0][5:0]  reg_wdqs_trim;
  logic [1:0][2:0]  reg_wdqs_launch, reg_wdq_launch;
  logic [1:0][7:0]  reg_gate_open, reg_gate_close;

  // This byte is byte 0 of the register map; byte 1's fields belong to the other byte's top.
  regs u_regs (
      .clk(clk_word), .rst_n(rst_w_n),
      .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
      .prdata(prdata), .pready(pready), .pslverr(pslverr),
      .zq_en(zq_en), .zq_busy(zq_busy), .zq_done(zq_done), .zq_open(zq_open), .zq_short(zq_short),
      .zq_rail(zq_rail), .zq_timeout(zq_timeout), .zq_pd_code(zq_pd_code), .zq_pu_code(zq_pu_code),
      .oe_dq({1'b0, oe_dq}), .odt_dq({1'b0, odt_dq}), .oe_dqs({1'b0, oe_dqs}), .odt_dqs({1'b0, odt_dqs}),
      .code_ld(reg_code_ld), .code_hold(reg_code_hold), .stg_pd(stg_pd), .stg_pu(stg_pu),
      .dq_dly(reg_dq_dly), .dq_uioff(reg_dq_uioff), .wdqs_trim(reg_wdqs_trim),
      .wdqs_launch(reg_wdqs_launch), .wdq_launch(reg_wdq_launch),
      .gate_open(reg_gate_open), .gate_close(reg_gate_close)
  );

  assign code_ld   = reg_code_ld[0];
  assign code_hold = reg_code_hold[0];

  // settings in use
  logic [7:0]         gate_open, gate_close;
  logic [NB-1:0][3:0] dq_uioff;
  logic [2:0]         wdqs_launch, wdq_launch;

  always_comb begin
    if (train_busy) begin
      gate_open   = tr_gate_open;
      gate_close  = tr_gate_close;
      dq_dly      = tr_dq_dly;
      dq_uioff    = tr_dq_uioff;
      wdqs_code   = tr_wdqs_trim;
      wdqs_launch = tr_wdqs_launch;
      wdq_launch  = tr_wdq_launch;
    end else begin
      gate_open   = reg_gate_open[0];
      gate_close  = reg_gate_close[0];
      dq_dly      = reg_dq_dly[NB-1:0];
      dq_uioff    = reg_dq_uioff[NB-1:0];
      wdqs_code   = reg_wdqs_trim[0];
      wdqs_launch = reg_wdqs_launch[0];
      wdq_launch  = reg_wdq_launch[0];
    end
  end

  // read gate stream of a controller read: UIs [gate_open, gate_close) from the read command
  logic       rd_on;
  logic [3:0] rd_wk;
  logic [15:0] rd_gate_word, gate_word;

  always_ff @(posedge clk_word or negedge rst_w_n) begin
    if (!rst_w_n) begin
      rd_on <= 1'b0;
      rd_wk <= '0;
    end else if (rd_cmd && !train_busy) begin
      rd_on <= 1'b1;
      rd_wk <= '0;
    end else if (rd_on) begin
      rd_on <= (rd_wk != 4'd15);
      rd_wk <= rd_wk + 4'd1;
    end
  end

  always_comb begin
    rd_gate_word = '0;
    for (int i = 0; i < 16; i++) begin
      logic [8:0] pos;
      pos = {1'b0, rd_wk, 4'(i)};
      rd_gate_word[i] = rd_on && (pos >= {1'b0, gate_open}) && (pos < {1'b0, gate_close});
    end
  end

  assign gate_word = train_busy ? tr_gate_word : rd_gate_word;

  // gate edges
  gate_edges u_gate_edges (
      .dqs(dqs), .gate(gate), .clk(clk_word), .rst_n(rst_w_n),
      .gate_edges_valid(gate_edges_valid), .gate_edges(gate_edges)
  );

  // DQ lanes
  for (genvar b = 0; b < NB; b++) begin : g_lane
    logic [15:0] gen_word, word;

    prbs7 u_prbs7 (
        .clk(clk_word), .rst_n(rst_w_n),
        .gen_load(prbs_load), .gen_seed(7'h7F), .gen_en(wr_prbs), .gen_word(gen_word),
        .chk_seed(chk_seed[b]), .chk_valid(rd_valid[b]), .chk_word(rd_data[b]),
        .chk_seeded(), .chk_lock(prbs_lock[b]), .chk_err_valid(chk_err_valid[b]),
        .chk_err_word(chk_err_word[b]), .chk_err_total(), .chk_words()
    );

    always_comb begin
      if (train_busy)   word = tr_wr_cmd ? tr_wr_word : 16'h0000;
      else if (wr_prbs) word = gen_word;
      else              word = wr_data[b];
    end

    ser16to8 u_ser (
        .ck1g(ck1g), .rst_n(rst_n), .word(word), .shift(wdq_launch),
        .clk_w(lane_clk_w[b]), .rst_w_n(lane_rst_w_n[b]), .q(dq_q[b])
    );

    deser u_deser (
        .wclk(rd_wclk[b]), .wrst(rd_rst), .wd(rd_byte[b]),
        .clk(clk_word), .rst_n(rst_w_n), .offset(dq_uioff[b]),
        .rvalid(rd_valid[b]), .rdata(rd_data[b]), .ovf(rd_ovf[b])
    );
  end

  // write DQS and read gate streams
  logic dqs_on;
  assign dqs_on = train_busy ? tr_wr_cmd : wr_en;

  ser16to8 u_ser_dqs (
      .ck1g(ck1g), .rst_n(rst_n), .word(dqs_on ? DQS_WORD : 16'h0000), .shift(wdqs_launch),
      .clk_w(lane_clk_w[NB]), .rst_w_n(lane_rst_w_n[NB]), .q(dqs_q)
  );

  ser16to8 u_ser_gate (
      .ck1g(ck1g), .rst_n(rst_n), .word(gate_word), .shift(3'd0),
      .clk_w(lane_clk_w[NB+1]), .rst_w_n(lane_rst_w_n[NB+1]), .q(gate_q)
  );

  // ZQ
  zq_top u_zq (
      .clk(clk_word), .rst_n(rst_w_n), .zq_en(zq_en), .clk_cn(clk_cn), .outp(outp),
      .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .sel_mid(sel_mid), .sel_lo(sel_lo),
      .sel_hi(sel_hi), .rep_pd(rep_pd), .rep_pu(rep_pu), .busy(zq_busy), .done(zq_done),
      .pd_code(zq_pd_code), .pu_code(zq_pu_code), .zq_open(zq_open), .zq_short(zq_short),
      .zq_rail(zq_rail), .zq_timeout(zq_timeout)
  );

endmodule
