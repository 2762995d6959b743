// deser: one DQ lane's read stream, bytes from the demux pair in the read-DQS domain, cut into 16-bit words
// at a trained whole-UI offset and passed through an asynchronous FIFO to the 500 MHz word clock. wclk
// falls when the odd-bit demux loads a byte and rises two strobe edges later, and every rising edge takes
// the byte on wd. Closing the gate resets the demux, which raises wclk at once, so the byte loaded last
// is written even when no strobe edge follows it. The byte count restarts at the first rising edge after
// the gate opens.

`timescale 1ns / 1ps

module deser #(
    parameter int AW = 3  // FIFO depth 2^AW words
) (
    // read-DQS domain
    input  logic        wclk,    // inverted load clock of the odd-bit demux; rests high while the gate is closed
    input  logic        wrst,    // high while the gate is closed (the demuxes' reset); falls as it opens
    input  logic [7:0]  wd,      // one byte of the stream, wd[0] the earliest bit
    // word-clock domain
    input  logic        clk,     // 500 MHz
    input  logic        rst_n,   // asynchronous, active low; released with the gate closed
    input  logic [3:0]  offset,  // stream position of D0, 0..15; changed only while the gate is closed
    output logic        rvalid,
    output logic [15:0] rdata,   // bit 0 the earliest
    output logic        ovf      // sticky: a word was dropped on a full FIFO
);

  localparam int DEPTH = 1 << AW;

  function automatic logic [AW:0] bin2gray(input logic [AW:0] b);
    return b ^ (b >> 1);
  endfunction

  logic [15:0] mem[DEPTH];   // each word rotated left by its pos, so wd's bits keep their places
  logic [2:0]  shift[DEPTH]; // pos - 1 of each word

  // word-clock domain
  logic [AW:0] rbin, rgray, rbin_n;
  logic [AW:0] wq1, wq2;
  logic [1:0]  ovf_q;

  // read-DQS domain
  logic [7:0]  b1, b2;      // the two bytes before the current one
  logic [1:0]  nb;          // index of the current byte, saturating at 3
  logic        jpar;        // parity of the current byte's index
  logic        opened;      // differs from taken from the gate's opening to the first rising edge
  logic        taken;
  logic        first;       // the byte taken is the burst's first
  logic [7:0]  low;         // the rotated word's low byte: wd below pos, b2 from pos on
  logic [1:0]  e0;          // byte holding the last bit of word 0
  logic [3:0]  pos;         // first bit of a word in {wd, b1, b2}
  logic        emit;        // the current byte ends a word
  logic [AW:0] wbin, wgray, wbin_n;
  logic [AW:0] rq1, rq2;
  logic        full;
  logic        ovf_w;

  assign e0     = 2'((5'(offset) + 5'd15) >> 3);
  assign pos    = {1'b0, 3'(offset - 4'd1)} + 4'd1;  // offset 0 -> 8, 1..8 -> 1..8, 9..15 -> 1..7
  assign first  = opened ^ taken;
  assign emit   = !first && (nb >= e0) && (jpar == e0[0]);
  assign wbin_n = wbin + 1'b1;
  assign full   = (wgray == {~rq2[AW:AW-1], rq2[AW-2:0]});

  // Burst start, on the gate's opening (wrst's fall). The first rising edge comes at least 11 UI after
  // it, and taken is steady from the closing on, so both crossings have time to settle. wrst's rise must
  // reach nothing on the rising edges: it comes just ahead of the edge that the closing makes, which
  // writes the last word.
  always_ff @(negedge wrst or negedge rst_n) begin
    if (!rst_n) opened <= 1'b0;
    else        opened <= ~taken;
  end

  // word assembly and FIFO write, on the rising edges (including the one the gate's close makes)
  always_ff @(posedge wclk or negedge rst_n) begin
    if (!rst_n) begin
      b1    <= '0;
      b2    <= '0;
      nb    <= '0;
      jpar  <= 1'b0;
      wbin  <= '0;
      wgray <= '0;
      rq1   <= '0;
      rq2   <= '0;
      ovf_w <= 1'b0;
      taken <= 1'b0;
    end else begin
      taken <= opened;
      rq1 <= rgray;
      rq2 <= rq1;
      b2  <= b1;
      b1  <= wd;
      if (first) begin
        nb   <= 2'd1;
        jpar <= 1'b1;
      end else begin
        jpar <= ~jpar;
        if (nb != 2'd3) nb <= nb + 2'd1;
      end
      if (emit) begin
        if (!full) begin
          wbin  <= wbin_n;
          wgray <= bin2gray(wbin_n);
        end else begin
          ovf_w <= 1'b1;
        end
      end
    end
  end

  // wd reaches the FIFO through one static choice: a word is written rotated and turned back as it is
  // read, with the pos it was written at, because wd settles less than 250 ps ahead of the rising edge.
  always_comb
    for (int m = 0; m < 8; m++) low[m] = (m < pos) ? wd[m] : b2[m];

  always_ff @(posedge wclk) begin
    if (emit && !full) begin
      mem[wbin[AW-1:0]]   <= {b1, low};
      shift[wbin[AW-1:0]] <= 3'(pos - 4'd1);
    end
  end

  // read side

  // word bit i from bit i + pos (mod 16) of the rotated word
  function automatic logic [15:0] turn(input logic [15:0] r, input logic [2:0] s);
    logic [31:0] twice;
    twice = {r, r} >> (5'(s) + 5'd1);
    return twice[15:0];
  endfunction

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
        rdata  <= turn(mem[rbin[AW-1:0]], shift[rbin[AW-1:0]]);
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
