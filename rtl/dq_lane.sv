// dq_lane: the logic of one DQ lane, placed once and instanced sixteen times in phy_slice. The write side
// picks the lane's word (train's write word while the byte trains, else PRBS7 or the controller's data) and
// serializes it to ck1g; the read side cuts the strobe-domain bytes into words at the trained offset, and
// the PRBS7 checker compares them. The lane's own divider is a port, and lane 0's becomes the word clock.

`timescale 1ns / 1ps

module dq_lane (
    input  logic        ck1g,          // 1 GHz from div2
    input  logic        rst_n,         // released synchronously to ck1g
    output logic        div_clk,       // ck1g / 2 from this lane's serializer
    output logic        div_rst_n,     // its reset, retimed on ck1g
    input  logic        clk_w,         // word clock
    input  logic        rst_w_n,
    // write word
    input  logic        train_busy,
    input  logic [15:0] train_word,    // the byte's training word, zero between writes
    input  logic        wr_prbs,
    input  logic        prbs_load,
    input  logic [15:0] wr_data,
    input  logic [2:0]  wdq_launch,    // whole-UI shift of the lane's stream
    output logic [7:0]  dq_q,          // to retime8, q[0] first
    // read
    input  logic        rd_wclk,       // odd demux's load clock
    input  logic        rd_rst,        // demux reset, high while the gate is closed
    input  logic [7:0]  rd_byte,
    input  logic [3:0]  dq_uioff,      // whole-UI offset of the lane's words
    output logic        rd_valid,
    output logic [15:0] rd_data,
    output logic        rd_ovf,
    // PRBS7 checker
    input  logic        chk_seed,
    output logic        prbs_lock,
    output logic        chk_err_valid,
    output logic [4:0]  chk_err_word
);

  logic [15:0] gen_word, word;

  prbs7 u_prbs7 (
      .clk(clk_w), .rst_n(rst_w_n),
      .gen_load(prbs_load), .gen_seed(7'h7F), .gen_en(wr_prbs), .gen_word(gen_word),
      .chk_seed(chk_seed), .chk_valid(rd_valid), .chk_word(rd_data),
      .chk_seeded(), .chk_lock(prbs_lock), .chk_err_valid(chk_err_valid),
      .chk_err_word(chk_err_word), .chk_err_total(), .chk_words()
  );

  // word mux
  always_comb begin
    if (train_busy)   word = train_word;
    else if (wr_prbs) word = gen_word;
    else              word = wr_data;
  end

  ser16to8 u_ser (
      .ck1g(ck1g), .rst_n(rst_n), .word(word), .shift(wdq_launch),
      .clk_w(div_clk), .rst_w_n(div_rst_n), .q(dq_q)
  );

  deser u_deser (
      .wclk(rd_wclk), .wrst(rd_rst), .wd(rd_byte),
      .clk(clk_w), .rst_n(rst_w_n), .offset(dq_uioff),
      .rvalid(rd_valid), .rdata(rd_data), .ovf(rd_ovf)
  );

endmodule
