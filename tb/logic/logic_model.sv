// logic_model: the logic bench's run on the real-number model of the ZQ analog side (model/zq_afe.sv):
// zq_top (rtl/) closed on the model at the corner whose parameter file tb/logic.py wrote (+zq_model=PATH,
// read by the model and by this bench), with the assertions of tb/logic/zq_harness.sv.
//
// The model's ideal codes, from the same parameter file (leg_g_pd, leg_g_pu: the leg's conductance per
// code at VDDQ/2; rzq: the corner's RZQ), linear between codes and beyond the rails:
//   x_pd      the fractional PD code where G_pd = 1/RZQ (the pad at VDDQ/2);
//   x_pu(c)   the fractional PU code where G_pu = G_pd(c), c the staged PD code (mid at VDDQ/2: the PU
//             replica over the PD replica at the code the PD loop found, as the PU loop compares them).
//
// Cases, in this order (power-up reset first, not a case):
//   rzq240      RZQ the corner's (240 ohm at tt), quiet supply: done within 2 us, no flag, PD code within
//               1 LSB of x_pd, PU code within 1 LSB of x_pu(PD code). These are the quiet codes of the
//               cases below.
//   open        a good calibration, then RZQ open: zq_open alone, the previous codes kept, done by 1 us
//               (DR-4's test).
//   short       the ZQ pin shorted to the board's VDDQ: zq_short alone, the previous codes kept, by 1 us.
//   rail        RZQ 100 ohm (needs a PD code past 63; the pad at code 63 stays well under 3 VDDQ/4) and
//               750 ohm (needs one below 0; the pad at code 0 stays well above VDDQ/4): zq_rail, no open or
//               short, PD at the rail, PU within 1 LSB of x_pu(rail) held to 0..63. A case check first
//               confirms from the parameter file that each RZQ needs a code beyond its rail. The run prints
//               the pad at the rail as a fraction of the die's VDDQ - VSSQ. (A hand run of this case at tt
//               with 60 ohm and 2 kohm put the pad at 0.719 and 0.154 VDDQ: 60 ohm is 15 mV from the
//               short check's threshold, and 2 kohm reads as an open pin, as the VDDQ/4 check defines it.)
//   bounce      (R3-1) the 15 aggressors on, 8 calibrations at start phases drawn from a fixed seed: each
//               within 1 LSB of the quiet codes, no flag, and a spread of at most 1 LSB per code; the
//               die's VDDQ - VSSQ must move by 5 mV pk-pk or more (else the case tests nothing).
//   offset      (DR-3, R3-3) a 6 mV comparator offset, +6 then -6 mV, quiet supply: codes within 1 LSB of
//               the quiet, offset-free codes.
//   reset_mid   rst_n low for 5 word clocks, off the clock grid, 150 word clocks into a calibration (PD loop,
//               zq_en falling with rst_n) and 380 in (PU loop, zq_en held high): outputs known and the logic
//               idle during the reset, staged codes at 011111 after it (zq_fsm's reset); with zq_en low the
//               logic stays idle until a rising zq_en; with zq_en held, the logic may take it as a new
//               rising edge (its reset clears its copy of zq_en); either way the next calibration ends
//               right (no flag, codes as in rzq240's criteria).
// Training cases (read gate, whole-UI alignment, centring, deskew, write DQS) are not built.

`timescale 1ns / 1ps

module logic_model;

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

  zq_afe u_afe (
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

  localparam logic [5:0] MID = 6'b011111;     // the codes that reset gives (rtl/zq_fsm.sv, rtl/zq_cnt.sv)
  localparam int PIN_RZQ = 0, PIN_OPEN = 1, PIN_SHORT = 2;  // zq_afe's zq_pin knob
  localparam real RAIL_HI_OHM = 100.0, RAIL_LO_OHM = 750.0;
  localparam int  BOUNCE_RUNS = 8;
  localparam int  BOUNCE_SEED = 20261;        // fixed: the aggressors' start phases
  localparam real OFFSET_MV = 6.0;

  // ---- the model's parameter file: the legs' conductance per code and the corner's RZQ ----
  real g_pd[0:63], g_pu[0:63];
  real rzq_corner;

  initial begin : read_params
    string path, line, name;
    int fd, n, idx, got_pd, got_pu, got_rzq;
    real value;
    path = "zq_model.txt";
    if ($value$plusargs("zq_model=%s", path)) ;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "logic_model: cannot open the parameter file %s", path);
    got_pd = 0; got_pu = 0; got_rzq = 0;
    while ($fgets(line, fd)) begin
      if (line.len() < 2 || line[0] == "#") continue;
      n = $sscanf(line, "%s %d %f", name, idx, value);
      if (n != 3) $fatal(1, "logic_model: %s: garbled line: %s", path, line);
      if (name == "leg_g_pd" && idx >= 0 && idx <= 63) begin g_pd[idx] = value; got_pd++; end
      else if (name == "leg_g_pu" && idx >= 0 && idx <= 63) begin g_pu[idx] = value; got_pu++; end
      else if (name == "rzq") begin rzq_corner = value; got_rzq++; end
    end
    $fclose(fd);
    if (got_pd != 64 || got_pu != 64 || got_rzq != 1)
      $fatal(1, "logic_model: %s: %0d leg_g_pd, %0d leg_g_pu, %0d rzq lines (want 64, 64, 1)", path, got_pd, got_pu,
             got_rzq);
    for (int k = 1; k < 64; k++)
      if (!(g_pd[k] > g_pd[k-1]) || !(g_pu[k] > g_pu[k-1]))
        $fatal(1, "logic_model: %s: the legs' conductance does not rise with the code at %0d", path, k);
  end

  // The fractional code where a leg's conductance table reaches g: linear between codes, the end steps
  // extended beyond the rails.
  function automatic real code_at(input real g, input bit pu);
    real lo, hi;
    int k;
    k = 0;
    while (k < 62 && (pu ? g_pu[k+1] : g_pd[k+1]) < g) k++;
    lo = pu ? g_pu[k] : g_pd[k];
    hi = pu ? g_pu[k+1] : g_pd[k+1];
    return k + (g - lo) / (hi - lo);
  endfunction

  function automatic real x_pd(input real rzq_ohm);
    return code_at(1.0 / rzq_ohm, 1'b0);
  endfunction

  function automatic real x_pu(input logic [5:0] pd);
    return code_at(g_pd[pd], 1'b1);
  endfunction

  function automatic real clamp(input real x);
    return x < 0.0 ? 0.0 : (x > 63.0 ? 63.0 : x);
  endfunction

  function automatic bit close_to(input logic [5:0] code, input real x, input real lsb);
    real d;
    if ((^code) === 1'bx) return 1'b0;
    d = code - x;
    return d <= lsb && d >= -lsb;
  endfunction

  // The last calibration's codes against the model's ideal codes at RZQ rzq_ohm.
  function automatic bit codes_right(input real rzq_ohm);
    return close_to(h.r_pd, x_pd(rzq_ohm), 1.0) && close_to(h.r_pu, x_pu(h.r_pd), 1.0);
  endfunction

  function automatic string ideal(input real rzq_ohm);
    return $sformatf("ideal PD %0.2f at %0.1f ohm, PU %0.2f at PD code %0d", x_pd(rzq_ohm), rzq_ohm, x_pu(h.r_pd),
                     h.r_pd);
  endfunction

  // the die's VDDQ - VSSQ, extremes while the bench watches
  bit  watch = 1'b0;
  real d_min, d_max, d_now;
  always @(posedge clk) if (watch) begin
    d_now = u_afe.v_vddq - u_afe.v_vssq;
    if (d_now < d_min) d_min = d_now;
    if (d_now > d_max) d_max = d_now;
  end

  logic [5:0] q_pd, q_pu;  // the quiet codes (case rzq240)

  // ---- rzq240 ----
  task automatic case_rzq240();
    h.begin_case("rzq240");
    u_afe.rzq_ohm = 0.0;  // the corner's
    h.calibrate();
    $display("logic: rzq240: %s; %s", h.result(), ideal(rzq_corner));
    h.check(h.r_ended && h.no_flag(), $sformatf("RZQ %0.1f ohm: %s", rzq_corner, h.result()));
    h.check(h.r_ended && h.cal_us() < 2.0, $sformatf("RZQ %0.1f ohm: done after %0.3f us, want below 2", rzq_corner,
                                                     h.cal_us()));
    h.check(close_to(h.r_pd, x_pd(rzq_corner), 1.0), $sformatf("PD code %0d, %s", h.r_pd, ideal(rzq_corner)));
    h.check(close_to(h.r_pu, x_pu(h.r_pd), 1.0), $sformatf("PU code %0d, %s", h.r_pu, ideal(rzq_corner)));
    q_pd = h.r_pd;
    q_pu = h.r_pu;
    h.end_case();
  endtask

  // ---- open and short ----
  task automatic case_pin(input string name, input int pin);
    logic [5:0] kept_pd, kept_pu;
    h.begin_case(name);
    u_afe.rzq_ohm = 0.0;
    h.calibrate();
    h.check(h.r_ended && h.no_flag() && codes_right(rzq_corner), $sformatf("good calibration first: %s; %s",
                                                                        h.result(), ideal(rzq_corner)));
    kept_pd = h.r_pd;
    kept_pu = h.r_pu;
    u_afe.zq_pin = pin;
    h.calibrate();
    u_afe.zq_pin = PIN_RZQ;
    $display("logic: %s: %s", name, h.result());
    h.check(h.r_ended && (pin == PIN_OPEN ? h.r_open === 1'b1 && h.r_short === 1'b0
                                          : h.r_short === 1'b1 && h.r_open === 1'b0)
            && h.r_rail === 1'b0 && h.r_timeout === 1'b0, $sformatf("%s pin: %s", name, h.result()));
    h.check(h.r_pd === kept_pd && h.r_pu === kept_pu, $sformatf("%s pin: codes %0d/%0d, previous %0d/%0d", name, h.r_pd,
                                                             h.r_pu, kept_pd, kept_pu));
    h.check(h.r_ended && h.cal_us() < 1.0, $sformatf("%s pin: flag after %0.3f us, want by 1", name, h.cal_us()));
    h.end_case();
  endtask

  // ---- rail ----
  task automatic case_rail();
    real rzqs[2];
    logic [5:0] rails[2];
    rzqs = '{RAIL_HI_OHM, RAIL_LO_OHM};
    rails = '{6'd63, 6'd0};
    h.begin_case("rail");
    h.check(x_pd(RAIL_HI_OHM) > 64.0 && x_pd(RAIL_LO_OHM) < -1.0,
            $sformatf("the case's RZQs need PD codes beyond the rails: %0.1f at %0.0f ohm, %0.1f at %0.0f ohm",
                      x_pd(RAIL_HI_OHM), RAIL_HI_OHM, x_pd(RAIL_LO_OHM), RAIL_LO_OHM));
    for (int i = 0; i < 2; i++) begin
      u_afe.rzq_ohm = rzqs[i];
      h.calibrate();
      $display("logic: rail: RZQ %0.0f ohm: %s; ideal PU %0.2f; pad %0.3f VDDQ", rzqs[i], h.result(),
               x_pu(rails[i]), (u_afe.v_zq - u_afe.v_vssq) / (u_afe.v_vddq - u_afe.v_vssq));
      h.check(h.r_ended && h.r_rail === 1'b1 && {h.r_open, h.r_short, h.r_timeout} === 3'b000,
              $sformatf("RZQ %0.0f ohm: %s", rzqs[i], h.result()));
      h.check(h.r_pd === rails[i], $sformatf("RZQ %0.0f ohm: PD code %0d, want %0d", rzqs[i], h.r_pd, rails[i]));
      h.check(close_to(h.r_pu, clamp(x_pu(rails[i])), 1.0),
              $sformatf("RZQ %0.0f ohm: PU code %0d, ideal %0.2f", rzqs[i], h.r_pu, x_pu(rails[i])));
    end
    u_afe.rzq_ohm = 0.0;
    h.end_case();
  endtask

  // ---- bounce ----
  task automatic case_bounce();
    int seed, lo_pd, hi_pd, lo_pu, hi_pu;
    real phase;
    h.begin_case("bounce");
    seed = BOUNCE_SEED;
    lo_pd = 63; hi_pd = 0; lo_pu = 63; hi_pu = 0;
    u_afe.rzq_ohm = 0.0;
    u_afe.aggr_on = 1'b1;
    d_min = 1e9;
    d_max = -1e9;
    for (int i = 0; i < BOUNCE_RUNS; i++) begin
      phase = ($urandom(seed) % 127000) / 1000.0;
      seed = seed + 7919;
      u_afe.aggr_phase_ui = phase;
      repeat (100) @(negedge clk);  // the package settles on the new phase
      watch = 1'b1;
      h.calibrate();
      watch = 1'b0;
      $display("logic: bounce: phase %0.3f UI: %s", phase, h.result());
      h.check(h.r_ended && h.no_flag(), $sformatf("phase %0.3f UI: %s", phase, h.result()));
      h.check(close_to(h.r_pd, q_pd, 1.0) && close_to(h.r_pu, q_pu, 1.0),
              $sformatf("phase %0.3f UI: codes %0d/%0d, quiet %0d/%0d", phase, h.r_pd, h.r_pu, q_pd, q_pu));
      if (h.r_pd < lo_pd) lo_pd = h.r_pd;
      if (h.r_pd > hi_pd) hi_pd = h.r_pd;
      if (h.r_pu < lo_pu) lo_pu = h.r_pu;
      if (h.r_pu > hi_pu) hi_pu = h.r_pu;
    end
    u_afe.aggr_on = 1'b0;
    $display("logic: bounce: PD %0d..%0d, PU %0d..%0d over %0d runs; VDDQ - VSSQ %0.1f mV pk-pk on die", lo_pd, hi_pd,
             lo_pu, hi_pu, BOUNCE_RUNS, 1e3 * (d_max - d_min));
    h.check(1e3 * (d_max - d_min) >= 5.0, $sformatf("aggressors bounce the die's VDDQ - VSSQ: %0.1f mV pk-pk",
                                                    1e3 * (d_max - d_min)));
    h.check(hi_pd - lo_pd <= 1, $sformatf("PD codes %0d..%0d over %0d runs, spread over 1 LSB", lo_pd, hi_pd, BOUNCE_RUNS));
    h.check(hi_pu - lo_pu <= 1, $sformatf("PU codes %0d..%0d over %0d runs, spread over 1 LSB", lo_pu, hi_pu, BOUNCE_RUNS));
    h.end_case();
  endtask

  // ---- offset ----
  task automatic case_offset();
    real offs[2];
    offs = '{OFFSET_MV, -OFFSET_MV};
    h.begin_case("offset");
    u_afe.rzq_ohm = 0.0;
    for (int i = 0; i < 2; i++) begin
      u_afe.offset_mv = offs[i];
      h.calibrate();
      $display("logic: offset %+0.1f mV: %s", offs[i], h.result());
      h.check(h.r_ended && h.no_flag(), $sformatf("offset %+0.1f mV: %s", offs[i], h.result()));
      h.check(close_to(h.r_pd, q_pd, 1.0) && close_to(h.r_pu, q_pu, 1.0),
              $sformatf("offset %+0.1f mV: codes %0d/%0d, quiet %0d/%0d", offs[i], h.r_pd, h.r_pu, q_pd, q_pu));
    end
    u_afe.offset_mv = 0.0;
    h.end_case();
  endtask

  // ---- reset_mid ----
  task automatic case_reset_mid();
    int at[2];
    bit known, idle, loop_mid, hold_en, restarted;
    at = '{150, 380};
    h.begin_case("reset_mid");
    u_afe.rzq_ohm = 0.0;
    for (int i = 0; i < 2; i++) begin
      hold_en = (i == 1);
      h.set_en(1'b0);
      repeat (4) @(negedge clk);
      h.start();
      repeat (at[i]) @(negedge clk);
      loop_mid = sel_mid;
      h.check(busy === 1'b1, $sformatf("%0d word clocks in: busy before the reset", at[i]));
      // rst_n low 0.37 ns after a falling edge, for 5 word clocks; zq_en falls with it, or stays high
      fork
        h.reset_pulse(0.37, 5);
        begin
          known = 1'b1;
          idle = 1'b1;
          @(negedge rst_n);
          if (!hold_en) h.zq_en = 1'b0;
          #0.5;
          repeat (5) begin
            if ((^h.outs) === 1'bx) known = 1'b0;
            if (busy !== 1'b0 || step_clk !== 1'b0 || done !== 1'b0) idle = 1'b0;
            #1;
          end
        end
      join
      h.check(known && idle, $sformatf("reset %0d word clocks in (%s loop): outputs known %0d, idle %0d", at[i],
                                       loop_mid ? "PU" : "PD", known, idle));
      h.check(pd_code === MID && pu_code === MID,
              $sformatf("after the reset: staged codes %0d/%0d, want 31/31 (zq_fsm's reset)", pd_code, pu_code));
      if (!hold_en) begin
        // zq_en low: no rising edge, so the logic stays idle
        idle = 1'b1;
        repeat (50) begin
          @(negedge clk);
          if (busy !== 1'b0 || done !== 1'b0 || step_clk !== 1'b0) idle = 1'b0;
        end
        h.check(idle, $sformatf("after the reset %0d word clocks in, zq_en low: idle", at[i]));
        h.calibrate();
      end else begin
        // zq_en held high through the reset: zq_fsm's reset clears its copy of zq_en, so the logic may take
        // the held enable as a rising edge; the calibration that follows, whichever starts it, must end right
        repeat (4) @(negedge clk);
        restarted = (busy === 1'b1);
        $display("logic: reset_mid: zq_en held through the reset: the logic %s", restarted ?
                 "started a calibration by itself" : "stayed idle");
        if (restarted) begin
          h.t_en = h.t_busy;  // the edge that took the held zq_en
          h.dec0 = h.n_dec;   // (no decision yet: the reset and settle steps come first)
          h.wait_done(h.WAIT_CLKS);
        end else h.calibrate();
      end
      $display("logic: reset_mid: next calibration: %s; %s", h.result(), ideal(rzq_corner));
      h.check(h.r_ended && h.no_flag() && codes_right(rzq_corner),
              $sformatf("after the reset %0d word clocks in: %s; %s", at[i], h.result(), ideal(rzq_corner)));
    end
    h.end_case();
  endtask

  initial begin
    u_afe.aggr_on = 1'b0;  // quiet unless a case turns the aggressors on
    h.power_up();
    repeat (10) @(negedge clk);
    h.release_reset();
    repeat (10) @(negedge clk);
    case_rzq240();
    case_pin("open", PIN_OPEN);
    case_pin("short", PIN_SHORT);
    case_rail();
    case_bounce();
    case_offset();
    case_reset_mid();
    h.finish("model");
  end

endmodule
