// ser16to8: one lane's 16-bit word at 500 MHz to 8 bits at 1 GHz, for the transistor retime8/ser8to4.
//
// Clocks. ck1g is the lane's 1 GHz clock from div2 (every lane's div2 leaves reset on the same 2 GHz
// edge, so every lane's ck1g is in step). The word clock clk_w (500 MHz) is made here from ck1g by a
// toggle flop; the lane's word-domain logic runs on it and launches `word` on its rising edge.
//
// Reset: rst_n clears every flop at once (asynchronous assertion). Its release must be synchronous to
// ck1g: it comes from the lane reset that is retimed on the 2 GHz clock (as div2's rstb), so it meets
// set-up and hold at one known rising edge R of ck1g, the same edge in every lane. It is retimed once
// here (rst_q, no second synchronising flop, which could release a cycle later in one lane than in
// another and put the lanes a byte apart). rst_q rises just after R; the divider then runs, so:
//   - clk_w rises at the edges R+1, R+3, R+5, ... of ck1g (t_cq after each),
//   - the word launched at clk_w rising edge E = R+1+2n is taken at ck1g edge E+1 (its lower byte into
//     the byte register, its upper byte into the holding register), and for shift = 0 its lower byte is
//     on q from ck1g edge E+2 to E+3 and its upper byte from E+3 to E+4.
// The phase of the divider, and with it which byte leaves first, is fixed by the reset: there is no
// free-running phase to be found after reset, and the lanes' words leave on the same UI.
// rst_w_n (= rst_q) is the reset of the word-clock domain: it releases about 1 ns before the first
// rising edge of clk_w.
//
// Byte order: the lower byte (word bits 7:0) leaves first, then the upper byte (15:8); within a byte,
// q[0] first (retime8 d0..d7 -> ser8to4 -> mux4to1 send b0..b7 with b0 first). So word bit 0 is the
// first bit on the wire and bit 15 the last, which is the order of prbs7 and of deser's words (bit 0
// first): the word's bits stay in wire order end to end, with no reversal anywhere in the lane.
//
// Whole-UI shift: shift = s (0..7) delays this lane's serial stream by s UI: output bit i of byte m is
// stream bit 8m + i - s, taken from the current byte and the one before it. A lane at a smaller shift
// launches whole UIs earlier than one at a larger shift: with the byte's DQ lanes at shift d and its
// write DQS at shift d - n, write DQS leaves n UI early (n up to 7). shift is a register value in the
// word-clock domain (synchronous to ck1g); it is changed only while the lane is idle: the byte leaving
// at the change carries bits of both settings.
//
// Timing: q and every flop here are on the rising edge of ck1g; word crosses from clk_w (a clock
// divided from ck1g, rising with the ck1g edge E) and is taken at E+1, 1 ns later. retime8 retimes q on
// ck1g again.

`timescale 1ns / 1ps

module ser16to8 (
    input  logic        ck1g,     // lane's 1 GHz clock (div2)
    input  logic        rst_n,    // active low; released synchronously to ck1g (see above)
    input  logic [15:0] word,     // launched on clk_w rising; bit 0 first on the wire
    input  logic [2:0]  shift,    // whole-UI delay of this lane's stream, 0..7
    output logic        clk_w,    // 500 MHz word clock = ck1g / 2
    output logic        rst_w_n,  // reset of the word-clock domain, active low
    output logic [7:0]  q         // to retime8 d[7:0]; q[0] first on the wire
);

  logic       rst_q;   // rst_n retimed once on ck1g
  logic       ph;      // divider: 1 in the ck1g cycle where clk_w is high
  logic [7:0] hold;    // upper byte, waiting for its cycle
  logic [7:0] cur;     // byte m of the stream
  logic [7:0] prev;    // byte m - 1
  logic [15:0] win;

  always_ff @(posedge ck1g or negedge rst_n) begin
    if (!rst_n) rst_q <= 1'b0;
    else        rst_q <= 1'b1;
  end

  assign rst_w_n = rst_q;
  assign clk_w   = ph;
  assign win     = {cur, prev};

  always_ff @(posedge ck1g or negedge rst_q) begin
    if (!rst_q) begin
      ph   <= 1'b0;
      hold <= '0;
      cur  <= '0;
      prev <= '0;
      q    <= '0;
    end else begin
      ph   <= ~ph;
      prev <= cur;
      if (ph) begin
        // clk_w is high: the word launched at its rising edge has had 1 ns to settle
        cur  <= word[7:0];
        hold <= word[15:8];
      end else begin
        cur  <= hold;
      end
      q <= win[4'd8 - {1'b0, shift} +: 8];
    end
  end

endmodule
