// prbs7: 16-bit PRBS7 generator and checker in the 500 MHz word-clock domain.
//
// Sequence: x^7 + x^6 + 1, the Fibonacci form of lofzq/prbs.py. The 7-bit state holds the last seven
// bits put out, the newest in bit 0 and the oldest in bit 6; each new bit is
//     b[n] = b[n-7] XOR b[n-6]   (state bit 6 XOR state bit 5)
// and is both put out and shifted in. From the state 1111111 (seven ones before b[0]) the sequence
// starts with its run of six zeros, 0000001000001100001010001111..., and repeats every 127 bits.
//
// Bit order: bit 0 of a word is the first bit on the wire, bit 15 the last (ser16to8 sends the lower
// byte first, retime8/ser8to4/mux4to1 send d0 of a byte first). A word's bits are b[16n] .. b[16n+15].
//
// Generator: gen_load loads gen_seed as the state (a zero seed is ignored: the all-zero state would put
// out zeros for ever); each clock with gen_en puts the next 16 bits on gen_word (registered) and
// advances the state by 16. gen_load has priority over gen_en.
//
// Checker (compares at the word offset it is given; it never searches for a shift, so a lost, added or
// late bit shows as errors and is not hidden by re-synchronising on the data):
//   - chk_seed arms it. The next valid word whose last seven bits are not all zero seeds it: the state
//     becomes that word's bits 15..9 (bit 15 the newest), the counters clear, and chk_seeded rises.
//     That word itself is not counted. An all-zero tail (idle lines) does not seed; it waits.
//   - Once seeded, each valid word is compared with the checker's own prediction, which advances by
//     16 bits per valid word whatever the data was: chk_err_word is that word's count of differing
//     bits (0..16), with chk_err_valid for one clock; chk_err_total and chk_words add up (each
//     saturates at 2^32 - 1). A single wrong bit counts once; a slipped word or bit counts as the
//     errors of every following word.
//   - chk_lock: seeded and the last LOCK_WORDS compared words had no error; one wrong bit drops it.
// Latency: chk_err_* and chk_lock follow the clock at which chk_valid was high.

`timescale 1ns / 1ps

module prbs7 #(
    parameter int LOCK_WORDS = 4  // error-free words in a row before chk_lock rises
) (
    input  logic        clk,            // 500 MHz word clock
    input  logic        rst_n,          // asynchronous reset of the word-clock domain, active low
    // generator
    input  logic        gen_load,       // load gen_seed as the state
    input  logic [6:0]  gen_seed,       // the seven bits before the first bit put out; bit 0 the newest
    input  logic        gen_en,         // put out the next word
    output logic [15:0] gen_word,       // bit 0 first on the wire
    // checker
    input  logic        chk_seed,       // arm: the next valid word seeds the checker
    input  logic        chk_valid,      // chk_word holds a received word
    input  logic [15:0] chk_word,       // received word at the trained offset, bit 0 first on the wire
    output logic        chk_seeded,
    output logic        chk_lock,
    output logic        chk_err_valid,  // chk_err_word is new
    output logic [4:0]  chk_err_word,   // differing bits in the last compared word
    output logic [31:0] chk_err_total,  // differing bits since seeding
    output logic [31:0] chk_words       // words compared since seeding
);

  // Next 16 bits and the state after them.
  function automatic logic [22:0] step16(input logic [6:0] state);
    logic [6:0]  s;
    logic [15:0] w;
    logic        b;
    s = state;
    for (int k = 0; k < 16; k++) begin
      b    = s[6] ^ s[5];
      w[k] = b;
      s    = {s[5:0], b};
    end
    return {w, s};
  endfunction

  // State that a word leaves behind: its last seven bits, bit 15 (the newest) in state bit 0.
  function automatic logic [6:0] tail7(input logic [15:0] w);
    logic [6:0] s;
    for (int k = 0; k < 7; k++) s[k] = w[15-k];
    return s;
  endfunction

  function automatic logic [4:0] popcount16(input logic [15:0] x);
    logic [4:0] n;
    n = '0;
    for (int k = 0; k < 16; k++) n = n + 5'(x[k]);
    return n;
  endfunction

  // ---- generator ----
  logic [6:0]  g_state;
  logic [22:0] g_next;
  assign g_next = step16(g_state);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      g_state  <= 7'h7F;
      gen_word <= '0;
    end else if (gen_load) begin
      if (gen_seed != 7'd0) g_state <= gen_seed;
    end else if (gen_en) begin
      gen_word <= g_next[22:7];
      g_state  <= g_next[6:0];
    end
  end

  // ---- checker ----
  localparam int RUNW = $clog2(LOCK_WORDS + 1);

  logic [6:0]      c_state;
  logic            c_armed;
  logic [22:0]     c_next;
  logic [4:0]      c_errs;
  logic [RUNW-1:0] c_run;     // error-free words in a row, saturating at LOCK_WORDS
  logic [32:0]     tot_sum;

  assign c_next  = step16(c_state);
  assign c_errs  = popcount16(c_next[22:7] ^ chk_word);
  assign tot_sum = {1'b0, chk_err_total} + {28'd0, c_errs};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      c_state       <= 7'h7F;
      c_armed       <= 1'b0;
      c_run         <= '0;
      chk_seeded    <= 1'b0;
      chk_lock      <= 1'b0;
      chk_err_valid <= 1'b0;
      chk_err_word  <= '0;
      chk_err_total <= '0;
      chk_words     <= '0;
    end else begin
      chk_err_valid <= 1'b0;
      if (chk_seed) c_armed <= 1'b1;
      if (chk_valid && (c_armed || chk_seed)) begin
        // seeding word: not compared
        if (tail7(chk_word) != 7'd0) begin
          c_state       <= tail7(chk_word);
          c_armed       <= 1'b0;
          c_run         <= '0;
          chk_seeded    <= 1'b1;
          chk_lock      <= 1'b0;
          chk_err_word  <= '0;
          chk_err_total <= '0;
          chk_words     <= '0;
        end
      end else if (chk_valid && chk_seeded) begin
        c_state       <= c_next[6:0];
        chk_err_valid <= 1'b1;
        chk_err_word  <= c_errs;
        chk_err_total <= tot_sum[32] ? '1 : tot_sum[31:0];
        if (chk_words != '1) chk_words <= chk_words + 32'd1;
        if (c_errs != 5'd0) begin
          c_run    <= '0;
          chk_lock <= 1'b0;
        end else begin
          if (c_run != RUNW'(LOCK_WORDS)) c_run <= c_run + RUNW'(1);
          chk_lock <= (c_run >= RUNW'(LOCK_WORDS - 1));
        end
      end
    end
  end

endmodule
