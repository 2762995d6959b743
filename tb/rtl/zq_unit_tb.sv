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
// falling on the next step edge as tdc_clkgen does. One ZQ step is STEP_US (12 ns); enable is
// followed by PRE_US (reset 1 + VREF settle 4 steps) before the first comparison.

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
  localparam real STEP_US = 0.012;  // one ZQ step
  localparam real PRE_US = 5 * STEP_US;  // reset and VREF settle steps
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
  // While ramping or tracking (not on the 12th tracking step, which loads the mean), the code after
  // the edge is the code before it moved one step in the direction of the decision just made, held
  // at the rails.
  int         dr1_errors = 0, dr1_checked = 0;
  logic [5:0] dr1_before;
  logic       dr1_mid;
  logic [1:0] dr1_phase;
  logic [3:0] dr1_track;
  int         dr1_expect;
  always @(posedge clk_cn) begin
    dr1_before = sel_mid ? rep_pu : rep_pd;
    dr1_mid = sel_mid;
    dr1_phase = dut.u_cnt.phase;
    dr1_track = dut.u_cnt.n_track;
    if (dr1_mid ? !last_above : last_above) dr1_expect = (dr1_before == 63) ? 63 : dr1_before + 1;
    else dr1_expect = (dr1_before == 0) ? 0 : dr1_before - 1;
    #0.1;
    if (busy && (dr1_phase == 2'd0 || (dr1_phase == 2'd1 && dr1_track != 4'd11))) begin
      dr1_checked++;
      if ((dr1_mid ? rep_pu : rep_pd) != dr1_expect) dr1_errors++;
    end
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
    // Dither 24/25 and 40/41: the rounded mean of 6 + 6 is x.5, rounded up.
    check(pd_code == 25, $sformatf("known answer: pd_code %0d, want 25", pd_code));
    check(pu_code == 41, $sformatf("known answer: pu_code %0d, want 41", pu_code));
    // PD: 31..25 judged high, down (7 steps); 24 judged low, the reversal and first of 12 tracking
    // steps: 7 + 12 = 19. PU: 31..40 up (10 steps), 41 reverses: 10 + 12 = 22. 41 in all.
    check(steps == 41 || steps == 42, $sformatf("known answer: %0d step clocks, want 41 (+1 in flight)", steps));
    check(n_decisions == 41, $sformatf("known answer: %0d decisions, want 41", n_decisions));
    check(cal_us() > PRE_US + STEP_US * 40 && cal_us() < PRE_US + STEP_US * 41 + 0.01,
          $sformatf("known answer: cal %0.3f us, want 0.540..0.562", cal_us()));
    check(dr1_errors == 0 && dr1_checked == 39,
          $sformatf("DR-1: %0d of %0d code moves not from the same step's decision", dr1_errors, dr1_checked));

    // 2. The direction of each loop: swapped thresholds give swapped codes.
    thr_pd = 40.6; thr_pu = 24.3;
    calibrate();
    check(pd_code == 41 && pu_code == 25, $sformatf("swapped thresholds: pd %0d pu %0d, want 41 25", pd_code, pu_code));

    // 3. Every threshold n + 0.5 (n = 0..62), ideal comparator: the final code is n or n + 1, and the
    //    worst case of 93 steps stays within 1.13 us.
    worst_err_x100 = 0;
    for (n_thr = 0; n_thr < 63; n_thr++) begin
      thr_pd = n_thr + 0.5; thr_pu = 62.5 - n_thr;
      calibrate();
      if (pd_code != n_thr + 1 || pu_code != 63 - n_thr || cal_us() > 1.13 || t_done < 0) begin
        check(1'b0, $sformatf("threshold %0d.5: pd %0d pu %0d (want %0d %0d) in %0.3f us", n_thr, pd_code, pu_code,
                              n_thr + 1, 63 - n_thr, cal_us()));
      end
    end
    check(1'b1, "63 thresholds swept");

    // 4. Worst case time: thresholds 62.5 for both loops: 5 + 2 x (32 + 12) = 93 steps.
    thr_pd = 62.5; thr_pu = 62.5;
    calibrate();
    check(pd_code == 63 && pu_code == 63 && !zq_rail, $sformatf("worst case: pd %0d pu %0d", pd_code, pu_code));
    check(n_decisions == 88, $sformatf("worst case: %0d decisions, want 88", n_decisions));
    // Enable + 5 steps + 87 steps + the 88th decision and CLK_CN (2 ns) + the toggle through two
    // synchronising flops and the staging clock (about 10 ns).
    check(cal_us() < PRE_US + 87 * STEP_US + 0.015 && cal_us() > PRE_US + 87 * STEP_US,
          $sformatf("worst case: cal %0.3f us, want 1.104..1.119", cal_us()));

    // 5. Offset of 1.5 LSB, both signs: the codes stay within 1 LSB of the ideal comparator's
    //    (31 and 34). Thresholds alone would move by 1.5 LSB and the codes by 2. The chopped half
    //    walks 2 x 1.5 LSB before it tracks, which leaves 0.5 LSB of the offset in the mean.
    thr_pd = 30.5; thr_pu = 33.5; off_lsb = 1.5;
    calibrate();
    check(pd_code >= 30 && pd_code <= 32 && pu_code >= 33 && pu_code <= 35,
          $sformatf("offset +1.5 LSB: pd %0d pu %0d, want 30..32 33..35", pd_code, pu_code));
    off_lsb = -1.5;
    calibrate();
    check(pd_code >= 30 && pd_code <= 32 && pu_code >= 33 && pu_code <= 35,
          $sformatf("offset -1.5 LSB: pd %0d pu %0d, want 30..32 33..35", pd_code, pu_code));
    // Without the chop (logic that ignored it) a 1.5 LSB offset moves the PD code by 2: a 3 LSB
    // offset must still leave both codes within 2 LSB.
    off_lsb = 3.0;
    calibrate();
    $display("offset +3 LSB: pd %0d pu %0d (ideal 31 34)", pd_code, pu_code);
    check(pd_code >= 29 && pd_code <= 33 && pu_code >= 32 && pu_code <= 36,
          $sformatf("offset +3 LSB: pd %0d pu %0d, want 29..33 32..36", pd_code, pu_code));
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

    // 7. RZQ open: the PD code runs to 0, four outward decisions, one check against VDDQ/4: open,
    //    by 1 us, previous codes kept.
    mode = RZQ_OPEN;
    calibrate();
    check(zq_open && !zq_short && !zq_rail && !zq_timeout, "RZQ open: only zq_open");
    check(pd_code == kept_pd && pu_code == kept_pu, "RZQ open: previous codes kept");
    // 5 + 31 (31 -> 0) + 4 outward + 1 check = 41 steps.
    check(n_decisions == 36 && cal_us() < 1.0, $sformatf("RZQ open: %0d decisions (want 36), %0.3f us", n_decisions, cal_us()));

    // 8. ZQ shorted to VDDQ: the PD code runs to 63, check against 3 VDDQ/4: short, codes kept.
    mode = ZQ_SHORT;
    calibrate();
    check(zq_short && !zq_open && !zq_rail && !zq_timeout, "ZQ short: only zq_short");
    check(pd_code == kept_pd && pu_code == kept_pu, "ZQ short: previous codes kept");
    check(n_decisions == 37 && cal_us() < 1.0, $sformatf("ZQ short: %0d decisions (want 37), %0.3f us", n_decisions, cal_us()));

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
    //     1 ns later, still inside the 6 ns high phase): the same known answer.
    t_dec = 2.5; thr_pu = 40.6;
    calibrate();
    check(pd_code == 25 && pu_code == 41, $sformatf("slow decision: pd %0d pu %0d", pd_code, pu_code));
    t_dec = 1.0;

    // 12. No decision at all: time-out at 100 steps (1.2 us), previous codes kept.
    kept_pd = pd_code; kept_pu = pu_code;
    mode = MUTE;
    calibrate();
    check(zq_timeout && !zq_open && !zq_short, "no decision: zq_timeout");
    check(pd_code == kept_pd && pu_code == kept_pu, "no decision: previous codes kept");
    check(cal_us() > 1.20 && cal_us() < 1.21, $sformatf("no decision: time-out at %0.3f us, want 1.20", cal_us()));
    mode = NORMAL;

    // 13. Asynchronous reset in the middle of a calibration: everything back to reset values, known.
    fork
      calibrate();
      begin
        #200 rst_n = 1'b0;  // about 12 steps into the PD loop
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
