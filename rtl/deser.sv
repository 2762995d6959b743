// deser: one lane's read data, 8 bits at 1 GHz in the DQS domain, to 16-bit words at 500 MHz in the
// word-clock domain, taken at a trained whole-UI offset, through an asynchronous FIFO.
//
// Input. wd[7:0] is one byte of the received stream, wd[0] the earliest bit: the two transistor
// demuxes of the lane (one on each DQS phase's slicer) give 4 bits each per 1 GHz cycle, interleaved
// into wd in arrival order. Their dividers are held in reset while the read gate is closed (DR-8), so
// the first bit sampled after the gate opens is always wd[0] of the first byte. wd is taken on the
// rising edge of wclk. wclk is the load clock of the demux on the slicer that takes the odd stream bits,
// inverted: that demux loads its nibble as its load clock rises, the other demux has loaded half a DQS
// cycle before, and wclk rises one slicer clock after the load, with both nibbles settled (set-up at
// least 2 UI, hold at least 5 UI, before the flops' own delays). wclk rests high while the gate is
// closed, so its first edge in a burst is a falling one. (The load clock of the other demux, inverted,
// would take wd one DQS edge sooner, at 1 UI of set-up less the load's clock-to-output; not used.)
//
// Offset. The stream's first bits, sampled by preamble edges, come before the burst's D0: `offset`
// (0..15, trained per bit) is the stream position of D0, and word n is stream bits
// 16n + offset .. 16n + offset + 15, bit 0 the earliest (the wire order of ser16to8 and prbs7). The
// word is assembled in the DQS domain from the current byte and the two before it; `offset` is a
// register value of the word-clock domain used there as a static input: it is changed only while the
// gate is closed (the write side then held in wrst and wclk stopped), which the training does.
// Every word of a burst, the first and the last bit included, is taken at that offset; nothing here
// searches for a shift.
//
// Resets. wrst is high while the read gate is closed (the demuxes' reset): it clears the word assembly
// (byte count and the bytes held), so each burst is counted from its first byte (DR-8). It does not
// touch the FIFO's pointers, so words not yet read survive it. It is released while wclk is stopped,
// at least one wclk period before the first falling edge of wclk (the demux counts four slicer
// clocks before its first load, so the first edge comes about 1 ns after the gate opens).
// rst_n (active low, asynchronous) resets everything, both pointers included; it is released while the
// gate is closed (wclk stopped) and synchronously to clk.
//
// Last word (R2-1). The word holding a burst's last bit goes into the FIFO on the first rising edge of
// wclk at which the byte holding that bit is on wd: that edge writes it and moves the write pointer,
// and no further edge of wclk is needed; the read side sees the pointer through its own two flops on
// clk with wclk stopped. At the DQS pins this is r + 4 DQS edges (r/2 + 2 DQS clocks) after the edge
// that samples the last bit, where r = 0..7 is the number of bits of its byte still to come (for two
// bursts of 16 bits read back to back, r = 7 - (offset + 31) mod 8; the bits that fill the byte are
// sampled by postamble edges): 2 of the 4 for the odd-bit demux to shift and load its nibble, 2 for
// its load clock to fall (wclk rising). So the last word needs 4 to 11 DQS edges (2 to 5.5 DQS clocks)
// after the edge that samples the last bit, and the gate may close only after them. Worked case: with
// the read strobe's insertion of about 1.4 UI at tt, the edge that samples a bit is the strobe edge of
// the bit before it, so after the edge that samples the last bit come the burst's last edge and the
// 8 edges of an 8 UI toggling postamble: 9 edges, enough for r <= 5. Offset 1 (the first gated edge
// sampling the bit before D0) gives r = 7 and needs 11: two edges more than that postamble gives.
// A burst's words come out of the read side 3 or 4 rising edges of clk after that wclk edge (two
// synchronising flops, the empty compare and the output register).
//
// FIFO. DEPTH = 2^AW words (8), gray-coded pointers of AW+1 bits, each crossing through two flops;
// the memory is written on wclk and read on clk. The read side takes a word on every clk at which the
// FIFO is not empty (rvalid for one clock with rdata). The DQS clock is the DRAM's copy of the
// controller's clock: the same mean rate at an unknown phase, one word per 2 ns on each side, so the
// words written but not yet read are those in the crossing, 3 or 4; 8 leaves room for a DQS rate up to
// several percent away over a burst (the bench reads bursts at 1.3 % either way). A word that finds
// the FIFO full is dropped and ovf (sticky until rst_n, carried into the clk domain by two flops)
// rises. Full is judged on the read pointer as last seen by wclk, which is stale while wclk is stopped:
// that makes full only more cautious.

`timescale 1ns / 1ps

module deser #(
    parameter int AW = 3  // FIFO depth 2^AW words
) (
    // DQS domain
    input  logic        wclk,    // 1 GHz, from the demux pair (see above); rests high
    input  logic        wrst,    // high while the read gate is closed: clears the word assembly
    input  logic [7:0]  wd,      // a byte of the received stream, wd[0] the earliest bit
    // word-clock domain
    input  logic        clk,     // 500 MHz word clock
    input  logic        rst_n,   // active low, asynchronous: the whole block
    input  logic [3:0]  offset,  // stream position of the burst's D0, 0..15 (changed while the gate is closed)
    output logic        rvalid,  // rdata is a new word
    output logic [15:0] rdata,   // bit 0 the earliest
    output logic        ovf      // sticky: a word was dropped on a full FIFO
);

  localparam int DEPTH = 1 << AW;

  function automatic logic [AW:0] bin2gray(input logic [AW:0] b);
    return b ^ (b >> 1);
  endfunction

  logic [15:0] mem[DEPTH];

  // word-clock domain
  logic [AW:0] rbin, rgray, rbin_n;
  logic [AW:0] wq1, wq2;    // write pointer (gray) through two flops
  logic [1:0]  ovf_q;

  // DQS domain
  logic [7:0]  b1, b2;      // the byte before the current one, and the one before that
  logic [1:0]  nb;          // bytes taken since wrst, saturating at 3
  logic        jpar;        // parity of the current byte's index
  logic [23:0] win;         // bytes j-2, j-1, j (j the current), the earliest in bit 0
  logic [1:0]  e0;          // index of the byte holding the last bit of word 0: (offset + 15) / 8
  logic [3:0]  pos;         // first bit of a word in win: offset's position within byte j-2 or 8
  logic        emit;        // the current byte ends a word
  logic [AW:0] wbin, wgray, wbin_n;
  logic [AW:0] rq1, rq2;    // read pointer (gray) through two flops
  logic        full;
  logic        ovf_w;
  logic        asm_clr;     // the assembly's reset: the gate closed, or the whole block

  assign asm_clr = wrst | ~rst_n;

  assign win    = {wd, b1, b2};
  assign e0     = 2'((5'(offset) + 5'd15) >> 3);
  assign pos    = {1'b0, 3'(offset - 4'd1)} + 4'd1;  // 1..8: offset 0 -> 8, 1..8 -> 1..8, 9..15 -> 1..7
  assign emit   = (nb >= e0) && (jpar == e0[0]);
  assign wbin_n = wbin + 1'b1;
  assign full   = (wgray == {~rq2[AW:AW-1], rq2[AW-2:0]});

  // word assembly: cleared while the gate is closed
  always_ff @(posedge wclk or posedge asm_clr) begin
    if (asm_clr) begin
      b1   <= '0;
      b2   <= '0;
      nb   <= '0;
      jpar <= 1'b0;
    end else begin
      b2   <= b1;
      b1   <= wd;
      jpar <= ~jpar;
      if (nb != 2'd3) nb <= nb + 2'd1;
    end
  end

  // FIFO write side: kept through wrst
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      wbin  <= '0;
      wgray <= '0;
      rq1   <= '0;
      rq2   <= '0;
      ovf_w <= 1'b0;
    end else begin
      rq1 <= rgray;
      rq2 <= rq1;
      if (emit && !wrst) begin
        if (!full) begin
          wbin  <= wbin_n;
          wgray <= bin2gray(wbin_n);
        end else begin
          ovf_w <= 1'b1;
        end
      end
    end
  end

  always_ff @(posedge wclk) begin
    if (emit && !wrst && rst_n && !full) mem[wbin[AW-1:0]] <= win[pos +: 16];
  end

  // ---------------- word-clock domain ----------------
  assign rbin_n = rbin + 1'b1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rbin   <= '0;
      rgray  <= '0;
      wq1    <= '0;
      wq2    <= '0;
      ovf_q  <= '0;
      rvalid <= 1'b0;
      rdata  <= '0;
    end else begin
      wq1   <= wgray;
      wq2   <= wq1;
      ovf_q <= {ovf_q[0], ovf_w};
      if (rgray != wq2) begin
        rdata  <= mem[rbin[AW-1:0]];
        rvalid <= 1'b1;
        rbin   <= rbin_n;
        rgray  <= bin2gray(rbin_n);
      end else begin
        rvalid <= 1'b0;
      end
    end
  end

  assign ovf = ovf_q[1];

endmodule
