// byte_ctl: the control logic of one byte, placed once and instanced twice in phy_slice. It holds train
// and gate_edges, builds the read gate's stream (train's while it runs, a controller read's window from
// the registers after) and the write-DQS pattern, and serializes both to ck1g like a DQ lane. While train
// runs, its settings drive the byte, and after it the register fields do. Train's results stand on the
// res_ ports, with a res_load pulse at its end for regs to take them.

`timescale 1ns / 1ps

module byte_ctl #(
    parameter int NB = 8  // DQ lanes of the byte
) (
    input  logic                ck1g,
    input  logic                rst_n,            // released synchronously to ck1g
    input  logic                clk_w,            // word clock
    input  logic                rst_w_n,
    // controller
    input  logic                train_start,
    output logic                train_busy,
    output logic                train_done,
    output logic                train_fail,
    output logic                tr_rd_cmd,        // train's read and write commands to the DRAM
    output logic [1:0]          tr_rd_mode,
    output logic                tr_wr_cmd,
    input  logic                rd_cmd,           // a controller read starts: the gate stream follows
    input  logic                wr_en,            // a controller write word: write DQS toggles
    // lanes
    output logic [15:0]         train_word,       // train's write word, zero between its writes
    output logic [NB-1:0]       chk_seed,
    input  logic [NB-1:0]       rd_valid,
    input  logic [NB-1:0][15:0] rd_data,
    input  logic [NB-1:0]       chk_err_valid,
    input  logic [NB-1:0][4:0]  chk_err_word,
    output logic [NB-1:0][3:0]  dq_uioff,
    output logic [2:0]          wdq_launch,
    // training results, to the registers
    output logic                res_load,
    output logic [7:0]          res_gate_open,
    output logic [7:0]          res_gate_close,
    output logic [NB-1:0][5:0]  res_dq_dly,
    output logic [NB-1:0][3:0]  res_dq_uioff,
    output logic [5:0]          res_wdqs_trim,
    output logic [2:0]          res_wdqs_launch,
    output logic [2:0]          res_wdq_launch,
    // register fields
    input  logic [7:0]          reg_gate_open,
    input  logic [7:0]          reg_gate_close,
    input  logic [NB-1:0][5:0]  reg_dq_dly,
    input  logic [NB-1:0][3:0]  reg_dq_uioff,
    input  logic [5:0]          reg_wdqs_trim,
    input  logic [2:0]          reg_wdqs_launch,
    input  logic [2:0]          reg_wdq_launch,
    // analog side
    output logic [NB-1:0][5:0]  dq_dly,           // read delay lines
    output logic [5:0]          wdqs_code,        // write-DQS delay line
    output logic [7:0]          dqs_q,            // write DQS, to retime8
    output logic [7:0]          gate_q,           // read gate enable, to retime8
    input  logic                dqs,              // gated read strobe from dqs_rx
    input  logic                gate              // gate enable as dqs_rx receives it
);

  localparam logic [15:0] DQS_WORD = 16'h5555;  // 1010 on the wire, bit 0 first

  // train
  logic [15:0] tr_gate_word, tr_wr_word;
  logic [6:0]  gate_edges;
  logic        gate_edges_valid;
  logic [3:0]  step_fail;
  logic        tr_timeout;

  train #(.NB(NB)) u_train (
      .clk(clk_w), .rst_n(rst_w_n), .start(train_start),
      .busy(train_busy), .done(train_done), .res_load(res_load), .step_done(), .step_fail(step_fail),
      .timeout(tr_timeout), .off_fail(), .win_flag(), .win_edge(), .wr_edge(),
      .rd_cmd(tr_rd_cmd), .rd_mode(tr_rd_mode), .gate_word(tr_gate_word),
      .gate_edges_valid(gate_edges_valid), .gate_edges(gate_edges),
      .rvalid(rd_valid), .rdata(rd_data),
      .chk_seed(chk_seed), .chk_err_valid(chk_err_valid), .chk_err_word(chk_err_word),
      .wr_cmd(tr_wr_cmd), .wr_word(tr_wr_word),
      .gate_open(res_gate_open), .gate_close(res_gate_close), .dq_dly(res_dq_dly), .dq_uioff(res_dq_uioff),
      .wdqs_trim(res_wdqs_trim), .wdqs_launch(res_wdqs_launch), .wdq_launch(res_wdq_launch)
  );

  assign train_fail = (|step_fail) | tr_timeout;
  assign train_word = tr_wr_cmd ? tr_wr_word : 16'h0000;

  gate_edges u_gate_edges (
      .dqs(dqs), .gate(gate), .clk(clk_w), .rst_n(rst_w_n),
      .gate_edges_valid(gate_edges_valid), .gate_edges(gate_edges)
  );

  // settings in use
  logic [7:0] gate_open, gate_close;
  logic [2:0] wdqs_launch;
  logic       use_train;

  // Train's settings are kept through the res_load clock too, because busy falls with it and the
  // registers take the results only at its end.
  assign use_train = train_busy || res_load;

  // The read settings are registered in the word clock, so the gate window's compares start at a flop
  // and not at train's res_load. The clock of delay is harmless because train changes them only
  // between reads with the gate closed, and the registers change only on APB writes or res_load.
  always_ff @(posedge clk_w or negedge rst_w_n) begin
    if (!rst_w_n) begin
      gate_open  <= '0;
      gate_close <= '0;
      dq_dly     <= '0;
      dq_uioff   <= '0;
    end else if (use_train) begin
      gate_open  <= res_gate_open;
      gate_close <= res_gate_close;
      dq_dly     <= res_dq_dly;
      dq_uioff   <= res_dq_uioff;
    end else begin
      gate_open  <= reg_gate_open;
      gate_close <= reg_gate_close;
      dq_dly     <= reg_dq_dly;
      dq_uioff   <= reg_dq_uioff;
    end
  end

  // The write settings stay a plain choice, because train issues a write in the clock after it
  // changes them.
  assign wdqs_code   = use_train ? res_wdqs_trim   : reg_wdqs_trim;
  assign wdqs_launch = use_train ? res_wdqs_launch : reg_wdqs_launch;
  assign wdq_launch  = use_train ? res_wdq_launch  : reg_wdq_launch;

  // controller read's gate stream: UIs [gate_open, gate_close) from the read command
  // Each word of the window is found a clock ahead from the next read state and stands on a flop, so
  // that ser16to8 takes the gate stream from flops on ck1g.
  logic        rd_on, rd_on_next;
  logic [3:0]  rd_wk, rd_wk_next;
  logic [15:0] rd_gate_word, rd_gate_next, gate_word;

  always_comb begin
    rd_on_next = rd_on;
    rd_wk_next = rd_wk;
    if (rd_cmd && !train_busy) begin
      rd_on_next = 1'b1;
      rd_wk_next = '0;
    end else if (rd_on) begin
      rd_on_next = (rd_wk != 4'd15);
      rd_wk_next = rd_wk + 4'd1;
    end
  end

  always_comb begin
    rd_gate_next = '0;
    for (int i = 0; i < 16; i++) begin
      logic [8:0] pos;
      pos = {1'b0, rd_wk_next, 4'(i)};
      rd_gate_next[i] = rd_on_next && (pos >= {1'b0, gate_open}) && (pos < {1'b0, gate_close});
    end
  end

  always_ff @(posedge clk_w or negedge rst_w_n) begin
    if (!rst_w_n) begin
      rd_on        <= 1'b0;
      rd_wk        <= '0;
      rd_gate_word <= '0;
    end else begin
      rd_on        <= rd_on_next;
      rd_wk        <= rd_wk_next;
      rd_gate_word <= rd_gate_next;
    end
  end

  assign gate_word = train_busy ? tr_gate_word : rd_gate_word;

  // write DQS and read gate streams
  logic dqs_on;
  assign dqs_on = train_busy ? tr_wr_cmd : wr_en;

  ser16to8 u_ser_dqs (
      .ck1g(ck1g), .rst_n(rst_n), .word(dqs_on ? DQS_WORD : 16'h0000), .shift(wdqs_launch),
      .clk_w(), .rst_w_n(), .q(dqs_q)
  );

  ser16to8 u_ser_gate (
      .ck1g(ck1g), .rst_n(rst_n), .word(gate_word), .shift(3'd0),
      .clk_w(), .rst_w_n(), .q(gate_q)
  );

endmodule
