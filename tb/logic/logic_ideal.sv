// logic_ideal: the logic bench's run of zq_top on the bench-only ideal comparator (tb/logic/ideal_cmp.sv).

`timescale 1ns / 1ps

module logic_ideal;

  logic       clk, rst_n, zq_en, clk_cn, outp;
  logic       step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi, busy, done;
  logic [5:0] rep_pd, rep_pu, pd_code, pu_code;
  logic       zq_open, zq_short, zq_rail, zq_timeout;

  zq_top dut (
      .clk(clk), .rst_n(rst_n), .zq_en(zq_en), .clk_cn(clk_cn), .outp(outp),
      .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .sel_mid(sel_mid), .sel_lo(sel_lo), .sel_hi(sel_hi),
      .rep_pd(rep_pd), .rep_pu(rep_pu), .busy(busy), .done(done), .pd_code(pd_code), .pu_code(pu_code),
      .zq_open(zq_open), .zq_short(zq_short), .zq_rail(zq_rail), .zq_timeout(zq_timeout)
  );

  ideal_cmp cmp (
      .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .sel_mid(sel_mid), .sel_lo(sel_lo), .sel_hi(sel_hi),
      .rep_pd(rep_pd), .rep_pu(rep_pu), .outp(outp), .clk_cn(clk_cn)
  );

  zq_harness h (
      .clk(clk), .rst_n(rst_n), .zq_en(zq_en),
      .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .sel_mid(sel_mid), .sel_lo(sel_lo), .sel_hi(sel_hi),
      .rep_pd(rep_pd), .rep_pu(rep_pu), .busy(busy), .done(done), .pd_code(pd_code), .pu_code(pu_code),
      .zq_open(zq_open), .zq_short(zq_short), .zq_rail(zq_rail), .zq_timeout(zq_timeout),
      .outp(outp), .clk_cn(clk_cn)
  );

  localparam logic [5:0] MID = 6'b011111;  // the staged codes that reset gives (rtl/zq_fsm.sv)
  localparam logic [5:0] SAR0 = 6'b011111; // the live codes that reset gives: the SAR's first trial (rtl/zq_cnt.sv)

  // floor or ceil of a threshold, clamped to the rails
  function automatic bit near(input logic [5:0] code, input real x);
    int lo, hi;
    lo = $floor(x);
    hi = $ceil(x);
    if (lo < 0) lo = 0;
    if (hi > 63) hi = 63;
    if (lo > 63) lo = 63;
    if (hi < 0) hi = 0;
    return (code === 6'(lo)) || (code === 6'(hi));
  endfunction

  task automatic thresholds(input real x_pd, input real x_pu);
    cmp.thr_pd = x_pd;
    cmp.thr_pu = x_pu;
  endtask

  // ---- reset ----
  // rst_n from X to low 1 ps in, held about 12 word clocks, released with zq_en low. reset_unknowns counts
  // the output bits that were X or Z at any falling edge from 5 ns into the reset to 200 word clocks
  // after it; then the reset values (idle, no flag, staged and live codes at 011111, selects low).
  task automatic case_reset();
    logic [35:0] mask;
    bit idle_ok, stepped;
    h.begin_case("reset");
    mask = '0;
    h.power_up();
    #5;
    mask |= h.unknown_mask(h.outs);
    repeat (10) @(negedge clk) mask |= h.unknown_mask(h.outs);
    h.release_reset();
    idle_ok = 1'b1;
    stepped = 1'b0;
    repeat (200) begin
      @(negedge clk);
      mask |= h.unknown_mask(h.outs);
      if (busy !== 1'b0 || done !== 1'b0 || cmp_rst_n !== 1'b0) idle_ok = 1'b0;
      if (step_clk !== 1'b0) stepped = 1'b1;
    end
    h.reset_unknowns = h.count_ones(mask);
    if (h.reset_unknowns != 0) $display("logic: reset: unknown output bits %b", mask);
    h.check(h.reset_unknowns == 0, $sformatf("%0d output bits X or Z after reset", h.reset_unknowns));
    h.check(idle_ok, "idle after reset: busy, done and cmp_rst_n low");
    h.check(!stepped, "no step clock after reset");
    h.check({zq_open, zq_short, zq_rail, zq_timeout} === 4'b0000, "no flag after reset");
    h.check(pd_code === MID && pu_code === MID, $sformatf("staged codes %0d/%0d after reset, want 31/31", pd_code, pu_code));
    h.check(rep_pd === SAR0 && rep_pu === SAR0, $sformatf("live codes %0d/%0d after reset, want 31/31", rep_pd, rep_pu));
    h.check({chop, sel_mid, sel_lo, sel_hi} === 4'b0000, "chop and selects low after reset");
    h.check(cmp.decisions == 0, $sformatf("%0d comparator decisions without a calibration", cmp.decisions));
    h.end_case();
  endtask

  // ---- thresholds ----
  // (DR-1, R3-3) PD at x = k + 0.5 and k + 0.25 (k = 0..62) with PU at (62 - k) + the same fraction, so
  // each loop meets all 126 thresholds: both codes floor or ceil of their threshold, no flag, done
  // before the time-out. The ideal loop alternates floor(x) and ceil(x), so the rounded mean is ceil(x).
  // Beyond a rail (-0.5, 63.5, -10, 83) that code sits at its rail with zq_rail and the other loop is
  // right; below about -18.7 the pad at code 0 is under VDDQ/4, which reads as an open pin, not a rail.
  // threshold fractions; thresholds beyond the rails; the SAR's paths to the ends
  real fracs[2] = '{0.5, 0.25};
  real beyond[4] = '{-0.5, 63.5, -10.0, 83.0};
  real longest[2] = '{62.5, 0.5};

  task automatic case_thresholds();
    real x_pd, x_pu;
    int  misses;
    h.begin_case("thresholds");
    misses = 0;
    foreach (fracs[i]) begin
      for (int k = 0; k <= 62; k++) begin
        x_pd = k + fracs[i];
        x_pu = (62 - k) + fracs[i];
        thresholds(x_pd, x_pu);
        h.calibrate();
        h.check(h.r_ended && h.no_flag(), $sformatf("thresholds %0.2f/%0.2f: %s", x_pd, x_pu, h.result()));
        h.check(near(h.r_pd, x_pd), $sformatf("PD threshold %0.2f: code %0d", x_pd, h.r_pd));
        h.check(near(h.r_pu, x_pu), $sformatf("PU threshold %0.2f: code %0d", x_pu, h.r_pu));
      end
    end
    // beyond the rails: that loop's code at its rail, zq_rail, no open or short, the other loop right
    foreach (beyond[i]) begin
      thresholds(beyond[i], 30.25);
      h.calibrate();
      h.check(h.r_ended && h.r_rail === 1'b1 && {h.r_open, h.r_short, h.r_timeout} === 3'b000,
              $sformatf("PD threshold %0.2f beyond a rail: %s", beyond[i], h.result()));
      h.check(h.r_pd === (beyond[i] > 63 ? 6'd63 : 6'd0), $sformatf("PD threshold %0.2f: code %0d", beyond[i], h.r_pd));
      h.check(near(h.r_pu, 30.25), $sformatf("PU threshold 30.25 with PD at a rail: code %0d", h.r_pu));
      thresholds(30.25, beyond[i]);
      h.calibrate();
      h.check(h.r_ended && h.r_rail === 1'b1 && {h.r_open, h.r_short, h.r_timeout} === 3'b000,
              $sformatf("PU threshold %0.2f beyond a rail: %s", beyond[i], h.result()));
      h.check(h.r_pu === (beyond[i] > 63 ? 6'd63 : 6'd0), $sformatf("PU threshold %0.2f: code %0d", beyond[i], h.r_pu));
      h.check(near(h.r_pd, 30.25), $sformatf("PD threshold 30.25 with PU at a rail: code %0d", h.r_pd));
    end
    // the SAR's paths to the ends: every trial up (62.5), every trial down but the last (0.5)
    foreach (longest[i]) begin
      thresholds(longest[i], longest[i]);
      h.calibrate();
      h.check(h.r_ended && h.no_flag() && near(h.r_pd, longest[i]) && near(h.r_pu, longest[i]),
              $sformatf("thresholds %0.2f/%0.2f: %s", longest[i], longest[i], h.result()));
      h.check(h.r_ended && h.cal_us() < 2.0, $sformatf("SAR to the end at %0.2f: %0.3f us, want below 2", longest[i],
                                                       h.cal_us()));
      $display("logic: thresholds %0.2f/%0.2f: %s", longest[i], longest[i], h.result());
    end
    h.end_case();
  endtask

  // ---- enable ----
  // A fall and rise of zq_en while busy neither restarts nor stops the calibration; zq_en dropped while
  // busy lets it end and stage its codes, with done high for one word clock.
  task automatic case_enable();
    int ref_dec, ref_clks;
    bit done_held, quiet;
    int done_clks;
    h.begin_case("enable");
    // an undisturbed calibration: the reference
    thresholds(20.25, 40.75);
    h.calibrate();
    ref_dec = h.r_dec;
    ref_clks = h.r_clks;
    h.check(h.r_ended && h.no_flag() && h.r_pd === 6'd21 && h.r_pu === 6'd41,
            $sformatf("reference 20.25/40.75: %s, want 21/41", h.result()));
    // zq_en falls and rises again 300 word clocks in: no restart, no stop
    h.set_en(1'b0);
    repeat (4) @(negedge clk);
    h.start();
    repeat (300) @(negedge clk);
    h.set_en(1'b0);
    @(negedge clk);
    h.set_en(1'b1);
    h.wait_done(h.WAIT_CLKS - 302);
    h.check(h.r_ended && h.r_busy_gaps == 0, $sformatf("zq_en again while busy: %s, busy low %0d times before done",
                                                        h.result(), h.r_busy_gaps));
    h.check(h.r_dec == ref_dec, $sformatf("zq_en again while busy: %0d decisions, the undisturbed run took %0d",
                                          h.r_dec, ref_dec));
    h.check(h.no_flag() && h.r_pd === 6'd21 && h.r_pu === 6'd41, $sformatf("zq_en again while busy: %s, want 21/41",
                                                                           h.result()));
    // zq_en stays high: done stays high and nothing starts
    done_held = 1'b1;
    quiet = 1'b1;
    repeat (200) begin
      @(negedge clk);
      if (done !== 1'b1) done_held = 1'b0;
      if (busy !== 1'b0 || step_clk !== 1'b0) quiet = 1'b0;
    end
    h.check(done_held && quiet, "zq_en held after done: done stays high, no new calibration");
    // zq_en dropped while busy: the calibration runs to its end and stages its codes
    thresholds(40.25, 20.75);
    h.set_en(1'b0);
    repeat (4) @(negedge clk);
    h.start();
    repeat (300) @(negedge clk);
    h.set_en(1'b0);
    h.wait_done(h.WAIT_CLKS - 301);
    h.check(h.r_ended && h.r_busy_gaps == 0 && h.no_flag() && h.r_pd === 6'd41 && h.r_pu === 6'd21,
            $sformatf("zq_en dropped while busy: %s, want 41/21", h.result()));
    done_clks = 0;
    quiet = 1'b1;
    for (int i = 0; i < 200; i++) begin
      if (done === 1'b1) done_clks++;
      if (busy !== 1'b0 || step_clk !== 1'b0) quiet = 1'b0;
      @(negedge clk);
    end
    h.check(done_clks == 1, $sformatf("zq_en dropped while busy: done high for %0d word clocks, want 1", done_clks));
    h.check(quiet, "zq_en dropped while busy: idle after done");
    h.check(pd_code === 6'd41 && pu_code === 6'd21, $sformatf("zq_en dropped: staged codes %0d/%0d held", pd_code, pu_code));
    // a rising zq_en now calibrates
    thresholds(20.25, 40.75);
    h.start();
    h.wait_done(h.WAIT_CLKS);
    h.check(h.r_ended && h.no_flag() && h.r_pd === 6'd21 && h.r_pu === 6'd41 && h.r_dec == ref_dec,
            $sformatf("zq_en rising after a dropped run: %s, want 21/41 in %0d decisions", h.result(), ref_dec));
    h.end_case();
  endtask

  // ---- timeout ----
  // A comparator that never decides: zq_timeout 950 word clocks after enable, the previous codes kept.
  task automatic case_timeout();
    thresholds(20.25, 40.75);
    h.begin_case("timeout");
    h.calibrate();
    h.check(h.r_ended && h.no_flag() && h.r_pd === 6'd21 && h.r_pu === 6'd41, $sformatf("before: %s", h.result()));
    cmp.mute = 1'b1;
    h.calibrate();
    cmp.mute = 1'b0;
    h.check(h.r_ended && h.r_timeout === 1'b1 && {h.r_open, h.r_short, h.r_rail} === 3'b000,
            $sformatf("silent comparator: %s", h.result()));
    h.check(h.r_clks >= 950 && h.r_clks <= 952, $sformatf("silent comparator: done %0d word clocks after enable, want 950",
                                                        h.r_clks));
    h.check(h.r_pd === 6'd21 && h.r_pu === 6'd41, $sformatf("silent comparator: codes %0d/%0d, want 21/41 kept", h.r_pd,
                                                          h.r_pu));
    h.check(h.r_dec == 0, $sformatf("silent comparator: %0d decisions", h.r_dec));
    thresholds(40.25, 20.75);
    h.calibrate();
    h.check(h.r_ended && h.no_flag() && h.r_pd === 6'd41 && h.r_pu === 6'd21, $sformatf("after: %s, want 41/21",
                                                                                     h.result()));
    h.end_case();
  endtask

  initial begin
    case_reset();
    case_thresholds();
    case_enable();
    case_timeout();
    h.finish("ideal");
  end

endmodule
