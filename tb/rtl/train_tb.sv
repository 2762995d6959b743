// train_tb: unit bench of rtl/train.sv in Icarus (iverilog -g2012), self-checking: it prints
// 'train_unit: N passed, M failed' and exits non-zero on any failed check.
//
// Around train: one prbs7 (rtl/prbs7.sv, its checker) per DQ bit on the words the stand-in gives, and a
// behavioural stand-in of the byte's read and write paths (bench only, not product code):
//   - Read DQS: its first toggling edge at UI e from the read command (any real phase), a 4 UI static
//     preamble before it, NE = 44 toggling edges one a UI (4 preamble, 32 burst, 8 postamble), a 4 UI
//     static postamble, then released lines. The stand-in decodes the gate from train's gate stream
//     (16 UIs a word) and counts the edges inside it: an edge within EPS (0.08 UI) of a gate edge is
//     counted or not at random; each UI of open gate on released lines adds a spurious edge with
//     probability `noise` (DR-8). The count goes back on gate_edges.
//   - Read data, per bit: the burst (the known word twice, the bit's PRBS7 running on from burst to burst,
//     or the last write) sits at stream position off[b] (the bit's whole-UI offset placed by the bench)
//     between random preamble and postamble bits; the two words at train's offset u are stream bits
//     16n + u .. 16n + u + 15. The bit reads cleanly only when its delay code is in its pass window (a
//     mask of codes placed by the bench) and the gate opened inside the static preamble and closed inside
//     the static postamble; otherwise every bit of both words is random. Masks of codes at which the
//     burst sits one UI earlier or later (the same eye seen one UI on) can be placed as well.
//   - Write: the DRAM captures the byte correctly only when n K + trim lies in [n0 K + tlo, n0 K + thi],
//     n the UIs write DQS leaves early (wdq_launch - wdqs_launch), K = 42 trim codes a UI (3 ps steps,
//     125 ps UI), (n0, tlo..thi) placed by the bench; otherwise each bit stores random bits.
// Cases: gate training at 16 DQS arrival phases across 1 ns in 0.5 UI steps (every UI position; the
// integer phases put every gate edge on a strobe edge), with noise 0, 0.25 and 0.5; whole-UI offsets
// (j + 5 b) mod 16, so each bit meets every offset 0..15 over the 16 cases and the bits of a case all
// differ; pass windows at the low end (0..19), the high end (44..63), the middle and between, rotated
// over the bits (a window cut at code 0 or 63 is placed half the byte's mean uncut width inside its inner
// edge); windows in the first four and the last four codes only, which only the offset scan's end probes
// find, and a byte whose windows are all cut with nothing one UI on (the widest part seen stands for the
// whole width); a byte whose windows are all cut with the eye's other part one UI on, cut at the far end
// or whole, and bits at offsets 0 and 15 that cannot step; write-DQS launch n0 = 0..3 with trim windows
// of 24 codes starting at 0, 9, 18, 27, 40
// (centres across the UI); an empty window and a window in two runs (flags); runs of passes beside a
// window, ignored up to a quarter of its width and flagged beyond it (short runs); a write that never passes
// (flag); a read path that never answers (time-out). Every result is checked against the placement: the
// gate's opening at least 0.5 UI inside the static preamble and 1.5 UI before the first edge, its
// closing at least 1.5 UI after the last edge and before the release; each offset; each code the centre
// (rounded down) of the window placed, or the cut window's rule; launch and trim; the flags.
// KWORD's 15 nonzero rotations are each checked to differ from it. The whole run is 21 trainings of
// 55,000 to 97,000 word clocks (train sweeps the bits one at a time), about 160 CPU-s in Icarus 13 (most
// of it in the bench's stand-in and the eight checkers, not in train).

`timescale 1ns / 1ps

module train_tb;

  localparam int NB = 8;
  localparam int NE = 44;
  localparam int K  = 42;
  localparam int WDQ_SHIFT = 3;
  localparam logic [15:0] KWORD = 16'h3A17;
  localparam int EPS = 8;  // hundredths of a UI: an edge this close to a gate edge passes at random

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic start = 1'b0;
  always #1.0 clk = ~clk;  // 500 MHz

  logic                busy, done, res_load, timeout, wr_edge;
  logic [3:0]          step_done, step_fail;
  logic [NB-1:0]       off_fail, win_flag, win_edge;
  logic                rd_cmd, wr_cmd;
  logic [1:0]          rd_mode;
  logic [15:0]         gate_word, wr_word;
  logic                gate_edges_valid = 1'b0;
  logic [6:0]          gate_edges = '0;
  logic [NB-1:0]       rvalid = '0;
  logic [NB-1:0][15:0] rdata = '0;
  logic [NB-1:0]       chk_seed, chk_err_valid;
  logic [NB-1:0][4:0]  chk_err_word;
  logic [7:0]          gate_open, gate_close;
  logic [NB-1:0][5:0]  dq_dly;
  logic [NB-1:0][3:0]  dq_uioff;
  logic [5:0]          wdqs_trim;
  logic [2:0]          wdqs_launch, wdq_launch;

  train #(.KWORD(KWORD), .WDQ_SHIFT(WDQ_SHIFT)) dut (.*);

  // the lane's PRBS checkers, one a bit
  for (genvar b = 0; b < NB; b++) begin : g_chk
    logic [15:0] gw;
    logic        sd, lk;
    logic [31:0] tot, nw;
    prbs7 u_chk (
        .clk, .rst_n, .gen_load(1'b0), .gen_seed(7'd0), .gen_en(1'b0), .gen_word(gw),
        .chk_seed(chk_seed[b]), .chk_valid(rvalid[b]), .chk_word(rdata[b]), .chk_seeded(sd),
        .chk_lock(lk), .chk_err_valid(chk_err_valid[b]), .chk_err_word(chk_err_word[b]),
        .chk_err_total(tot), .chk_words(nw));
  end

  `include "check.svh"

  // ---------------- the case placed by the bench ----------------
  int          e100;              // first toggling read-DQS edge, hundredths of a UI from the command
  int          noise16;           // spurious edge a UI of gate open on released lines, in 1/65536
  int          off[NB];           // whole-UI offset of each bit
  logic [63:0] wmask[NB];         // pass window of each bit (codes) at its offset
  logic [63:0] wdn[NB], wup[NB];  // and at offsets one below and one above (the same eye one UI on)
  int          n0, tlo, thi;      // write: launch (UIs early) and trim window
  bit          dead;              // the read path never answers

  // ---------------- stand-in of the read and write paths ----------------
  logic [6:0]  pstate[NB];        // the DRAM's PRBS7 of each bit (x^7 + x^6 + 1, as prbs7)
  logic [31:0] wmem[NB];          // last write captured, per bit
  int          nreads, nwrites;

  // the bench's random bits: xorshift32 from a fixed seed (plain arithmetic: no system call a draw)
  logic [31:0] xs = 32'h2545_F491;
  function automatic logic [31:0] rnd32();
    xs = xs ^ (xs << 13);
    xs = xs ^ (xs >> 17);
    xs = xs ^ (xs << 5);
    return xs;
  endfunction

  function automatic bit rbit();
    logic [31:0] r;
    r = rnd32();
    return r[31];
  endfunction

  function automatic bit chance(input int p16);  // probability p16 / 65536
    logic [31:0] r;
    r = rnd32();
    return int'(r[31:16]) < p16;
  endfunction

  // index of the one bit of a one-hot vector
  function automatic int idx(input logic [256:0] oh);
    int i;
    i = 0;
    for (int sh = 8; sh >= 0; sh--) if ((oh >> (i + (1 << sh))) != 0) i += 1 << sh;
    return i;
  endfunction

  function automatic logic [31:0] prbs32(input int b);
    logic [31:0] w;
    logic [6:0]  st;
    st = pstate[b];
    for (int k = 0; k < 32; k++) begin
      w[k] = st[6] ^ st[5];
      st   = {st[5:0], w[k]};
    end
    pstate[b] = st;
    return w;
  endfunction

  logic [255:0] gon;
  function automatic bit on(input int u);
    return (u >= 0 && u < 256) ? gon[u] : 1'b0;
  endfunction

  initial begin : standin
    logic [1:0]  mode;
    int          u[NB], c[NB];
    int          cnt, o, cl, nruns;
    bit          good, pass;
    logic [63:0] s;
    logic [31:0] burst;
    logic [NB-1:0][15:0] w0, w1;  // whole vectors: one update event a word for the checkers
    forever begin
      @(posedge clk);
      if (wr_cmd === 1'b1) begin
        nwrites++;
        pass = ((int'(wdq_launch) - int'(wdqs_launch)) * K + int'(wdqs_trim) >= n0 * K + tlo) &&
               ((int'(wdq_launch) - int'(wdqs_launch)) * K + int'(wdqs_trim) <= n0 * K + thi);
        for (int b = 0; b < NB; b++)
          wmem[b] = pass ? {wr_word, wr_word} : rnd32();
      end
      if (rd_cmd === 1'b1 && !dead) begin
        nreads++;
        mode = rd_mode;
        for (int b = 0; b < NB; b++) begin
          u[b] = dq_uioff[b];
          c[b] = dq_dly[b];
        end
        gon[15:0] = gate_word;
        for (int k = 1; k < 16; k++) begin
          @(posedge clk);
          gon[16*k +: 16] = gate_word;
        end
        // gate: one run [o, cl)? (the run's lowest bit, then the carry that clears the run)
        begin
          logic [256:0] x, lowb, y;
          x    = {1'b0, gon};
          lowb = x & (~x + 257'd1);
          y    = x + lowb;
          o    = (x == 0) ? -1 : idx(lowb);
          cl   = (x == 0) ? -1 : idx(y & (~y + 257'd1));
          nruns = (x == 0) ? 0 : (((y & x) == 0) ? 1 : 2);
        end
        // in hundredths of a UI: the gate opens inside the static preamble and closes inside the
        // static postamble, EPS clear of its ends
        good = (nruns == 1) && (100 * o >= e100 - 400 + EPS) && (100 * o <= e100 - EPS) &&
               (100 * cl >= e100 + 100 * (NE - 1) + EPS) && (100 * cl <= e100 + 100 * (NE + 4) - EPS);
        // edges through the gate
        cnt = 0;
        for (int k = 0; k < NE; k++) begin
          int t, us, f;
          bit in;
          t  = e100 + 100 * k;
          us = t / 100;
          f  = t % 100;
          in = on(us);
          if (f < EPS && on(us) != on(us - 1)) in = rbit();
          if (f > 100 - EPS && on(us) != on(us + 1)) in = rbit();
          cnt += in;
        end
        // spurious edges: UIs of open gate whose middle lies on released lines
        if (noise16 > 0)
          for (int k = (nruns == 1) ? o : 0; k < ((nruns == 1) ? cl : 256); k++)
            if (gon[k] && (100 * k + 50 < e100 - 400 || 100 * k + 50 > e100 + 100 * (NE + 4)) &&
                chance(noise16)) cnt++;
        if (cnt > 127) cnt = 127;
        // data of each bit
        for (int b = 0; b < NB; b++) begin
          case (mode)
            2'd0:    burst = {KWORD, KWORD};
            2'd1:    burst = prbs32(b);
            default: burst = wmem[b];
          endcase
          // random bits around the burst at the offset whose window holds the code; all random if the bit
          // does not read cleanly
          s = {rnd32(), rnd32()};
          if (good && (wmask[b][c[b]] || wdn[b][c[b]] || wup[b][c[b]])) begin
            int p;
            p = off[b] + (wdn[b][c[b]] ? -1 : (wup[b][c[b]] ? 1 : 0));
            s = (s & ~(64'hFFFF_FFFF << p)) | ({32'd0, burst} << p);
          end
          w0[b] = s[u[b] +: 16];
          w1[b] = s[16 + u[b] +: 16];
        end
        // answers: the gate count and the first words, then the second words
        repeat (2) @(posedge clk);
        gate_edges_valid <= 1'b1;
        gate_edges       <= 7'(cnt);
        rdata            <= w0;
        rvalid <= '1;
        @(posedge clk);
        gate_edges_valid <= 1'b0;
        rdata            <= w1;
        @(posedge clk);
        rvalid <= '0;
      end
    end
  end

  // ---------------- one case ----------------
  // windows placed by the bench, by index
  function automatic logic [63:0] span(input int lo, input int hi);
    logic [63:0] m;
    m = '0;
    for (int k = lo; k <= hi; k++) m[k] = 1'b1;
    return m;
  endfunction

  function automatic logic [63:0] place(input int i);
    case (i % 8)
      0: return span(0, 19);    // low end
      1: return span(44, 63);   // high end
      2: return span(22, 41);   // middle
      3: return span(3, 24);
      4: return span(30, 49);
      5: return span(12, 29);
      6: return span(38, 60);
      default: return span(17, 40);
    endcase
  endfunction

  // the offset scan's probe codes, in train's order
  int probes[17] = '{24, 40, 8, 56, 0, 63, 16, 32, 48, 4, 12, 20, 28, 36, 44, 52, 60};

  // the widest run of a mask (the first of equal ones), the number of runs and the widest other run
  task automatic runs_of(input logic [63:0] m, output int lo, output int hi, output int n,
                         output int other);
    n = 0; lo = -1; hi = -1; other = 0;
    for (int k = 0; k < 64; k++)
      if (m[k] && (k == 63 || !m[k + 1])) begin : run_ends
        int s0;
        s0 = k;
        while (s0 > 0 && m[s0 - 1]) s0--;
        n++;
        if (lo < 0 || k - s0 > hi - lo) begin
          if (lo >= 0 && hi - lo + 1 > other) other = hi - lo + 1;
          lo = s0;  hi = k;
        end else if (k - s0 + 1 > other) begin
          other = k - s0 + 1;
        end
      end
  endtask

  // the mask of bit b at offset u
  function automatic logic [63:0] mask_at(input int b, input int u);
    if (u == off[b]) return wmask[b];
    if (u == off[b] - 1) return wdn[b];
    if (u == off[b] + 1) return wup[b];
    return '0;
  endfunction

  // the code train must give a window lo..hi, whole the byte's whole window width
  function automatic int placed(input int lo, input int hi, input int whole);
    int w, half;
    w = (hi - lo + 1 > whole) ? hi - lo + 1 : whole;
    half = (w - 1) / 2;
    if (lo == 0 && hi != 63) return (hi - half < 0) ? 0 : hi - half;
    if (hi == 63 && lo != 0) return (lo + half > 63) ? 63 : lo + half;
    return (lo + hi) / 2;
  endfunction

  task automatic run_case(input string name, input bit expect_gate, input bit expect_wr);
    int          t0, clocks;
    bit          exp_off_fail[NB], exp_flag[NB], exp_edge[NB];
    int          lo[NB], hi[NB], nr[NB], other[NB], u0[NB], exp_off[NB], exp_code[NB];
    bit          any_off, any_flag;
    int          whole;
    real         ro, rc, e;
    // reset, then start
    rst_n = 1'b1;
    #0.3 rst_n = 1'b0;
    for (int b = 0; b < NB; b++) pstate[b] = 7'h7F ^ 7'(b * 9 + 1);
    nreads = 0; nwrites = 0;
    repeat (2) @(posedge clk);
    #0.3 rst_n = 1'b1;
    @(posedge clk);
    #0.1 start = 1'b1;
    @(posedge clk);
    #0.1 start = 1'b0;
    clocks = 0;
    while (done !== 1'b1 && clocks < 300000) begin
      @(posedge clk);
      clocks++;
    end
    check(done === 1'b1 && busy === 1'b0, $sformatf("%s: training ended (%0d clocks)", name, clocks));

    // expected per bit from the placement
    any_off = 0; any_flag = 0;
    for (int b = 0; b < NB; b++) begin
      // the offset scan: the first probe, then the first offset, at which the bit reads
      u0[b] = -1;
      foreach (probes[k])
        for (int u = 0; u < 16; u++) begin
          logic [63:0] m;
          m = mask_at(b, u);
          if (u0[b] < 0 && m[probes[k]]) u0[b] = u;
        end
      exp_off_fail[b] = (u0[b] < 0);
      // the window at that offset: the widest run of the mask; another run counts if it is wider than a
      // quarter of it (rtl/train.sv's step 3)
      begin
        int l, h, n, o;
        runs_of(mask_at(b, u0[b]), l, h, n, o);
        lo[b] = l;  hi[b] = h;  nr[b] = n;  other[b] = o;
      end
      exp_flag[b] = exp_off_fail[b] || (nr[b] == 0) || (4 * other[b] > hi[b] - lo[b] + 1);
      any_off |= exp_off_fail[b];
      any_flag |= exp_flag[b];
    end

    if (dead) begin
      check(timeout === 1'b1 && step_done === 4'b0001 && step_fail === 4'b0001,
            $sformatf("%s: time-out ends the gate step (timeout %b done %b fail %b)", name, timeout,
                      step_done, step_fail));
      $display("  %s: timeout %b, step_done %b, step_fail %b, %0d clocks", name, timeout, step_done,
               step_fail, clocks);
      return;
    end

    // whole window width: mean of the uncut windows, else the widest part seen
    begin
      int sum, n, wmax;
      sum = 0; n = 0; wmax = 0;
      for (int b = 0; b < NB; b++)
        if (!exp_flag[b]) begin
          if (lo[b] != 0 && hi[b] != 63) begin
            sum += hi[b] - lo[b] + 1;
            n++;
          end
          if (hi[b] - lo[b] + 1 > wmax) wmax = hi[b] - lo[b] + 1;
        end
      whole = (n > 0) ? sum / n : wmax;
      // Each bit's offset, code and edge mark. With no whole window in the byte, a cut bit looks one
      // UI on (offset - 1 when cut at 0, + 1 at 63): a whole window there takes the bit, a part cut at
      // the far end gives the width as the wider part plus half the other, placed from the inner edge
      // of the part on whose side the centre falls; otherwise the widest part stands for the width.
      for (int b = 0; b < NB; b++) begin
        bit cut0, cut63;
        exp_off[b]  = exp_off_fail[b] ? 0 : u0[b];
        exp_code[b] = placed(lo[b], hi[b], whole);
        exp_edge[b] = (lo[b] == 0 || hi[b] == 63);
        cut0  = lo[b] == 0 && hi[b] != 63;
        cut63 = hi[b] == 63 && lo[b] != 0;
        if (!exp_flag[b] && n == 0 && (cut0 || cut63) && (cut0 ? u0[b] > 0 : u0[b] < 15)) begin
          int u1, blo, bhi, bn, bo, wa, wb, w2, h;
          u1 = cut0 ? u0[b] - 1 : u0[b] + 1;
          runs_of(mask_at(b, u1), blo, bhi, bn, bo);
          if (bn > 0 && blo != 0 && bhi != 63 && bhi - blo + 1 > hi[b] - lo[b] + 1) begin
            exp_off[b] = u1;  exp_code[b] = (blo + bhi) / 2;  exp_edge[b] = 0;
          end else if (bn > 0 && (cut0 ? bhi == 63 && blo != 0 : blo == 0 && bhi != 63)) begin
            wa = hi[b] - lo[b] + 1;
            wb = bhi - blo + 1;
            w2 = (wa > wb) ? wa + wb / 2 : wb + wa / 2;
            h  = (w2 - 1) / 2;
            if (cut0) begin
              if (hi[b] - h >= 0) exp_code[b] = hi[b] - h;
              else begin exp_off[b] = u1;  exp_code[b] = blo + h; end
            end else begin
              if (lo[b] + h <= 63) exp_code[b] = lo[b] + h;
              else begin exp_off[b] = u1;  exp_code[b] = bhi - h; end
            end
          end
        end
      end
    end

    // step 1: gate
    ro = gate_open;  rc = gate_close;  e = e100 / 100.0;
    check(step_done[0] === 1'b1 && step_fail[0] === !expect_gate,
          $sformatf("%s: gate step done %b fail %b", name, step_done[0], step_fail[0]));
    if (expect_gate) begin
      check(ro >= e - 4.0 + 0.5 && ro <= e - 1.5,
            $sformatf("%s: gate opens at UI %0d, static preamble from %.2f, first edge %.2f", name,
                      gate_open, e - 4.0, e));
      check(rc >= e + NE - 1 + 1.5 && rc <= e + NE + 4 - 1.5,
            $sformatf("%s: gate closes at UI %0d, last edge %.2f, release %.2f", name, gate_close,
                      e + NE - 1, e + NE + 4));
    end
    check(timeout === 1'b0, $sformatf("%s: no time-out", name));

    // step 2: offsets
    check(step_done[1] === 1'b1 && step_fail[1] === any_off,
          $sformatf("%s: offset step done %b fail %b (expected fail %b)", name, step_done[1],
                    step_fail[1], any_off));
    for (int b = 0; b < NB; b++) begin
      check(off_fail[b] === exp_off_fail[b],
            $sformatf("%s: bit %0d offset flag %b, expected %b", name, b, off_fail[b], exp_off_fail[b]));
      if (!exp_off_fail[b])
        check(dq_uioff[b] == exp_off[b],
              $sformatf("%s: bit %0d offset %0d, expected %0d (placed %0d)", name, b, dq_uioff[b], exp_off[b],
                        off[b]));
    end

    // step 3: windows
    check(step_done[2] === 1'b1 && step_fail[2] === any_flag,
          $sformatf("%s: centring step done %b fail %b (expected fail %b)", name, step_done[2],
                    step_fail[2], any_flag));
    for (int b = 0; b < NB; b++) begin
      check(win_flag[b] === exp_flag[b],
            $sformatf("%s: bit %0d window flag %b, expected %b (%0d runs, widest %0d..%0d, other %0d wide)",
                      name, b, win_flag[b], exp_flag[b], nr[b], lo[b], hi[b], other[b]));
      if (!exp_flag[b]) begin
        check(dq_dly[b] == exp_code[b],
              $sformatf("%s: bit %0d code %0d, window placed %0d..%0d (code %0d, whole width %0d)", name, b,
                        dq_dly[b], lo[b], hi[b], exp_code[b], whole));
        check(win_edge[b] === exp_edge[b], $sformatf("%s: bit %0d edge mark %b", name, b, win_edge[b]));
      end else if (!exp_off_fail[b]) begin
        logic [63:0] m;
        m = mask_at(b, u0[b]);
        check(m[dq_dly[b]] === 1'b1,
              $sformatf("%s: flagged bit %0d left at code %0d, which reads", name, b, dq_dly[b]));
      end
    end

    // step 4: write DQS
    check(step_done[3] === 1'b1 && step_fail[3] === !expect_wr,
          $sformatf("%s: write step done %b fail %b", name, step_done[3], step_fail[3]));
    check(wdq_launch == WDQ_SHIFT, $sformatf("%s: DQ launch %0d", name, wdq_launch));
    if (expect_wr) begin
      check(int'(wdq_launch) - int'(wdqs_launch) == n0,
            $sformatf("%s: write DQS %0d UI early, placed %0d", name,
                      int'(wdq_launch) - int'(wdqs_launch), n0));
      check(wdqs_trim == (tlo + thi) / 2,
            $sformatf("%s: write-DQS trim %0d, window placed %0d..%0d (centre %0d)", name, wdqs_trim,
                      tlo, thi, (tlo + thi) / 2));
      check(wr_edge === (tlo == 0 || thi == 63), $sformatf("%s: write edge mark %b", name, wr_edge));
    end
    $display("  %s: e %.2f UI, gate %0d..%0d, offsets %0d %0d %0d %0d %0d %0d %0d %0d, codes %0d %0d %0d %0d %0d %0d %0d %0d, flags %b/%b, wdqs %0d UI early trim %0d, fail %b, %0d reads, %0d clocks",
             name, e, gate_open, gate_close, dq_uioff[0], dq_uioff[1], dq_uioff[2], dq_uioff[3],
             dq_uioff[4], dq_uioff[5], dq_uioff[6], dq_uioff[7], dq_dly[0], dq_dly[1], dq_dly[2],
             dq_dly[3], dq_dly[4], dq_dly[5], dq_dly[6], dq_dly[7], off_fail, win_flag,
             int'(wdq_launch) - int'(wdqs_launch), wdqs_trim, step_fail, nreads, clocks);
  endtask

  // the case's placement: phase index j
  task automatic setup(input int j);
    e100    = 6000 + 50 * j;
    noise16 = (j == 0) ? 0 : ((j % 2) ? 32768 : 16384);  // 0, 0.5, 0.25
    for (int b = 0; b < NB; b++) begin
      off[b]   = (j + 5 * b) % 16;
      wmask[b] = place(b + j);
      wdn[b]   = '0;
      wup[b]   = '0;
    end
    n0   = j % 4;
    tlo  = (j % 5 == 0) ? 0 : (j % 5 == 1) ? 9 : (j % 5 == 2) ? 18 : (j % 5 == 3) ? 27 : 40;
    thi  = tlo + 23;
    dead = 0;
  endtask

  initial begin
    // KWORD: no nonzero rotation maps it onto itself
    for (int r = 1; r < 16; r++) begin
      logic [15:0] rot;
      rot = (KWORD << r) | (KWORD >> (16 - r));
      check(rot != KWORD, $sformatf("KWORD %h rotated by %0d is %h", KWORD, r, rot));
    end

    for (int j = 0; j < 16; j++) begin
      setup(j);
      run_case($sformatf("phase %0d", j), 1, 1);
    end

    // an empty window (bit 5) and a window in two runs (bit 2)
    setup(3);
    e100 = 6125;
    wmask[2] = span(0, 9) | span(50, 63);
    wmask[5] = '0;
    run_case("flags", 1, 1);

    // runs of passes beside the window: at most a quarter of its width they are ignored, wider they flag
    // the bit. Bit 1: 34..58 and a lone pass at 60 (the logic bench's split window, gate_p3), code 46;
    // bit 3: 24..43 (20 wide) and 18..22 (5, a quarter), code 33; bit 4: 20..39 and 42..47 (6 of 20),
    // flagged; bit 6: 8..17 and 40..49, equal runs, flagged; bit 7: 0..1 and 5..24, code 14, edge mark
    // not set (the window is 5..24).
    setup(5);
    wmask[1] = span(34, 58) | span(60, 60);
    wmask[3] = span(18, 22) | span(24, 43);
    wmask[4] = span(20, 39) | span(42, 47);
    wmask[6] = span(8, 17) | span(40, 49);
    wmask[7] = span(0, 1) | span(5, 24);
    run_case("short runs", 1, 1);

    // windows in the first four codes (bit 0) and the last four (bit 3), found only at probes 0 and 63,
    // and one cut at 0 whose inner edge lies less than half a whole window from it (bit 6: code 0)
    setup(2);
    wmask[0] = span(0, 3);
    wmask[3] = span(60, 63);
    wmask[6] = span(0, 6);
    wdn[6] = span(57, 63);   // the byte has whole windows, so its mean and not this part sets the width
    run_case("end windows", 1, 1);

    // every window cut: the widest part seen stands for the whole width
    setup(4);
    for (int b = 0; b < NB; b++) wmask[b] = (b % 2) ? span(40 + b, 63) : span(0, 10 + 2 * b);
    run_case("all windows cut", 1, 1);

    // every window cut, each bit's other part one UI on. Bits 0 and 2 cut at 0 with the other part at
    // offset - 1 cut at 63: 0..30 and 44..63 give width 41 and code 10; 0..9 and 44..63 give 25, whose
    // centre lies on the other part's side (offset - 1, code 56). Bit 1 cut at 63, 40..63 with 0..20 at
    // offset + 1: 34, code 56. Bits 3 and 4 have a whole window one UI on, wider than the part, and
    // move there (0..26 and 28..60 at offset - 1, code 44; 56..63 and 9..23 at offset + 1, code 16).
    // Bit 5 has nothing one UI on, and bits 6 and 7 sit at offsets 0 and 15, which cannot step: the
    // widest part (31) stands for the width.
    setup(7);
    off[0] = 5;   wmask[0] = span(0, 30);   wdn[0] = span(44, 63);
    off[1] = 9;   wmask[1] = span(40, 63);  wup[1] = span(0, 20);
    off[2] = 3;   wmask[2] = span(0, 9);    wdn[2] = span(44, 63);
    off[3] = 12;  wmask[3] = span(0, 26);   wdn[3] = span(28, 60);
    off[4] = 6;   wmask[4] = span(56, 63);  wup[4] = span(9, 23);
    off[5] = 10;  wmask[5] = span(0, 28);
    off[6] = 0;   wmask[6] = span(0, 25);
    off[7] = 15;  wmask[7] = span(35, 63);
    run_case("cut windows one UI on", 1, 1);

    // a write that never passes: the window lies 5 UI early, beyond the launches tried
    setup(6);
    n0 = 5;
    run_case("write never passes", 1, 0);

    // the read path never answers
    setup(1);
    dead = 1;
    run_case("no answer", 0, 0);

    $display("train_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "train_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
