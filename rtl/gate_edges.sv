// gate_edges: the count of read-DQS edges that passed the read gate during one read, counted in the DQS
// domain and handed to the 500 MHz word-clock domain after the gate has closed (rtl/train.sv reads it in
// its gate step: gate_edges_valid for one clock with gate_edges, saturating at 127).
//
// Inputs. dqs is the gated strobe, dqs_rx's out: it follows DQS_t while the gate is open and rests low
// while it is closed (the receiver's clamp, DR-8). Its rising and falling edges are the edges that
// passed the gate: an edge of the lines while the gate is closed does not reach it; opening or closing
// the gate while DQS_t is high makes an edge of its own, which is counted like any other (it is an edge
// that the demux and the delay line see). gate is the gate enable as dqs_rx receives it (high = open),
// out of the quarter-rate path: a clean level that opens and closes on any UI, at least 1 UI open.
//
// DQS domain. Two counters of 7 bits, one clocked on each edge of dqs (rise, fall), each saturating at
// 127. They are cleared by clr (asynchronous), a one-clock pulse from the word-clock domain that comes
// after each hand-over, while the gate is closed and dqs rests low: the release meets no dqs edge.
//
// Closing. A flop clocked on the falling edge of gate toggles at each closing (gtog). A gate open for a
// single UI (125 ps) is seen: no level has to be caught by the slow clock.
//
// Hand-over. gtog crosses into the word-clock domain through two flops (gq1, gq2); a change of gq2
// against gq3 says that a closing took place at least one clock earlier. The counters are then quiet:
// the last edge that passed came before the closing, and nothing passes a closed gate. So they are read
// as static values (no synchroniser on the counts, which change only while the gate is open): the sum,
// saturated at 127, goes to gate_edges with gate_edges_valid for one clock, and clr is high in the next
// clock. gate_edges_valid rises at the third rising edge of clk after the closing (the fourth if gq1's
// flop misses the toggle), 4 to 8 ns after it; the next opening must come after clr has fallen, two
// clocks later: train's next read starts from its evaluation of this count, several clocks after.
//
// Reset. rst_n (active low, asynchronous) clears both domains and the toggle; it is released while the
// gate is closed.

`timescale 1ns / 1ps

module gate_edges (
    // DQS domain
    input  logic       dqs,               // gated read strobe (dqs_rx out), low while the gate is closed
    input  logic       gate,              // gate enable at dqs_rx, high = open
    // word-clock domain
    input  logic       clk,               // 500 MHz word clock
    input  logic       rst_n,             // asynchronous, active low
    output logic       gate_edges_valid,  // one clock: gate_edges holds the last read's count
    output logic [6:0] gate_edges         // rising plus falling edges of dqs, saturating at 127
);

  logic [6:0] n_rise, n_fall;   // DQS domain
  logic       gtog;             // toggles at each closing of the gate
  logic       gq1, gq2, gq3;    // gtog in the word-clock domain
  logic       clr;              // word-clock domain: clears the counters after a hand-over
  logic       cnt_clr;
  logic [7:0] sum;

  assign cnt_clr = clr | ~rst_n;

  always_ff @(posedge dqs or posedge cnt_clr) begin
    if (cnt_clr) n_rise <= '0;
    else if (n_rise != 7'd127) n_rise <= n_rise + 7'd1;
  end

  always_ff @(negedge dqs or posedge cnt_clr) begin
    if (cnt_clr) n_fall <= '0;
    else if (n_fall != 7'd127) n_fall <= n_fall + 7'd1;
  end

  always_ff @(negedge gate or negedge rst_n) begin
    if (!rst_n) gtog <= 1'b0;
    else        gtog <= ~gtog;
  end

  assign sum = {1'b0, n_rise} + {1'b0, n_fall};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gq1 <= 1'b0;
      gq2 <= 1'b0;
      gq3 <= 1'b0;
      clr <= 1'b0;
      gate_edges_valid <= 1'b0;
      gate_edges <= '0;
    end else begin
      gq1 <= gtog;
      gq2 <= gq1;
      gq3 <= gq2;
      clr <= gate_edges_valid;
      gate_edges_valid <= (gq2 != gq3);
      if (gq2 != gq3) gate_edges <= sum[7] ? 7'd127 : sum[6:0];
    end
  end

endmodule
