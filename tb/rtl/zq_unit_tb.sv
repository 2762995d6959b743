// zq_unit_tb: self-checking Icarus bench of zq_fsm and zq_cnt (through zq_top).
//
//   iverilog -g2012 -o build/zq_unit.vvp tb/rtl/zq_unit_tb.sv rtl/zq_cnt.sv rtl/zq_fsm.sv rtl/zq_top.sv
//   vvp build/zq_unit.vvp        (exit 1 on any failed check; last line 'zq_unit: N passed, M failed')
//
// The comparator is a bench model in code units: the pull-down threshold thr_pd is the code at
// which the PD replica equals RZQ (the pad is above VDDQ/2 below it), thr_pu the code at which the
// PU replica equals the PD replica (mid is above VDDQ/2 beyond it). The model has an input offset
// off_lsb, whose sign the chop swaps, a seeded uniform bounce of +-noise_lsb on every decision, a
// decision time t_dec after the step clock's rising edge, and CLK_CN 1 ns after the decision,
// falling on the next step edge as tdc_clkgen does. A loop step is 8 ns plus 0 to 3 word clocks drawn
// by zq_fsm's LFSR; enable is followed by reset 1 + VREF settle 5 steps of 8 ns before the first
// loop step. A monitor records every loop step's length and high time.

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
  // While ramping, settling or re-converging (not on the 24th settled decision, which loads the mean),
  // the code after the edge is the code before it moved one step in the direction of the decision
  // just made, held at the rails. A discarded decision (after a select change) leaves it as it was.
  int         dr1_errors = 0, dr1_checked = 0, dr1_held = 0;
  logic [5:0] dr1_before;
  logic       dr1_mid;
  logic [2:0] dr1_phase;
  logic [4:0] dr1_set;
  int         dr1_expect;
  always @(posedge clk_cn) begin
    dr1_before = sel_mid ? rep_pu : rep_pd;
    dr1_mid = sel_mid;
    dr1_phase = dut.u_cnt.phase;
    dr1_set = dut.u_cnt.n_set;
    if (dr1_mid ? !last_above : last_above) dr1_expect = (dr1_before == 63) ? 63 : dr1_before + 1;
    else dr1_expect = (dr1_before == 0) ? 0 : dr1_before - 1;
    #0.1;
    // phases of zq_cnt: 0 RAMP, 1 STRAIGHT, 2 RECONV, 3 CHOPPED, 4 DISCARD
    if (busy && (dr1_phase <= 3'd2 || (dr1_phase == 3'd3 && dr1_set != 5'd23))) begin
      dr1_checked++;
      if ((dr1_mid ? rep_pu : rep_pd) != dr1_expect) dr1_errors++;
    end else if (busy && dr1_phase == 3'd4) begin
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
  // (t_rise < 0: the step clock's first settling out of X at reset, not a step)
  always @(negedge step_clk) if (t_rise >= 0 && $rtoi($realtime - t_rise + 0.5) != 4) begin
    bad_steps++;
    $display("step clock high %0.3f ns at %0.1f ns", $realtime - t_rise, $realtime);
  end

  // ---- checks ----
  int passed = 0, failed = 0;
  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL: %s", what);
    end
  endtask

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
    check(pd_code == 6'b011111 && pu_code == 6'b011111 && rep_pd == 6'b011111, "reset codes are 011111");
    #10 rst_n = 1'b1;
    #50;
    check(!step_clk && !busy && !done, "idle after reset: no step clock");

    // 1. Ideal comparator, known answer: thresholds 24.3 (PD) and 40.6 (PU).
    mode = NORMAL; thr_pd = 24.3; thr_pu = 40.6; off_lsb = 0; noise_lsb = 0;
    calibrate();
    check(t_done > 0 && !zq_open && !zq_short && !zq_rail && !zq_timeout, "known answer: done, no flag");
    // Settled codes alternate 24/25 and 40/41: the rounded-half-up mean of the 24 is x.5, up.
    check(pd_code == 25, $sformatf("known answer: pd_code %0d, want 25", pd_code));
    check(pu_code == 41, $sformatf("known answer: pu_code %0d, want 41", pu_code));
    // PD: 31..25 judged high, down (7); 24 reverses, the first of 12 straight; the chop, one
    // re-converging decision at 24 (up), the reversal at 25 the first of 12 chopped: 7 + 12 + 1 + 12 = 32.
    // PU: one discarded decision after sel_mid, 31..40 up (10), 41 reverses, 12 + 1 + 12: 36. 68 in all.
    check(n_decisions == 68, $sformatf("known answer: %0d decisions, want 68", n_decisions));
    check(steps == 68 || steps == 69, $sformatf("known answer: %0d step clocks, want 68 (+1 in flight)", steps));
    // Enable, 6 steps of 8 ns, 67 loop steps of 8 to 14 ns, the 68th decision and its CLK_CN (2 ns),
    // the toggle through two flops and the staging clock (about 10 ns).
    check(cal_us() > PRE_US + 67 * 0.008 && cal_us() < PRE_US + 67 * 0.014 + 0.015,
          $sformatf("known answer: cal %0.3f us, want 0.584..1.001", cal_us()));
    check(dr1_errors == 0 && dr1_checked == 65 && dr1_held == 1,
          $sformatf("DR-1: %0d code moves not from the same step's decision (%0d moves, %0d held checked)",
                    dr1_errors, dr1_checked, dr1_held));
    // The LFSR draws every gap, and every step is 8 to 14 ns with its clock high 4 ns.
    check(bad_steps == 0, $sformatf("step clock: %0d steps with a length or high time out of the set", bad_steps));
    check(n_len[0] > 0 && n_len[1] > 0 && n_len[2] > 0 && n_len[3] > 0,
          $sformatf("LFSR gaps: %0d/%0d/%0d/%0d steps of 8/10/12/14 ns", n_len[0], n_len[1], n_len[2], n_len[3]));

    // 2. The direction of each loop: swapped thresholds give swapped codes.
    thr_pd = 40.6; thr_pu = 24.3;
    calibrate();
    check(pd_code == 41 && pu_code == 25, $sformatf("swapped thresholds: pd %0d pu %0d, want 41 25", pd_code, pu_code));

    // 3. Every threshold n + 0.5 and n + 0.25 (n = 0..62), ideal comparator (DR-1): a noiseless loop
    //    alternates n and n + 1, so the final code is n + 1 (within the 1 LSB that revision 2
    //    budgets), in under 1.9 us.
    for (n_thr = 0; n_thr < 63; n_thr++) begin
      for (int q = 0; q < 2; q++) begin
        thr_pd = n_thr + (q ? 0.25 : 0.5); thr_pu = 63.0 - thr_pd;
        calibrate();
        // PU threshold 63 - x lies between 62 - n and 63 - n
        if (pd_code != n_thr + 1 || pu_code != 63 - n_thr || cal_us() > 1.9 || t_done < 0 || zq_rail) begin
          check(1'b0, $sformatf("threshold %0.2f: pd %0d pu %0d (want %0d %0d) in %0.3f us", thr_pd, pd_code, pu_code,
                                n_thr + 1, 63 - n_thr, cal_us()));
        end else check(1'b1, "threshold");
      end
    end

    // 4. Worst case time: thresholds 62.5 for both loops. PD: 31..62 up (32), 63 reverses, 12 + 1 + 12;
    //    PU: 1 discarded + the same 57: 115 decisions; at most 6 x 8 + 114 x 14 ns + 17 ns = 1.66 us.
    thr_pd = 62.5; thr_pu = 62.5;
    calibrate();
    check(pd_code == 63 && pu_code == 63 && !zq_rail, $sformatf("worst case: pd %0d pu %0d", pd_code, pu_code));
    check(n_decisions == 115, $sformatf("worst case: %0d decisions, want 115", n_decisions));
    check(cal_us() > PRE_US + 114 * 0.008 && cal_us() < PRE_US + 114 * 0.014 + 0.015,
          $sformatf("worst case: cal %0.3f us, want 0.96..1.66", cal_us()));

    // 5. Offset of 1.5 LSB, both signs: straight and chopped settle about thresholds 2 x 1.5 LSB apart,
    //    and equal counts of each put the mean back on the ideal comparator's codes (31 and 34). So
    //    does 3 LSB (the re-convergence walks 6 codes, within its 8).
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

    // 6. Bounce: +-1.5 LSB on every decision, 16 seeds: final codes spread by at most 1 LSB.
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

    // 7. RZQ open: the PD code runs to 0 (31 decisions), four outward decisions, the select to VDDQ/4,
    //    one discarded decision, the check: open, previous codes kept. 37 decisions.
    mode = RZQ_OPEN;
    calibrate();
    check(zq_open && !zq_short && !zq_rail && !zq_timeout, "RZQ open: only zq_open");
    check(pd_code == kept_pd && pu_code == kept_pu, "RZQ open: previous codes kept");
    check(n_decisions == 37 && cal_us() < 1.0, $sformatf("RZQ open: %0d decisions (want 37), %0.3f us", n_decisions, cal_us()));

    // 8. ZQ shorted to VDDQ: the PD code runs to 63 (32), four outward, one discarded, the check
    //    against 3 VDDQ/4: short, codes kept. 38 decisions.
    mode = ZQ_SHORT;
    calibrate();
    check(zq_short && !zq_open && !zq_rail && !zq_timeout, "ZQ short: only zq_short");
    check(pd_code == kept_pd && pu_code == kept_pu, "ZQ short: previous codes kept");
    check(n_decisions == 38 && cal_us() < 1.0, $sformatf("ZQ short: %0d decisions (want 38), %0.3f us", n_decisions, cal_us()));

    // 9. Good part at the PD rails: threshold 63.3 (pad between VDDQ/2 and 3 VDDQ/4) and -0.3.
    mode = NORMAL; thr_pd = 63.3; thr_pu = 30.5;
    calibrate();
    check(zq_rail && !zq_open && !zq_short && pd_code == 63 && pu_code == 31,
          $sformatf("PD rail high: rail %b pd %0d pu %0d", zq_rail, pd_code, pu_code));
    mode = PD_LOW_RAIL;
    calibrate();
    check(zq_rail && !zq_open && !zq_short && pd_code == 0 && pu_code == 31,
          $sformatf("PD rail low: rail %b open %b pd %0d pu %0d", zq_rail, zq_open, pd_code, pu_code));

    // 10. PU at its rail (the ss_cold case of DR-4): zq_rail, not an RZQ fault; codes load.
    mode = NORMAL; thr_pd = 24.3; thr_pu = 63.3;
    calibrate();
    check(zq_rail && !zq_open && !zq_short && pd_code == 25 && pu_code == 63,
          $sformatf("PU rail: rail %b pd %0d pu %0d", zq_rail, pd_code, pu_code));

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

    // 13. Asynchronous reset in the middle of a calibration: everything back to reset values, known.
    fork
      calibrate();
      begin
        #200 rst_n = 1'b0;  // about 14 steps into the PD loop
        #3;
        check(known({step_clk, busy, done, rep_pd, pd_code}) && !busy && !step_clk && rep_pd == 6'b011111,
              "reset mid-calibration: idle, codes at 011111");
        #10 rst_n = 1'b1;
      end
    join

    $display("zq_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "zq_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
