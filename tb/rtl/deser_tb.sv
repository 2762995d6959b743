// deser_tb: unit bench of rtl/deser.sv, self-checking (exits non-zero on a failed check)

`timescale 1ns / 1ps

module deser_tb;

  logic        wclk = 1'b1;
  logic        wrst = 1'b0;
  logic [7:0]  wd = 8'h00;
  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [3:0]  offset = 4'd0;
  logic        rvalid;
  logic [15:0] rdata;
  logic        ovf;

  deser dut (.*);

  always #1.0 clk = ~clk;  // 500 MHz

  `include "check.svh"

  logic [15:0] got[$];
  always @(posedge clk) if (rvalid === 1'b1) got.push_back(rdata);

  int          seed = 2024;
  logic [15:0] sent[$];  // words the read side must give, in order

  // bits of the byte that a load puts on wd
  function automatic logic [7:0] merge(input logic [7:0] old, input logic [7:0] byt, input bit odd);
    logic [7:0] w;
    w = old;
    for (int i = odd; i < 8; i += 2) w[i] = byt[i];
    return w;
  endfunction

  // One gate opening: k stream bits ahead of D0, nburst words, then `post` edges. Edges te = tw / 8 apart
  // (tw a wclk period), the first one tw after the gate opens `phase` ns after a clock edge; the gate
  // closes `close` ns after the last edge. wclk and wd are driven as spice/demux.sp drives them: gated
  // edge n carries stream bit n, at edge 8j+8 the even demux loads byte j's even bits, at 8j+9 the odd
  // demux loads its bits and wclk falls, at 8j+11 wclk rises, and the close raises wrst and, 50 ps
  // later, wclk. The bits next to the burst are the complements of its first and last bits, so a word
  // taken a bit early or late shows. Words expected: those whose last byte the demux loads whole (its
  // edge 8j+9 comes).
  task automatic gate(input int k, input int nburst, input real tw, input real phase, input int post,
                      input real close);
    bit          s[];
    logic [15:0] wn;
    logic [7:0]  byt;
    int          nbits, nedges, last_word_byte;
    real         te;
    nbits  = k + 16 * nburst;
    nedges = nbits + post;
    te     = tw / 8.0;
    s = new[nedges + 16];
    for (int i = 0; i < nedges + 16; i++) s[i] = 1'($random(seed));
    for (int n = 0; n < nburst; n++) begin
      wn = 16'($random(seed));
      for (int i = 0; i < 16; i++) s[k + 16 * n + i] = wn[i];
      // word n is whole in the FIFO when the edge loading the odd half of its last byte comes
      last_word_byte = (k + 16 * n + 15) / 8;
      if (8 * last_word_byte + 9 <= nedges - 1) sent.push_back(wn);
    end
    if (k > 0) s[k - 1] = ~s[k];
    s[nbits] = ~s[nbits - 1];

    @(posedge clk);
    offset = 4'(k);
    @(posedge clk);
    #(phase);
    wrst = 1'b0;
    #(tw);
    for (int n = 0; n < nedges; n++) begin
      if (n >= 8 && n % 8 == 0) begin
        for (int i = 0; i < 8; i++) byt[i] = s[n - 8 + i];
        wd <= #0.04 merge(wd, byt, 1'b0);
      end
      if (n >= 9 && n % 8 == 1) begin
        for (int i = 0; i < 8; i++) byt[i] = s[n - 9 + i];
        wclk = 1'b0;
        wd <= #0.04 merge(wd, byt, 1'b1);
      end
      if (n >= 11 && n % 8 == 3) wclk = 1'b1;
      #(te);
    end
    #(close);
    wrst = 1'b1;
    #0.05 wclk = 1'b1;
  endtask

  // the read side gives exactly the words expected, in order
  task automatic expect_words(input string what);
    int bad, n;
    logic [15:0] g, e;
    repeat (8) @(posedge clk);
    #0.1;
    n = sent.size();
    bad = 0;
    if (got.size() != n) begin
      check(0, $sformatf("%s: %0d words read, %0d expected", what, got.size(), n));
    end else begin
      for (int i = 0; i < n; i++) begin
        g = got[i];
        e = sent[i];
        if (g !== e) begin
          bad++;
          $display("  %s: word %0d read %h, sent %h", what, i, g, e);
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
    int  ngot, ok, last, found, nsent;

    kk  = '{0, 1, 7, 15};
    tws = '{0.987, 1.013};
    phs = '{0.13, 1.41};

    #0.1 rst_n = 1'b0;
    wrst = 1'b1;
    repeat (3) @(posedge clk);
    #0.3 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // every offset with the 9 edges of an 8 UI postamble after the last bit: both words, the last
    // one written by the gate's close where no edge is left to raise wclk
    for (int k = 0; k < 16; k++) begin
      gate(k, 2, 1.0, 0.37 + 0.1 * k, 9, 0.3);
      check(sent.size() == 2, $sformatf("offset %0d: the bench sends both words", k));
      expect_words($sformatf("offset %0d, 9 edges after the last bit", k));
    end

    // offsets 0..3, two strobe periods, two phases, the gate closing 0.3 or 0.6 ns after the last edge
    foreach (kk[a])
      foreach (tws[b])
        foreach (phs[c]) begin
          gate(a, 2, tws[b], phs[c], 9, 0.3 + 0.3 * c);
          expect_words($sformatf("offset %0d, wclk %0.3f ns, phase %0.2f ns", a, tws[b], phs[c]));
        end

    // offsets 1, 7, 15 with a long postamble: wclk rises on an edge, the gate's close adds no word
    for (int a = 1; a < 4; a++) begin
      gate(kk[a], 2, 1.013, 0.7, 16, 0.5);
      expect_words($sformatf("offset %0d, 16 edges after the last bit", kk[a]));
    end

    // 8 edges at offset 1: the odd half of the last byte is never loaded, so the last word must not
    // come out (9 edges is the least), and the next gate opening starts clean
    gate(1, 2, 0.987, 0.9, 8, 0.3);
    check(sent.size() == 1, "offset 1, 8 edges: the bench expects one word");
    expect_words("offset 1, 8 edges after the last bit");
    gate(1, 2, 0.987, 0.9, 9, 0.3);
    expect_words("offset 1 after a burst cut short");

    // openings that load no byte, or one byte written by no edge but the closing's: the next read's
    // byte count starts from its own opening
    gate(1, 0, 1.0, 0.4, 4, 0.3);
    gate(3, 2, 1.013, 0.3, 9, 0.3);
    expect_words("offset 3 after an opening that loads no byte");
    gate(1, 0, 0.987, 0.5, 9, 0.3);
    gate(2, 2, 0.987, 0.8, 9, 0.3);
    expect_words("offset 2 after an opening that loads one byte");

    // three reads back to back, the gate closed 2 to 4 ns between them, the read side not drained
    gate(7, 2, 1.013, 0.2, 9, 0.3);
    gate(3, 2, 0.987, 0.6, 9, 0.4);
    gate(1, 1, 1.0, 1.1, 9, 0.2);
    expect_words("three reads back to back");

    // one-word bursts at every offset 0..3
    for (int k = 0; k < 4; k++) begin
      gate(k, 1, 1.0, 0.5, 9, 0.3);
      expect_words($sformatf("one word at offset %0d", k));
    end

    // the strobe at twice the read rate: the FIFO overflows, what comes out is in order
    gate(0, 40, 0.5, 0.3, 9, 0.3);
    repeat (30) @(posedge clk);
    #0.1;
    ngot  = got.size();
    nsent = sent.size();
    ok    = (ngot >= 8 && ngot < nsent);
    for (int i = 0; i < 8 && i < ngot; i++) if (got[i] !== sent[i]) ok = 0;
    last = -1;
    for (int i = 0; i < ngot; i++) begin
      found = -1;
      for (int j = last + 1; j < nsent; j++) if (found < 0 && sent[j] === got[i]) found = j;
      if (found < 0) ok = 0;
      else last = found;
    end
    $display("  FIFO overrun: %0d of %0d words read", ngot, nsent);
    check(ok == 1, $sformatf("FIFO overrun: %0d of %0d words read, the first 8 whole and all in order", ngot,
                             nsent));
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
    gate(15, 2, 1.013, 0.8, 9, 0.3);
    expect_words("offset 15 after rst_n");

    $display("deser_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "deser_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
