// ser16to8_tb: unit bench of rtl/ser16to8.sv in Icarus (iverilog -g2012), self-checking: it exits
// non-zero on any failed check.
//
// A 1 GHz ck1g; the word-domain logic of the bench launches 48 words (fixed-seed random, a different
// set for each shift) on the rising edges of the module's clk_w. For every shift 0..7 the lane is reset
// (asserted at an arbitrary time, with the divider in either phase) and released at a known ck1g edge R;
// each byte on q is then compared bit for bit with the words' bit stream delayed by the shift, at the
// latency the module's header gives (lower byte of the first word on q from edge R+3 at shift 0), from
// R+1 to the last byte: words out in order, lower byte first, no bit lost or added. clk_w is checked
// to rise at R+1, R+3, ... in every case.

`timescale 1ns / 1ps

module ser16to8_tb;

  localparam int NW = 48;

  logic        ck1g = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word = 16'hdead;
  logic [2:0]  shift = 3'd0;
  logic        clk_w, rst_w_n;
  logic [7:0]  q;

  ser16to8 dut (.*);

  always #0.5 ck1g = ~ck1g;  // 1 GHz

  `include "check.svh"

  // the bench's word-domain logic: launches words[0], words[1], ... on clk_w rising
  logic [15:0] words[NW + 4];
  int          nlaunch;
  always @(posedge clk_w or negedge rst_w_n) begin
    if (!rst_w_n) begin
      nlaunch <= 0;
      word    <= 16'hdead;  // not a word of the stream: it must never reach q
    end else begin
      word    <= words[nlaunch];
      nlaunch <= nlaunch + 1;
    end
  end

  // stream bit p of the words (bit 0 of words[0] first); before the first word, zeros
  function automatic bit stream_bit(input int p);
    if (p < 0) return 1'b0;
    return words[p / 16][p % 16];
  endfunction

  initial begin
    int seed, bad, bad_clk, first_lo;
    logic [7:0] exp_q;

    for (int s = 0; s < 8; s++) begin
      seed = 1234 + s;
      for (int k = 0; k < NW + 4; k++) words[k] = 16'($random(seed));

      // reset at an arbitrary point: during clk_w high for even s, low for odd s
      if (s > 0) begin
        @(posedge ck1g);
        if ((s % 2 == 0) != (clk_w == 1'b1)) @(posedge ck1g);
        #0.3 rst_n = 1'b0;
      end
      shift = 3'(s);
      repeat (3) @(posedge ck1g);
      // synchronous release: between edges, so that R is the next rising edge
      @(negedge ck1g) rst_n = 1'b1;
      bad = 0;
      bad_clk = 0;
      // edge R is n = 0
      for (int n = 0; n <= 3 + 2 * NW; n++) begin
        @(posedge ck1g);
        #0.2;
        begin
          // clk_w (ph) is high in the cycles after R+1, R+3, ...
          if (clk_w !== ((n % 2) == 1)) bad_clk++;
          if (n >= 1) begin
            for (int i = 0; i < 8; i++) exp_q[i] = stream_bit(8 * (n - 3) + i - s);
            if (n < 3) exp_q = 8'h00;
            if (q !== exp_q) begin
              bad++;
              if (bad <= 3)
                $display("  shift %0d: after edge R+%0d q = %h, expected %h", s, n, q, exp_q);
            end
          end
          if (s == 0 && n == 3) first_lo = (q === words[0][7:0]);
          if (s == 0 && n == 4) first_lo = first_lo && (q === words[0][15:8]);
        end
      end
      check(bad == 0, $sformatf("shift %0d: %0d of %0d bytes differ from the stream delayed by %0d UI",
                                s, bad, 3 + 2 * NW, s));
      check(bad_clk == 0, $sformatf("shift %0d: clk_w rises at R+1, R+3, ... (%0d cycles wrong)", s, bad_clk));
      if (s == 0) check(first_lo == 1, "shift 0: lower byte of the first word on q after R+3, upper after R+4");
    end

    // a stream whose bits are all distinct in position: a walking one through 16 words, shift 0 and 5
    for (int s = 0; s < 8; s += 5) begin
      for (int k = 0; k < NW + 4; k++) words[k] = (k < 16) ? 16'(1) << k : 16'h0;
      @(posedge ck1g);
      #0.3 rst_n = 1'b0;
      shift = 3'(s);
      repeat (2) @(posedge ck1g);
      @(negedge ck1g) rst_n = 1'b1;
      bad = 0;
      for (int n = 0; n <= 3 + 2 * 18; n++) begin
        @(posedge ck1g);
        #0.2;
        if (n >= 3) begin
          // word k's bit k is stream bit 17k; it leaves in output byte (17k + s) / 8, bit (17k + s) % 8
          exp_q = '0;
          for (int k = 0; k < 16; k++)
            if ((17 * k + s) / 8 == n - 3) exp_q[(17 * k + s) % 8] = 1'b1;
          if (q !== exp_q) bad++;
        end
      end
      check(bad == 0, $sformatf("walking one, shift %0d: %0d bytes wrong", s, bad));
    end

    $display("ser16to8_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "ser16to8_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
