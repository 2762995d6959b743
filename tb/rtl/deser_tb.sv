// deser_tb: unit bench of rtl/deser.sv in Icarus (iverilog -g2012), self-checking: it exits non-zero
// on any failed check.
//
// The word clock is 500 MHz; the DQS-domain clock wclk is driven as the demux pair would drive it:
// resting high while the gate is closed, a falling edge as a byte is loaded (wd changes 50 ps later),
// a rising edge half a period later that takes it. Its period differs from the word clock's
// (0.987 ns and 1.013 ns against a mean of 1 ns; 1 ns in the sweep of all offsets) and its phase to
// clk is set per case, so the two sides are asynchronous.
// Each gate opening carries a stream of `offset` preamble bits, two 16-bit bursts back to back (random
// words), and the 8 bits of a toggling postamble; the bits just outside the bursts are the complements
// of the first and the last burst bit, so a word taken one bit early or late shows in the first or
// the last bit. The demux pair delivers only whole bytes, so (offset + 40) / 8 bytes reach wd, and wclk
// stops (high) right after the rising edge that takes the last of them. Every bit of both bursts is
// compared at the trained offset, and the read side must give exactly the two words, in order.
// Cases: offsets 0, 1, 7, 15 at both wclk periods and two phases; all offsets 0..15 at 1 ns; offset 0
// with no postamble byte (its last bit ends a byte); wclk stopped one edge early, with the byte holding
// the last bit on wd but no rising edge after it (offset 1: the last word must not come out, which is
// the header's count of edges, and the FIFO goes on correctly after it); three gate openings with the
// gate closed for 2 to 4 ns between them, before the read side has drained (words of all three in
// order, pointers kept through wrst); a DQS rate twice the read rate (the FIFO fills: ovf rises, the
// words that come out are in order); rst_n clears ovf and the FIFO.

`timescale 1ns / 1ps

module deser_tb;

  logic        wclk = 1'b1;
  logic        wrst = 1'b0;   // raised at 0.1 ns with rst_n's fall
  logic [7:0]  wd = 8'h00;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;  // asserted at 0.1 ns: an edge for the asynchronous resets
  logic [3:0]  offset = 4'd0;
  logic        rvalid;
  logic [15:0] rdata;
  logic        ovf;

  deser dut (.*);

  always #1.0 clk = ~clk;  // 500 MHz

  `include "check.svh"

  // read side monitor
  logic [15:0] got[$];
  always @(posedge clk) if (rvalid === 1'b1) got.push_back(rdata);

  int          seed = 2024;
  logic [15:0] sent[$];  // burst words sent, in order, not yet matched

  // One gate opening: `k` preamble bits, nburst words, 8 postamble bits; wclk of period tw, first
  // falling edge `phase` ns after a rising edge of clk plus one period. nbytes < 0: all whole bytes.
  // stop_early: the last byte is loaded but wclk does not rise again before the gate closes.
  task automatic gate(input int k, input int nburst, input real tw, input real phase,
                      input int nbytes_in, input bit stop_early);
    bit          s[];
    logic [15:0] w[];
    int          nbits, nbytes;
    logic [7:0]  byt;
    logic [15:0] wn;
    nbits = k + 16 * nburst + 8;
    s = new[nbits + 8];
    w = new[nburst];
    for (int i = 0; i < nbits + 8; i++) s[i] = 1'($random(seed));
    for (int n = 0; n < nburst; n++) begin
      wn   = 16'($random(seed));
      w[n] = wn;
      for (int i = 0; i < 16; i++) s[k + 16 * n + i] = wn[i];
      sent.push_back(wn);
    end
    wn = w[0];
    if (k > 0) s[k - 1] = ~wn[0];
    wn = w[nburst - 1];
    s[k + 16 * nburst] = ~wn[15];
    nbytes = (nbytes_in >= 0) ? nbytes_in : nbits / 8;

    // gate closed: offset set in the word-clock domain, then the gate opens
    @(posedge clk);
    offset = 4'(k);
    @(posedge clk);
    #(phase);
    wrst = 1'b0;
    #(tw);
    for (int j = 0; j < nbytes; j++) begin
      wclk = 1'b0;
      #0.05;
      for (int i = 0; i < 8; i++) byt[i] = s[8 * j + i];
      wd = byt;
      #(tw / 2 - 0.05);
      if (!(stop_early && j == nbytes - 1)) wclk = 1'b1;
      #(tw / 2);
    end
    // the DQS clock has stopped; the gate closes later, then the demux's reset returns wclk high
    #(4.0);
    wrst = 1'b1;
    #0.1;
    wclk = 1'b1;
    wd   = 8'h00;
  endtask

  // the read side gives exactly the words expected, in order
  task automatic expect_words(input int n, input string what);
    int bad;
    logic [15:0] g, e;
    repeat (8) @(posedge clk);
    #0.1;
    bad = 0;
    if (got.size() != n) begin
      check(0, $sformatf("%s: %0d words read, %0d expected", what, got.size(), n));
    end else begin
      for (int i = 0; i < n; i++) begin
        g = got[i];
        e = sent[i];
        if (g !== e) begin
          bad++;
          $display("  %s: word %0d read %h, sent %h (first bit %b/%b, last bit %b/%b)", what, i,
                   g, e, g[0], e[0], g[15], e[15]);
        end
      end
      check(bad == 0, $sformatf("%s: %0d of %0d words differ", what, bad, n));
    end
    got.delete();
    sent.delete();
  endtask

  initial begin
    int  kk[4];
    real tws[2];
    real phs[2];
    int  ngot, ok, last, found;

    kk  = '{0, 1, 7, 15};
    tws = '{0.987, 1.013};
    phs = '{0.13, 1.41};

    #0.1 rst_n = 1'b0;
    wrst = 1'b1;
    repeat (3) @(posedge clk);
    #0.3 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // offsets 0, 1, 7, 15; two DQS periods; two phases
    foreach (kk[a])
      foreach (tws[b])
        foreach (phs[c]) begin
          gate(kk[a], 2, tws[b], phs[c], -1, 1'b0);
          expect_words(2, $sformatf("offset %0d, wclk %0.3f ns, phase %0.2f ns", kk[a], tws[b], phs[c]));
        end

    // every offset at 1 ns
    for (int k = 0; k < 16; k++) begin
      gate(k, 2, 1.0, 0.37 + 0.1 * k, -1, 1'b0);
      expect_words(2, $sformatf("offset %0d, wclk 1.000 ns", k));
    end

    // offset 0: the last burst bit ends byte 3, so four bytes suffice
    gate(0, 2, 1.013, 0.5, 4, 1'b0);
    expect_words(2, "offset 0, no postamble byte");

    // wclk stops one edge early: the byte with the last bit is on wd but never taken
    gate(1, 2, 0.987, 0.9, -1, 1'b1);
    repeat (8) @(posedge clk);
    #0.1;
    check(got.size() == 1 && got[0] === sent[0],
          $sformatf("offset 1, last wclk edge missing: %0d word(s) read (only the first may come)", got.size()));
    got.delete();
    sent.delete();
    gate(1, 2, 0.987, 0.9, -1, 1'b0);
    expect_words(2, "offset 1 after a burst cut short");

    // three gate openings, the gate closed 2 to 4 ns between them, read side not drained in between
    fork
      begin
        gate(7, 2, 1.013, 0.2, -1, 1'b0);
        gate(15, 2, 0.987, 0.6, -1, 1'b0);
        gate(1, 2, 1.0, 1.1, -1, 1'b0);
      end
    join
    expect_words(6, "three gate openings back to back");

    // DQS at twice the read rate: 40 words at one word a ns against one word per 2 ns
    gate(0, 40, 0.5, 0.3, -1, 1'b0);
    repeat (30) @(posedge clk);
    #0.1;
    ngot = got.size();
    ok   = (ngot >= 8 && ngot < 40);
    for (int i = 0; i < 8 && i < ngot; i++) if (got[i] !== sent[i]) ok = 0;
    last = -1;
    for (int i = 0; i < ngot; i++) begin
      found = -1;
      for (int j = last + 1; j < 40; j++) if (found < 0 && sent[j] === got[i]) found = j;
      if (found < 0) ok = 0;
      else last = found;
    end
    $display("  FIFO overrun: %0d of 40 words read", ngot);
    check(ok == 1, $sformatf("FIFO overrun: %0d of 40 words read, the first 8 whole and all in order", ngot));
    check(ovf === 1'b1, "FIFO overrun raises ovf");
    got.delete();
    sent.delete();

    // rst_n (gate closed) clears ovf and the FIFO
    @(negedge clk) rst_n = 1'b0;
    @(posedge clk);
    #0.3 rst_n = 1'b1;
    repeat (3) @(posedge clk);
    #0.1;
    check(ovf === 1'b0 && rvalid === 1'b0, "rst_n clears ovf and the FIFO");
    gate(15, 2, 1.013, 0.8, -1, 1'b0);
    expect_words(2, "offset 15 after rst_n");

    $display("deser_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "deser_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
