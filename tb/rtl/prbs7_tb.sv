// prbs7_tb: unit bench of rtl/prbs7.sv in Icarus (iverilog -g2012), self-checking: it exits non-zero
// on any failed check.
//
// The reference sequence is computed here bit by bit from b[n] = b[n-7] XOR b[n-6] with seven ones
// before b[0] (not through the module's 16-bit step), checked against the first 28 bits worked by hand
// (the same as tests/test_prbs.py) and against the properties of a maximal-length sequence (period 127,
// 64 ones, every non-zero 7-bit window once). Cases: the generator's first 127 bits and more from
// seed 1111111 and from a second seed, a zero seed ignored; the checker seeded from the data, clean
// words, valid gaps, one wrong bit (also the first and the last bit of a word) counted once, a slipped
// word and a late bit counted as the errors of every following word, an idle all-zero word refused as
// a seed, re-seeding.

`timescale 1ns / 1ps

module prbs7_tb;

  localparam int NBITS = 16 * 300;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        gen_load = 1'b0, gen_en = 1'b0;
  logic [6:0]  gen_seed = '0;
  logic [15:0] gen_word;
  logic        chk_seed = 1'b0, chk_valid = 1'b0;
  logic [15:0] chk_word = '0;
  logic        chk_seeded, chk_lock, chk_err_valid;
  logic [4:0]  chk_err_word;
  logic [31:0] chk_err_total, chk_words;

  prbs7 dut (.*);

  always #1.0 clk = ~clk;  // 500 MHz

  `include "check.svh"

  // ---- reference bits, bit-serial ----
  bit ref_bits[NBITS];
  initial begin
    bit h[NBITS + 7];
    for (int n = 0; n < 7; n++) h[n] = 1'b1;
    for (int n = 7; n < NBITS + 7; n++) h[n] = h[n-7] ^ h[n-6];
    for (int n = 0; n < NBITS; n++) ref_bits[n] = h[n+7];
  end

  // 16 reference bits from bit position p, ref_bits[p] in bit 0
  function automatic logic [15:0] ref_word_at(input int p);
    logic [15:0] w;
    for (int k = 0; k < 16; k++) w[k] = ref_bits[p+k];
    return w;
  endfunction

  function automatic int popc(input logic [15:0] x);
    int n = 0;
    for (int k = 0; k < 16; k++) n += x[k];
    return n;
  endfunction

  // drive at the falling edge, look after the rising edge
  task automatic tick();
    @(posedge clk);
    #0.1;
  endtask

  task automatic send(input logic [15:0] w);
    @(negedge clk);
    chk_valid = 1'b1;
    chk_word  = w;
    tick();
    @(negedge clk);
    chk_valid = 1'b0;
  endtask

  task automatic arm();
    @(negedge clk);
    chk_seed = 1'b1;
    tick();
    @(negedge clk);
    chk_seed = 1'b0;
  endtask

  initial begin
    string first28;
    int    ones, bad, total, exp_total, e, v;
    bit    seen[128];
    logic [15:0] w;

    #0.5;
    // ---- the reference itself ----
    first28 = "";
    for (int n = 0; n < 28; n++) first28 = {first28, ref_bits[n] ? "1" : "0"};
    check(first28 == "0000001000001100001010001111", {"reference's first 28 bits: ", first28});
    ones = 0;
    for (int n = 0; n < 127; n++) ones += ref_bits[n];
    check(ones == 64, $sformatf("reference: %0d ones in 127 bits (64)", ones));
    bad = 0;
    for (int n = 0; n + 127 < NBITS; n++) if (ref_bits[n] != ref_bits[n+127]) bad++;
    check(bad == 0, "reference repeats every 127 bits");
    for (int k = 0; k < 128; k++) seen[k] = 0;
    bad = 0;
    for (int n = 0; n < 127; n++) begin
      v = 0;
      for (int k = 0; k < 7; k++) v = (v << 1) | ref_bits[n+k];
      if (v == 0 || seen[v]) bad++;
      seen[v] = 1;
    end
    check(bad == 0, "reference: each non-zero 7-bit window once a period");

    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    tick();
    check(!chk_seeded && !chk_lock && chk_err_total == 0, "checker unseeded after reset");

    // ---- generator from seed 1111111: the first 127 bits and the next 3 periods ----
    @(negedge clk);
    gen_seed = 7'h7F;
    gen_load = 1'b1;
    tick();
    @(negedge clk);
    gen_load = 1'b0;
    gen_en   = 1'b1;
    bad = 0;
    for (int m = 0; m < 32; m++) begin
      tick();
      for (int k = 0; k < 16; k++) if (gen_word[k] !== ref_bits[16*m+k]) bad++;
      if (m == 0) check(gen_word == 16'h3040,
                        $sformatf("first word from 1111111 is 16'h3040 (bits 0000001000001100), got %h", gen_word));
      if (m == 7) check(bad == 0, $sformatf("generator's first 128 bits from 1111111: %0d wrong", bad));
    end
    check(bad == 0, $sformatf("generator's first 512 bits from 1111111: %0d wrong", bad));
    @(negedge clk) gen_en = 1'b0;

    // ---- second seed: the seven bits b[5..11] (0100000, oldest in bit 6) give b[12..] ----
    @(negedge clk);
    gen_seed = 7'b0100000;
    gen_load = 1'b1;
    tick();
    @(negedge clk);
    gen_load = 1'b0;
    gen_en   = 1'b1;
    bad = 0;
    for (int m = 0; m < 20; m++) begin
      tick();
      if (gen_word !== ref_word_at(12 + 16 * m)) bad++;
    end
    check(bad == 0, $sformatf("generator from seed 0100000 continues the sequence at b[12]: %0d words wrong", bad));

    // ---- zero seed ignored: the state is kept ----
    @(negedge clk);
    gen_en   = 1'b0;
    gen_seed = 7'd0;
    gen_load = 1'b1;
    tick();
    @(negedge clk);
    gen_load = 1'b0;
    gen_en   = 1'b1;
    tick();
    check(gen_word === ref_word_at(12 + 16 * 20), "a zero seed is ignored: the generator goes on");
    @(negedge clk) gen_en = 1'b0;

    // ---- checker: unarmed words are not counted ----
    send(ref_word_at(0));
    check(!chk_seeded && !chk_err_valid, "unarmed checker ignores words");

    // ---- checker: an idle all-zero word does not seed; the next word does ----
    arm();
    send(16'h0000);
    check(!chk_seeded, "an all-zero word does not seed the checker");
    send(ref_word_at(0));
    check(chk_seeded && !chk_lock && chk_words == 0, "seeded from the data, the seeding word not counted");

    // clean words with gaps in valid; lock after LOCK_WORDS = 4
    for (int m = 1; m <= 10; m++) begin
      send(ref_word_at(16 * m));
      check(chk_err_valid && chk_err_word == 0, $sformatf("clean word %0d: no error", m));
      check(chk_lock == (m >= 4), $sformatf("lock after word %0d is %0b", m, chk_lock));
      repeat (m % 3) tick();  // gaps of 0..2 clocks with valid low
    end
    check(chk_err_total == 0 && chk_words == 10, "10 clean words: 0 errors");

    // one wrong bit in the middle, then the first bit, then the last bit of a word: each counted once
    exp_total = 0;
    for (int m = 11; m <= 40; m++) begin
      w = ref_word_at(16 * m);
      if (m == 12) w[5] = ~w[5];
      if (m == 20) w[0] = ~w[0];
      if (m == 28) w[15] = ~w[15];
      send(w);
      exp_total += (m == 12 || m == 20 || m == 28);
      check(chk_err_word == ((m == 12 || m == 20 || m == 28) ? 1 : 0),
            $sformatf("word %0d: %0d errors", m, chk_err_word));
      if (m == 12 || m == 20 || m == 28) check(!chk_lock, $sformatf("lock drops on the wrong bit of word %0d", m));
      if (m == 16) check(chk_lock, "lock back after 4 clean words");
    end
    check(chk_err_total == 3 && chk_words == 40,
          $sformatf("three single-bit errors counted once each: total %0d (3) over %0d words", chk_err_total, chk_words));

    // slipped word: word 42 is lost, so 43.. arrive where 42.. are expected
    send(ref_word_at(16 * 41));
    exp_total = 3;
    for (int m = 43; m <= 60; m++) begin
      e = popc(ref_word_at(16 * m) ^ ref_word_at(16 * (m - 1)));
      send(ref_word_at(16 * m));
      exp_total += e;
      check(chk_err_word == e, $sformatf("slipped word: word %0d has %0d errors (%0d)", m, chk_err_word, e));
      check(!chk_lock, "no lock after a slipped word");
    end
    check(chk_err_total == exp_total && exp_total > 3 + 18 * 4,
          $sformatf("slipped word: total %0d (%0d)", chk_err_total, exp_total));

    // re-seed, then a late bit: from word 72 on the words start one bit later (a bit was lost)
    arm();
    send(ref_word_at(16 * 70));
    check(chk_seeded && chk_err_total == 0 && chk_words == 0, "re-seeding clears the counts");
    send(ref_word_at(16 * 71));
    check(chk_err_word == 0, "clean after re-seeding");
    exp_total = 0;
    for (int m = 72; m <= 90; m++) begin
      e = popc(ref_word_at(16 * m + 1) ^ ref_word_at(16 * m));
      send(ref_word_at(16 * m + 1));
      exp_total += e;
      check(chk_err_word == e, $sformatf("late bit: word %0d has %0d errors (%0d)", m, chk_err_word, e));
    end
    check(chk_err_total == exp_total && exp_total > 19 * 4 && !chk_lock,
          $sformatf("late bit: total %0d (%0d), no lock", chk_err_total, exp_total));

    // loopback: the generator straight into the checker, 254 words (2 x 127: every phase of a period)
    @(negedge clk);
    gen_seed = 7'h7F;
    gen_load = 1'b1;
    tick();
    @(negedge clk);
    gen_load = 1'b0;
    arm();
    for (int m = 0; m < 255; m++) begin
      @(negedge clk);
      gen_en = 1'b1;
      tick();
      @(negedge clk);
      gen_en = 1'b0;
      send(gen_word);
    end
    check(chk_seeded && chk_lock && chk_err_total == 0 && chk_words == 254,
          $sformatf("loopback: %0d words, %0d errors, lock %0b", chk_words, chk_err_total, chk_lock));

    $display("prbs7_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "prbs7_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
