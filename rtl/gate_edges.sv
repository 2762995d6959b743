// gate_edges: counts the read-DQS edges that passed the read gate during one read and hands the count
// to the 500 MHz word-clock domain after the gate has closed (train reads it in its gate step). Each
// edge of the gated strobe steps a counter of one gate's depth, and the word clock decodes the two
// counters once the closing has crossed over. The count saturates at 127.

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

  // Edge counter state: a 4-bit Johnson counter of edges, a carry flop set as it wraps, a 4-bit Johnson
  // counter of eights stepped by the carry, and a flop set from the 65th edge on.
  typedef struct packed {
    logic       full;
    logic [3:0] eights;
    logic       carry;
    logic [3:0] ones;
  } count_t;

  count_t rise, fall;         // DQS domain
  logic   gtog;               // toggles at each closing of the gate
  logic   gq1, gq2, gq3;      // gtog in the word-clock domain
  logic   clr;                // word-clock domain: clears the counters after a hand-over
  logic   cnt_clr_n;
  logic   [7:0] sum;

  // every next-state bit is one gate of the present state
  function automatic count_t step(input count_t c);
    count_t n;
    n.ones   = {c.ones[2:0], ~c.ones[3]};
    n.carry  = c.ones[3] & ~c.ones[2];
    n.eights = c.carry ? {c.eights[2:0], ~c.eights[3]} : c.eights;
    n.full   = c.full | (c.carry & c.eights[3] & ~c.eights[2]);
    return n;
  endfunction

  // a Johnson counter's count, for the eight states it steps through
  function automatic logic [2:0] johnson(input logic [3:0] j);
    return {j[3], j[3] ^ j[1], ^j};
  endfunction

  // 0 to 64 edges; a carry still set means the eights have not yet counted the last wrap
  function automatic logic [6:0] edges(input count_t c);
    logic [3:0] eights;
    eights = {1'b0, johnson(c.eights)} + {3'b000, c.carry};
    return c.full ? 7'd64 : {eights, johnson(c.ones)};
  endfunction

  // The clears are released only while the gate is closed and dqs rests low, so the release meets no
  // strobe edge. Opening or closing the gate while DQS_t is high makes an edge of its own on dqs, and it
  // is counted like any other, because the demux and the delay line see it too.
  assign cnt_clr_n = ~clr & rst_n;

  always_ff @(posedge dqs or negedge cnt_clr_n) begin
    if (!cnt_clr_n) rise <= '0;
    else            rise <= step(rise);
  end

  always_ff @(negedge dqs or negedge cnt_clr_n) begin
    if (!cnt_clr_n) fall <= '0;
    else            fall <= step(fall);
  end

  // Clocked by the closing itself, so a gate open for a single UI is seen.
  always_ff @(negedge gate or negedge rst_n) begin
    if (!rst_n) gtog <= 1'b0;
    else        gtog <= ~gtog;
  end

  // Edges alternate, so the two counts differ by at most one and 64 apiece is enough for a sum
  // saturating at 127.
  assign sum = {1'b0, edges(rise)} + {1'b0, edges(fall)};

  // Hand-over. The counts are read without a synchroniser: their last edge came before the closing,
  // at least a clock before gq2 changes. gate_edges_valid rises 3 or 4 clocks after the closing, and the
  // next opening must wait for clr to fall two clocks later.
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
