// zq_unit_tb: self-checking bench of zq_fsm and zq_cnt through zq_top, on a comparator model in code units.

`timescale 1ns / 1ps

module zq_unit_tb;

  // ---- the logic ----
  logic       clk = 1'b0, rst_n = 1'b0, zq_en = 1'b0, clk_cn = 1'b0, outp = 1'b0;
  logic       step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi, busy, done;
  logic [5:0] rep_pd, rep_pu, pd_code, pu_code;
  logic       zq_open, zq_short, zq_rail, zq_timeout;

  zq_top dut (.*);

  always #1 clk = ~clk;  // 500 MHz

  // ---- comparator model ----
  // thr_pd is the code where the PD replica equals RZQ (the pad is above VDDQ/2 below it), thr_pu the
  // code where the PU replica equals the PD replica (mid is above VDDQ/2 beyond it). The offset's sign
  // is swapped by the chop, the bounce is seeded and uniform, and CLK_CN rises 1 ns after the decision
  // and falls with the next step edge, as tdc_clkgen's does.
  typedef enum {NORMAL, RZQ_OPEN, ZQ_SHORT, PD_LOW_RAIL, MUTE} mode_t;
  mode_t mode = NORMAL;
  real   thr_pd = 24.3, thr_pu = 30.3, off_lsb = 0.0, noise_lsb = 0.0, t_dec = 1.0;
  localparam real PRE_US = 6 * 0.008;  // reset and VREF settle steps
  int    seed = 1;

  // 'above' of the comparator's selected inputs, before the chop swaps them, in LSB.
  function automatic real input_lsb();
    real diff;
    if (sel_lo) diff = (mode == RZQ_OPEN) ? -100.0 : 100.0;        // pad against VDDQ/4
    else if (sel_hi) diff = (mode == ZQ_SHORT) ? 100.0 : -100.0;   // pad against 3 VDDQ/4
    else if (!sel_mid) begin
      case (mode)
        RZQ_OPEN:    diff = -100.0;
        ZQ_SHORT:    diff = 100.0;
        PD_LOW_RAIL: diff = -0.3 - rep_pd;
        default:     diff = thr_pd - rep_pd;
      endcase
    end else diff = rep_pu - thr_pu;
    return diff;
  endfunction

  int   n_decisions;
  logic last_above;  // the decision the model meant, chop undone
  real  bounce;

  always @(posedge step_clk) begin
    clk_cn = 1'b0;
    if (mode != MUTE) begin
      #(t_dec);
      bounce = noise_lsb * (2.0 * ($urandom(seed) % 10001) / 10000.0 - 1.0);
      seed = seed + 7919;
      // The chop swaps the inputs ahead of the offset: straight (d + off), chopped (-d + off).
      outp = chop ? (-(input_lsb() + bounce) + off_lsb > 0.0) : (input_lsb() + bounce + off_lsb > 0.0);
      last_above = outp ^ chop;
      #1 clk_cn = 1'b1;
      n_decisions++;
    end
  end

  // ---- DR-1 monitor: each CLK_CN moves the running code by this step's own decision ----
  // In the SAR (zq_cnt's bit under test b = 32, 16, .. 1): the code before the edge is a trial code, bit
  // b clear and the bits below it set; after it, the code is that code + b - b/2 when the decision asked
  // for a higher code (bit b set, the next bit cleared) and that code - b/2 otherwise (bit b left clear,
  // the next bit cleared); at b = 1 that is + 1 or + 0. Each SAR trial code and each loop's SAR result
  // are kept for the cases' checks. While ramping, settling or re-converging (not on the 48th settled decision,
  // which loads the mean), the code after the edge is the code before it moved one step in the
  // direction of the decision just made, held at the rails. A discarded decision (after a select
  // change) leaves it as it was.
  int         dr1_errors = 0, dr1_checked = 0, dr1_held = 0;
  int         sar_errors = 0, sar_checked = 0;
  int         sar_trial_pd[6], sar_trial_pu[6];  // this calibration's trial codes, MSB first
  int         sar_n_pd, sar_n_pu;                // trial codes recorded in this calibration
  int         sar_end_pd, sar_end_pu;            // each loop's code after its sixth SAR decision (-1: none)
  logic [5:0] dr1_before;
  logic       dr1_mid, dr1_up;
  logic [2:0] dr1_phase;
  logic [5:0] dr1_set;
  int         dr1_bit;
  int         dr1_expect;
  always @(posedge clk_cn) begin
    dr1_before = sel_mid ? rep_pu : rep_pd;
    dr1_mid = sel_mid;
    dr1_phase = dut.u_cnt.phase;
    dr1_set = dut.u_cnt.n_set;
    dr1_bit = int'(dut.u_cnt.sar_bit);
    dr1_up = dr1_mid ? !last_above : last_above;
    if (dr1_up) dr1_expect = (dr1_before == 63) ? 63 : dr1_before + 1;
    else dr1_expect = (dr1_before == 0) ? 0 : dr1_before - 1;
    #0.1;
    // phases of zq_cnt: 0 SAR, 1 RAMP, 2 STRAIGHT, 3 RECONV, 4 CHOPPED, 5 DISCARD
    if (busy && dr1_phase == 3'd0) begin
      sar_checked++;
      if (dr1_mid && sar_n_pu < 6) sar_trial_pu[sar_n_pu++] = dr1_before;
      if (!dr1_mid && sar_n_pd < 6) sar_trial_pd[sar_n_pd++] = dr1_before;
      if (dr1_bit != 32 && dr1_bit != 16 && dr1_bit != 8 && dr1_bit != 4 && dr1_bit != 2 && dr1_bit != 1) sar_errors++;
      else if ((int'(dr1_before) % (2 * dr1_bit)) != dr1_bit - 1) sar_errors++;  // not a trial code of bit b
      else if ((dr1_mid ? rep_pu : rep_pd) != (dr1_up ? dr1_before + dr1_bit - dr1_bit / 2 : dr1_before - dr1_bit / 2))
        sar_errors++;
      if (dr1_bit == 1) begin
        if (dr1_mid) sar_end_pu = rep_pu;
        else sar_end_pd = rep_pd;
      end
    end else if (busy && (dr1_phase <= 3'd3 || (dr1_phase == 3'd4 && dr1_set != 6'd47))) begin
      dr1_checked++;
      if ((dr1_mid ? rep_pu : rep_pd) != dr1_expect) dr1_errors++;
    end else if (busy && dr1_phase == 3'd5) begin
      dr1_held++;
      if ((dr1_mid ? rep_pu : rep_pd) != dr1_before) dr1_errors++;
    end
  end

  // ---- step monitor: each loop step's length (rising to rising) and high time, in ns ----
  int  n_len[4];              // loop steps of 8, 10, 12 and 14 ns
  int  bad_steps = 0;         // high time not 4 ns, or a length not in that set
  real t_rise = -1.0, t_fall;
  always @(posedge step_clk) begin
    if (t_rise >= 0 && busy && ($realtime - t_rise) < 15.0) begin
      case ($rtoi($realtime - t_rise + 0.5))
        8: n_len[0]++;
        10: n_len[1]++;
        12: n_len[2]++;
        14: n_len[3]++;
        default: bad_steps++;
      endcase
    end
    t_rise = $realtime;
  end
  // (t_rise < 0: the step clock's first settling out of X at reset, not a step; rst_n low: a step cut by
  // the asynchronous reset of case 13)
  always @(negedge step_clk) if (t_rise >= 0 && rst_n && $rtoi($realtime - t_rise + 0.5) != 4) begin
    bad_steps++;
    $display("step clock high %0.3f ns at %0.1f ns", $realtime - t_rise, $realtime);
  end

  // ---- checks ----
  `include "check.svh"

  // No X or Z in any bit (the XOR of all bits is X then; Icarus's $isunknown misreads a concatenation).
  function automatic bit known(input logic [63:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  int  steps;      // step clock rising edges in the calibration
  real t_enable, t_done;
  always @(posedge step_clk) steps++;

  // One calibration: returns when done rises or after 2.5 us.
  task automatic calibrate();
    @(posedge clk);
    zq_en <= 1'b0;
    repeat (3) @(posedge clk);
    steps = 0;
    n_decisions = 0;
    sar_n_pd = 0; sar_n_pu = 0;
    sar_end_pd = -1; sar_end_pu = -1;
    zq_en <= 1'b1;
    t_enable = $realtime;
    fork
      begin
        @(posedge done);
        t_done = $realtime;
      end
      begin
        #2500;
        t_done = -1.0;
      end
    join_any
    disable fork;
    @(posedge clk);
  endtask

  function automatic real cal_us();
    return (t_done - t_enable) / 1000.0;
  endfunction

  // ---- the cases ----
  int   n_thr;
  int   worst_err_x100;
  int   code_min, code_max;
  logic [5:0] kept_pd, kept_pu;

  initial begin
    // Reset test: no X or Z on any output once reset is applied.
    #5;
    check(known({step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi, busy, done, rep_pd, rep_pu,
                 pd_code, pu_code, zq_open, zq_short, zq_rail, zq_timeout}), "outputs known in reset");
    // Staged codes reset to 011111 (zq_fsm), and so do the live codes, the SAR's first trial (zq_cnt).
    check(pd_code == 6'b011111 && pu_code == 6'b011111, "staged reset codes are 011111");
    check(rep_pd == 6'b011111 && rep_pu == 6'b011111, "live reset codes are 011111");
    #10 rst_n = 1'b1;
    #50;
    check(!step_clk && !busy && !done, "idle after reset: no step clock");

    // 1. Ideal comparator, known answer: thresholds 24.3 (PD) and 40.6 (PU). With no offset and no
    //    bounce 'up' is code < x, so the SAR ends on ceil(x), the ramp steps down to floor(x) and
    //    reverses there, and both settled blocks alternate floor(x) and ceil(x), 12 of each: the mean
    //    x's n + 1/2 rounds up to ceil(x).
    mode = NORMAL; thr_pd = 24.3; thr_pu = 40.6; off_lsb = 0; noise_lsb = 0;
    calibrate();
    check(t_done > 0 && !zq_open && !zq_short && !zq_rail && !zq_timeout, "known answer: done, no flag");
    // Settled codes alternate 25/24 and 41/40: the rounded-half-up mean of the 48 is x.5, up.
    check(pd_code == 25, $sformatf("known answer: pd_code %0d, want 25", pd_code));
    check(pu_code == 41, $sformatf("known answer: pu_code %0d, want 41", pu_code));
    // The first code applied in each loop is 011111 (R4-5).
    check(sar_n_pd >= 1 && sar_n_pu >= 1 && sar_trial_pd[0] == 31 && sar_trial_pu[0] == 31,
          $sformatf("known answer: first SAR trial PD %0d PU %0d, want 31 31 (011111)", sar_trial_pd[0],
                    sar_trial_pu[0]));
    // SAR bits. PD (up while code < 24.3): 31 down -> 15, 15 up -> 23, 23 up -> 27, 27 down -> 25,
    // 25 down -> 24, 24 up -> 25. PU (up while code < 40.6): 31 up -> 47, 47 down -> 39, 39 up -> 43,
    // 43 down -> 41, 41 down -> 40, 40 up -> 41. Each ends on ceil(x).
    check(sar_n_pd == 6 && sar_trial_pd[0] == 31 && sar_trial_pd[1] == 15 && sar_trial_pd[2] == 23 &&
          sar_trial_pd[3] == 27 && sar_trial_pd[4] == 25 && sar_trial_pd[5] == 24 && sar_end_pd == 25,
          $sformatf("known answer: PD SAR trials %0d %0d %0d %0d %0d %0d -> %0d, want 31 15 23 27 25 24 -> 25",
                    sar_trial_pd[0], sar_trial_pd[1], sar_trial_pd[2], sar_trial_pd[3], sar_trial_pd[4],
                    sar_trial_pd[5], sar_end_pd));
    check(sar_n_pu == 6 && sar_trial_pu[0] == 31 && sar_trial_pu[1] == 47 && sar_trial_pu[2] == 39 &&
          sar_trial_pu[3] == 43 && sar_trial_pu[4] == 41 && sar_trial_pu[5] == 40 && sar_end_pu == 41,
          $sformatf("known answer: PU SAR trials %0d %0d %0d %0d %0d %0d -> %0d, want 31 47 39 43 41 40 -> 41",
                    sar_trial_pu[0], sar_trial_pu[1], sar_trial_pu[2], sar_trial_pu[3], sar_trial_pu[4],
                    sar_trial_pu[5], sar_end_pu));
    // PD: 6 SAR decisions; the ramp: 25 down -> 24, 24 reverses (up), the first of 24 straight
    // (24, 25, .. 25; the 24th, at 25, down -> 24); the chop, one re-converging decision at 24 (up), the
    // reversal at 25 the first of 24 chopped: 6 + 1 + 24 + 1 + 24 = 56. PU: one discarded decision
    // after sel_mid, then the same 56 about 40.6. 113 in all.
    check(n_decisions == 113, $sformatf("known answer: %0d decisions, want 113", n_decisions));
    check(steps == 113 || steps == 114, $sformatf("known answer: %0d step clocks, want 113 (+1 in flight)", steps));
    // Enable, 6 steps of 8 ns, 112 loop steps of 8 to 14 ns, the 113th decision and its CLK_CN (2 ns),
    // the toggle through two flops and the staging clock (about 10 ns).
    check(cal_us() > PRE_US + 112 * 0.008 && cal_us() < PRE_US + 112 * 0.014 + 0.015,
          $sformatf("known answer: cal %0.3f us, want 0.944..1.631", cal_us()));
    // DR-1: one-step moves checked: per loop 2 ramp (the step and the reversal) + 23 straight + 2
    // re-converging (the step, and the reversal that is the 25th settled decision) + 22 chopped (the
    // 48th loads the mean) = 49, twice: 98. SAR moves checked: 6 a loop, 12. Held: the PU start's
    // discarded decision, 1.
    check(dr1_errors == 0 && dr1_checked == 98 && dr1_held == 1,
          $sformatf("DR-1: %0d code moves not from the same step's decision (%0d moves, %0d held checked)",
                    dr1_errors, dr1_checked, dr1_held));
    check(sar_errors == 0 && sar_checked == 12,
          $sformatf("SAR: %0d decisions not settling their bit (%0d checked, want 12)", sar_errors, sar_checked));
    // The LFSR draws every gap, and every step is 8 to 14 ns with its clock high 4 ns.
    check(bad_steps == 0, $sformatf("step clock: %0d steps with a length or high time out of the set", bad_steps));
    check(n_len[0] > 0 && n_len[1] > 0 && n_len[2] > 0 && n_len[3] > 0,
          $sformatf("LFSR gaps: %0d/%0d/%0d/%0d steps of 8/10/12/14 ns", n_len[0], n_len[1], n_len[2], n_len[3]));

    // 2. The direction of each loop: swapped thresholds give swapped codes.
    thr_pd = 40.6; thr_pu = 24.3;
    calibrate();
    check(pd_code == 41 && pu_code == 25, $sformatf("swapped thresholds: pd %0d pu %0d, want 41 25", pd_code, pu_code));

    // 3. Every threshold n + 0.5 and n + 0.25 (n = 0..62), ideal comparator (DR-1): the SAR starts at
    //    011111 and ends on ceil(x) = n + 1, and a noiseless loop alternates n and n + 1, so the final
    //    code is n + 1 (within the 1 LSB of quantisation that R3-3 accepts), in under 1.9 us. The PU
    //    threshold 63 - x lies between 62 - n and 63 - n: its SAR ends on 63 - n, and so does its code.
    for (n_thr = 0; n_thr < 63; n_thr++) begin
      for (int q = 0; q < 2; q++) begin
        thr_pd = n_thr + (q ? 0.25 : 0.5); thr_pu = 63.0 - thr_pd;
        calibrate();
        if (pd_code != n_thr + 1 || pu_code != 63 - n_thr || cal_us() > 1.9 || t_done < 0 || zq_rail) begin
          check(1'b0, $sformatf("threshold %0.2f: pd %0d pu %0d (want %0d %0d) in %0.3f us", thr_pd, pd_code, pu_code,
                                n_thr + 1, 63 - n_thr, cal_us()));
        end else check(1'b1, "threshold");
        if (sar_end_pd != n_thr + 1 || sar_end_pu != 63 - n_thr || sar_n_pd != 6 || sar_n_pu != 6 ||
            sar_trial_pd[0] != 31 || sar_trial_pu[0] != 31) begin
          check(1'b0, $sformatf("threshold %0.2f: SAR from pd %0d pu %0d (want 31 31) ends pd %0d pu %0d (want %0d %0d)",
                                thr_pd, sar_trial_pd[0], sar_trial_pu[0], sar_end_pd, sar_end_pu, n_thr + 1,
                                63 - n_thr));
        end else check(1'b1, "SAR start and end");
      end
    end
    check(dr1_errors == 0 && sar_errors == 0,
          $sformatf("thresholds: %0d step and %0d SAR moves not from their decision", dr1_errors, sar_errors));

    // 4a. The top of the range: thresholds 62.5 for both loops (every SAR trial up: 31, 47, 55, 59, 61,
    //     62 -> 63), then 1 + 24 + 1 + 24 as in case 1: 56 + 1 + 56 = 113 decisions, pd 63, pu 63, no rail
    //     (the ramp's first decision at 63 is inward, a step down to 62, which reverses there at once).
    thr_pd = 62.5; thr_pu = 62.5;
    calibrate();
    check(pd_code == 63 && pu_code == 63 && !zq_rail, $sformatf("top of range: pd %0d pu %0d", pd_code, pu_code));
    check(n_decisions == 113 && sar_end_pd == 63 && sar_end_pu == 63,
          $sformatf("top of range: %0d decisions (want 113), SAR ends %0d %0d (want 63 63)", n_decisions, sar_end_pd,
                    sar_end_pu));
    // 4b. Worst case time: the re-convergence at its limit in both loops, an offset of 4 LSB with
    //     thresholds 30.5 (PD) and 33.5 (PU). Straight, 'up' is code < x + 4; chopped, code <= x - 4.
    //     PD: SAR to 35, the ramp 35 -> 34, reversal at 34: 24 straight alternating 34/35 (the 24th at
    //     35 -> 34); chopped the threshold is 26.5, so 8 uncounted decisions walk 34 -> 26 and the 9th,
    //     the reversal at 26, is the first chopped one; 24 chopped alternating 26/27. Mean
    //     12 x (34 + 35 + 26 + 27) = 1464, (1464 + 24) / 48 = 31. 6 + 1 + 24 + 8 + 24 = 63 decisions.
    //     PU the same about 37.5 and 29.5: 38/37 and 30/29, 12 x 134 = 1608, (1608 + 24) / 48 = 34; 63.
    //     127 decisions in all, 133 steps with the reset and settle steps. Those 127 loop steps are one
    //     period of zq_fsm's LFSR, whose gaps sum to 192 word clocks a period (2 bits of a 7-bit
    //     m-sequence: 31 x 0, 32 each of 1, 2, 3); the first 126 of them draw 189 to 192, so they last
    //     126 x 8 + 2 x (189..192) = 1386..1392 ns. With enable (2 ns), the 6 steps (48 ns), the last
    //     step's gap (0..6 ns), decision and CLK_CN (2 ns), the toggle's two flops and staging (about
    //     8 ns): 1.446 to 1.458 us; 1.44..1.47 is checked, and the bound of every step at 14 ns,
    //     6 x 8 + 126 x 14 + 17 = 1.829 us, lies below the 1.9 us time-out.
    thr_pd = 30.5; thr_pu = 33.5; off_lsb = 4.0;
    calibrate();
    off_lsb = 0;
    check(pd_code == 31 && pu_code == 34 && !zq_rail, $sformatf("worst case: pd %0d pu %0d, want 31 34", pd_code,
                                                                pu_code));
    check(n_decisions == 127, $sformatf("worst case: %0d decisions, want 127", n_decisions));
    check(cal_us() > 1.44 && cal_us() < 1.47 && cal_us() < PRE_US + 126 * 0.014 + 0.017,
          $sformatf("worst case: cal %0.3f us, want 1.44..1.47", cal_us()));
    $display("zq_unit: worst case %0d decisions, %0d step clocks, %0.3f us", n_decisions, steps, cal_us());

    // 5. Offset of 1.5 LSB, both signs: straight and chopped settle about thresholds 2 x 1.5 LSB apart
    //    (PD +1.5: 'up' straight for code < 32, alternating 31/32; chopped for code <= 29, 29/30; the
    //    mean of 24 of each 30.5, rounded 31), and equal counts of each put the mean back on the ideal
    //    comparator's codes (31 and 34). So does 3 LSB (PD straight 33/34, chopped 27/28: the
    //    re-convergence takes 6 uncounted decisions, 33 -> 27, within its 8; PU 36/37, 30/31, also 6).
    thr_pd = 30.5; thr_pu = 33.5; off_lsb = 1.5;
    calibrate();
    check(pd_code == 31 && pu_code == 34, $sformatf("offset +1.5 LSB: pd %0d pu %0d, want 31 34", pd_code, pu_code));
    off_lsb = -1.5;
    calibrate();
    check(pd_code == 31 && pu_code == 34, $sformatf("offset -1.5 LSB: pd %0d pu %0d, want 31 34", pd_code, pu_code));
    off_lsb = 3.0;
    calibrate();
    check(pd_code == 31 && pu_code == 34, $sformatf("offset +3 LSB: pd %0d pu %0d, want 31 34", pd_code, pu_code));
    off_lsb = 0;

    // 6. Bounce: +-1.5 LSB on every decision, 16 seeds: final codes spread by at most 1 LSB. (A SAR
    //    decision within 1.5 LSB of a threshold may be tipped; the ramp walks it back.)
    thr_pd = 20.5; thr_pu = 44.5; noise_lsb = 1.5;
    code_min = 63; code_max = 0;
    for (int s = 1; s <= 16; s++) begin
      seed = 1000 * s;
      calibrate();
      if (pd_code < code_min) code_min = pd_code;
      if (pd_code > code_max) code_max = pd_code;
      check(pu_code >= 43 && pu_code <= 46, $sformatf("bounce seed %0d: pu %0d, want 43..46", s, pu_code));
    end
    check(code_max - code_min <= 1 && code_min >= 19 && code_max <= 22,
          $sformatf("bounce: pd codes %0d..%0d over 16 seeds, want a spread of 1 within 19..22", code_min, code_max));
    noise_lsb = 0;

    // A good calibration to keep: 24.3 / 40.6 -> 25 / 41.
    thr_pd = 24.3; thr_pu = 40.6;
    calibrate();
    kept_pd = pd_code; kept_pu = pu_code;

    // 7. RZQ open: every PD decision down, so the SAR leaves every bit clear (31, 15, 7, 3, 1, 0 -> 0: 6
    //    decisions), four outward decisions at 0, the select to VDDQ/4, one discarded decision, the
    //    check: open, previous codes kept. 12 decisions: 6 x 8 + 11 x 14 + 17 ns = 0.219 us at most.
    mode = RZQ_OPEN;
    calibrate();
    check(zq_open && !zq_short && !zq_rail && !zq_timeout, "RZQ open: only zq_open");
    check(pd_code == kept_pd && pu_code == kept_pu, "RZQ open: previous codes kept");
    check(n_decisions == 12 && sar_end_pd == 0 && cal_us() < 0.22,
          $sformatf("RZQ open: %0d decisions (want 12), SAR end %0d, %0.3f us", n_decisions, sar_end_pd, cal_us()));

    // 8. ZQ shorted to VDDQ: every PD decision up, so the SAR sets every bit (31, 47, 55, 59, 61, 62 -> 63),
    //    four outward at 63, one discarded, the check against 3 VDDQ/4: short, codes kept. 12 decisions.
    mode = ZQ_SHORT;
    calibrate();
    check(zq_short && !zq_open && !zq_rail && !zq_timeout, "ZQ short: only zq_short");
    check(pd_code == kept_pd && pu_code == kept_pu, "ZQ short: previous codes kept");
    check(n_decisions == 12 && sar_end_pd == 63 && cal_us() < 0.22,
          $sformatf("ZQ short: %0d decisions (want 12), SAR end %0d, %0.3f us", n_decisions, sar_end_pd, cal_us()));

    // 9. Good part at the PD rails: threshold 63.3 (pad between VDDQ/2 and 3 VDDQ/4) and -0.3. The SAR
    //    ends on 63 (every trial up) or 0 (every trial down), four outward decisions, one discarded, the
    //    check passes: rail_pd; the PU loop (threshold 30.5) ends on 31. PD 6 + 4 + 1 + 1 = 12
    //    decisions, PU 1 + 56: 69.
    mode = NORMAL; thr_pd = 63.3; thr_pu = 30.5;
    calibrate();
    check(zq_rail && !zq_open && !zq_short && pd_code == 63 && pu_code == 31 && n_decisions == 69,
          $sformatf("PD rail high: rail %b pd %0d pu %0d, %0d decisions (want 69)", zq_rail, pd_code, pu_code,
                    n_decisions));
    mode = PD_LOW_RAIL;
    calibrate();
    check(zq_rail && !zq_open && !zq_short && pd_code == 0 && pu_code == 31 && n_decisions == 69,
          $sformatf("PD rail low: rail %b open %b pd %0d pu %0d, %0d decisions (want 69)", zq_rail, zq_open, pd_code,
                    pu_code, n_decisions));

    // 10. PU at its rail (the ss_cold case of DR-4): zq_rail, not an RZQ fault; codes load. PD 56
    //     decisions as in case 1; PU 1 discarded, the SAR to 63, four outward: 56 + 1 + 6 + 4 = 67.
    mode = NORMAL; thr_pd = 24.3; thr_pu = 63.3;
    calibrate();
    check(zq_rail && !zq_open && !zq_short && pd_code == 25 && pu_code == 63 && n_decisions == 67,
          $sformatf("PU rail: rail %b pd %0d pu %0d, %0d decisions (want 67)", zq_rail, pd_code, pu_code, n_decisions));

    // 11. A slow decision, 2.5 ns after the step edge (twice the slowest corner's 1.11 ns; CLK_CN
    //     1 ns later, still inside the 4 ns high phase): the same known answer.
    t_dec = 2.5; thr_pu = 40.6;
    calibrate();
    check(pd_code == 25 && pu_code == 41, $sformatf("slow decision: pd %0d pu %0d", pd_code, pu_code));
    t_dec = 1.0;

    // 12. No decision at all: time-out 950 word clocks (1.9 us) after enable, previous codes kept.
    kept_pd = pd_code; kept_pu = pu_code;
    mode = MUTE;
    calibrate();
    check(zq_timeout && !zq_open && !zq_short, "no decision: zq_timeout");
    check(pd_code == kept_pd && pu_code == kept_pu, "no decision: previous codes kept");
    check(cal_us() > 1.90 && cal_us() < 1.91, $sformatf("no decision: time-out at %0.3f us, want 1.90", cal_us()));
    mode = NORMAL;

    // 13. Asynchronous reset in the middle of a calibration: everything back to reset values, known
    //     (the live code to zq_cnt's 011111, the staged one held at its last value until zq_fsm's reset
    //     sets 011111).
    fork
      calibrate();
      begin
        #200 rst_n = 1'b0;  // about 14 steps into the PD loop
        #3;
        check(known({step_clk, busy, done, rep_pd, pd_code}) && !busy && !step_clk && rep_pd == 6'b011111 &&
              pd_code == 6'b011111, "reset mid-calibration: idle, live and staged codes at 011111");
        #10 rst_n = 1'b1;
      end
    join

    $display("zq_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "zq_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
