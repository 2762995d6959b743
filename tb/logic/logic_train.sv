// logic_train: the logic bench's training cases. train (rtl/train.sv) with a deser and a prbs7 checker on
// each of the byte's 8 DQ bits and gate_edges, closed around the read path's real-number model (model/rd_*.sv)
// whose parameters the bench measured at its corner (+rd_model=PATH). Each case is checked against what the
// model's own timing says is right, worked out below from the same parameter file.
//
// Cases (power-up reset before each):
//   gate_p0 .. gate_p7   trainings with the strobe's first edge at e = 60 + 1.125 j UI (every UI position
//                        of 1 ns, eight fractional phases), skews -0.3 .. +0.3 UI, released lines quiet or
//                        toggling, VDD bounce phases and write offsets varied
//   whole_ui             a training with skews -1.0 .. +1.2 UI
//   end_windows          a training where bit 0 reads only in codes 0..3 and bit 1 only in 60..63 (the
//                        deser's reach of offsets 0 to 8 cuts them), bits 2 and 3 have their only window
//                        cut at code 0 and 63 with about 70 % of it inside, bits 4..7 skews -0.3 .. +0.3 UI
//   no_skew              a training with every bit unskewed, run only when named (the bench runs it at
//                        ff_cold after gate_p1 and gate_p6, where every window is cut at code 0): each
//                        code checked as in the others, and the read margin at most 0.02 UI below the
//                        least of the skewed trainings' run before it
//   last_word            no training: for offsets 0..4, two reads back to back (the second's static
//                        preamble where the first's static postamble ends), each bit at codes 0, 9, .., 63
//                        with its skew placing D0 at that stream position, sampled mid-bit; every bit of
//                        both bursts compared, first and last included

`timescale 1ns / 1ps

module logic_train;

  localparam int NB = 8, BURST = 2, PRE_TOG = 4, POST_TOG = 8;
  localparam int NE = PRE_TOG + 16 * BURST + POST_TOG;
  localparam real UI_PS = 125.0;
  localparam logic [15:0] KWORD = 16'h3A17;
  localparam int MAX_CLKS = 200000;   // one training
  // the model's stated values, as the blocks below are built with them
  localparam real DQS_RJ_PS = 1.5, DQ_RJ_PS = 1.5, DQ_DJ_PS = 8.0, WR_SU_UI = 0.15, WR_HD_UI = 0.15;
  localparam real A_MV = 60.0, T_TR_PS = 50.0, APER_PS = 6.0, VDD_PP_MV = 30.0;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  always #1.0 clk = ~clk;

  // ---- train ----
  logic                busy, done, res_load, timeout, wr_edge;
  logic [3:0]          step_done, step_fail;
  logic [NB-1:0]       off_fail, win_flag, win_edge;
  logic                rd_cmd, wr_cmd;
  logic [1:0]          rd_mode;
  logic [15:0]         gate_word, wr_word;
  logic                gate_edges_valid;
  logic [6:0]          gate_edges;
  logic [NB-1:0]       rvalid;
  logic [NB-1:0][15:0] rdata;
  logic [NB-1:0]       chk_seed, chk_err_valid;
  logic [NB-1:0][4:0]  chk_err_word;
  logic [7:0]          gate_open, gate_close;
  logic [NB-1:0][5:0]  dq_dly;
  logic [NB-1:0][3:0]  dq_uioff;
  logic [5:0]          wdqs_trim;
  logic [2:0]          wdqs_launch, wdq_launch;

  // train drives the byte unless the bench does (case last_word)
  logic                t_rd_cmd, b_rd_cmd = 1'b0, bench = 1'b0;
  logic [1:0]          t_rd_mode;
  logic [15:0]         t_gate_word, b_gate_word = '0;
  logic [NB-1:0][5:0]  t_dq_dly, b_dq_dly = '0;
  logic [NB-1:0][3:0]  t_dq_uioff, b_dq_uioff = '0;

  train #(.NB(NB), .BURST(BURST), .PRE_TOG(PRE_TOG), .POST_TOG(POST_TOG), .KWORD(KWORD)) dut (
      .*, .rd_cmd(t_rd_cmd), .rd_mode(t_rd_mode), .gate_word(t_gate_word), .dq_dly(t_dq_dly),
      .dq_uioff(t_dq_uioff));

  assign rd_cmd    = bench ? b_rd_cmd : t_rd_cmd;
  assign rd_mode   = bench ? 2'd1 : t_rd_mode;
  assign gate_word = bench ? b_gate_word : t_gate_word;
  assign dq_dly    = bench ? b_dq_dly : t_dq_dly;
  assign dq_uioff  = bench ? b_dq_uioff : t_dq_uioff;

  // ---- the read path's model ----
  logic          gate, dqs_t, dqs_out;
  real           t0_ns;
  logic [NB-1:0] dq, clk_b, gate_d, q, qclk, wclk, wrst;
  logic [NB-1:0][7:0] wd;
  logic [NB-1:0] ovf;

  rd_gate u_gate (.clk, .rd_cmd, .gate_word, .gate, .t0_ns);
  rd_dram #(.NB(NB), .BURST(BURST), .PRE_TOG(PRE_TOG), .POST_TOG(POST_TOG), .KWORD(KWORD),
            .DQS_RJ_PS(DQS_RJ_PS), .DQ_RJ_PS(DQ_RJ_PS), .DQ_DJ_PS(DQ_DJ_PS), .WR_SU_UI(WR_SU_UI),
            .WR_HD_UI(WR_HD_UI)) u_dram (
      .clk, .rd_cmd, .rd_mode, .t0_ns, .wr_cmd, .wr_word, .wdqs_launch, .wdq_launch, .wdqs_trim, .dqs_t, .dq);
  rd_dqs #(.NB(NB), .VDD_PP_MV(VDD_PP_MV)) u_dqs (.dqs_t, .gate, .code(dq_dly), .out(dqs_out), .clk_b, .gate_d);
  gate_edges u_cnt (.dqs(dqs_out), .gate, .clk, .rst_n, .gate_edges_valid, .gate_edges);

  for (genvar b = 0; b < NB; b++) begin : g_bit
    logic [15:0] gw;
    logic        sd, lk;
    logic [31:0] tot, nw;
    rd_slicer #(.A_MV(A_MV), .T_TR_PS(T_TR_PS), .APER_PS(APER_PS), .SEED(b + 1)) u_sl (
        .clk(clk_b[b]), .dq(dq[b]), .q(q[b]), .qclk(qclk[b]));
    rd_demux u_dm (.qclk(qclk[b]), .q(q[b]), .gate_d(gate_d[b]), .wclk(wclk[b]), .wrst(wrst[b]), .wd(wd[b]));
    deser u_ds (.wclk(wclk[b]), .wrst(wrst[b]), .wd(wd[b]), .clk, .rst_n, .offset(dq_uioff[b]),
                .rvalid(rvalid[b]), .rdata(rdata[b]), .ovf(ovf[b]));
    prbs7 u_chk (.clk, .rst_n, .gen_load(1'b0), .gen_seed(7'd0), .gen_en(1'b0), .gen_word(gw),
                 .chk_seed(chk_seed[b]), .chk_valid(rvalid[b]), .chk_word(rdata[b]), .chk_seeded(sd),
                 .chk_lock(lk), .chk_err_valid(chk_err_valid[b]), .chk_err_word(chk_err_word[b]),
                 .chk_err_total(tot), .chk_words(nw));
  end

  // ---- the model's parameters, for the expected values ----
  real path_ps[64], sens[64];
  real off_mv, hyst_mv;
  initial begin
    string path;
    path = model_param::path_of("rd_model.txt", "rd_model");
    for (int c = 0; c < 64; c++) begin
      path_ps[c] = model_param::get("logic_train", path, "path_ps", c);
      sens[c]    = model_param::get("logic_train", path, "vdd_ps_per_mv", c);
    end
    off_mv  = model_param::get("logic_train", path, "slicer_offset_mv");
    hyst_mv = model_param::get("logic_train", path, "slicer_hyst_mv");
  end

  // What the model's timing says, from the parameter file. D(c) = path_ps[c] / UI. At code c strobe edge k
  // samples bit b at k + D(c) - PRE_TOG - s_b UIs into the burst, so D0's edge (the whole-UI offset) is
  // u(c) = floor(PRE_TOG + s_b - D(c)) + 1 and the point lies pos(c) = frac(D(c) - s_b) into its bit. The
  // code reads the bit when pos(c) lies in [m(c), 1 - m(c)], m the eye's closure, and the burst's last word
  // reaches deser: the byte of the last bit L = u + 16 BURST - 1 is written at edge L + r + 2 at the latest
  // (r = 7 - L mod 8, the odd demux's load; rtl/deser.sv), which must be a strobe edge, at most NE - 1.
  // The gate must open in [e - 3.5, e - 0.5] and close in [e + NE - 0.5, e + NE + 3.5].
  // m(c) = (|delta| + w_slicer + 3 sqrt(DQS_RJ^2 + DQ_RJ^2) + DQ_DJ / 2 + |sens(c)| VDD_PP / 2) / UI.
  // The write: p(n, t) = w - n + D(t) - D(0) must land within 0.5 +- 0.15 UI, on a launch whose passing
  // run is within 2 codes of the widest.
  function automatic real d_ui(input int c);
    return path_ps[c] / UI_PS;
  endfunction

  function automatic real closure_ui(input int c);   // m(c)
    real delta, w;
    delta = off_mv * T_TR_PS / (2.0 * A_MV);
    w = APER_PS / 2.0 + hyst_mv / 2.0 * T_TR_PS / (2.0 * A_MV);
    return ((delta < 0 ? -delta : delta) + w + 3.0 * $sqrt(DQS_RJ_PS ** 2 + DQ_RJ_PS ** 2) + DQ_DJ_PS / 2.0 +
            (sens[c] < 0 ? -sens[c] : sens[c]) * VDD_PP_MV / 2.0) / UI_PS;
  endfunction

  function automatic int u_of(input int c, input real s);
    return int'($floor(PRE_TOG + s - d_ui(c))) + 1;
  endfunction

  function automatic real pos_of(input int c, input real s);
    real x;
    x = d_ui(c) - s;
    return x - $floor(x);
  endfunction

  function automatic bit last_word_ok(input int u);
    int l, r;
    if (u < 0 || u > 15) return 0;
    l = u + 16 * BURST - 1;
    r = 7 - (l % 8);
    return l + r + 2 <= NE - 1;
  endfunction

  function automatic bit reads(input int c, input real s);
    real p, m;
    p = pos_of(c, s);
    m = closure_ui(c);
    return last_word_ok(u_of(c, s)) && p >= m && p <= 1.0 - m;
  endfunction

  // ---- checks and cases (the format tb/logic.py reads: lofzq/logic_summary.py) ----
  int    checks = 0, failures = 0, cases = 0, case_checks, case_failures;
  string case_name = "";

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (!ok) begin
      failures++;
      case_failures++;
      $display("logic: FAIL [%s] %s (t = %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  // ---- assertions through the run ----
  bit armed = 1'b0;
  int n_unknown, n_setting_open, n_ovf, n_valid_open;
  logic [NB-1:0][5:0] last_dly;
  logic [NB-1:0][3:0] last_off;

  always @(posedge clk) begin
    if (armed && rst_n) begin
      // XOR of every output bit: X if any bit is X or Z
      if ((^{busy, done, res_load, timeout, step_done, step_fail, off_fail, win_flag, win_edge, rd_cmd, rd_mode,
             gate_word, wr_cmd, gate_open, gate_close, dq_dly, dq_uioff, wdqs_trim, wdqs_launch, wdq_launch,
             chk_seed}) === 1'bx)
        n_unknown++;
      if (|ovf) n_ovf++;
      if (gate_edges_valid === 1'b1 && gate === 1'b1) n_valid_open++;
    end
  end
  always @(dq_dly or dq_uioff) begin
    if (armed && rst_n && (gate === 1'b1 || gate_d !== '0)) n_setting_open++;
  end

  // ---- the training trace: each bit's verdict at each delay code of step 3 (its sweep at the offset that
  // step 2 found), as train takes it; printed once the training has ended ----
  logic [NB-1:0] trace_pass[64];
  bit            traced;
  always @(posedge clk) begin
    if (armed && rst_n && dut.st == dut.S_EVAL && dut.ph == dut.P_CEN && dut.code_end) begin
      trace_pass[dut.r.code][dut.bsel] = dut.cpass;
      traced = 1'b1;
    end
  end

  // ---- one case ----
  real skew[NB];   // the case's per-bit skews (UI), set before run_case
  real skew_margin = 1.0;   // least read margin of the gate_p cases run so far
  int  skew_cases = 0;

  task automatic run_case(input string name, input real e, input real noise, input real w_off,
                          input real vdd_phase);
    int    clocks;
    real   ro, rc, margin;
    bit    any_read;
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    cases++;
    $display("logic: case %s begins (t = %0.1f ns)", name, $realtime);
    u_dram.e_ui = e;
    u_dram.noise_p = noise;
    u_dram.wr_off_ui = w_off;
    u_dqs.vdd_phase = vdd_phase;
    for (int b = 0; b < NB; b++) u_dram.skew_ui[b] = skew[b];
    n_unknown = 0; n_setting_open = 0; n_ovf = 0; n_valid_open = 0;
    traced = 1'b0;
    for (int c = 0; c < 64; c++) trace_pass[c] = '0;
    // power-up reset, then start
    armed = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    armed = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (done !== 1'b1 && clocks < MAX_CLKS) begin
      @(posedge clk);
      clocks++;
    end
    #0.1;
    if (traced)
      for (int c = 0; c < 64; c++) $display("logic: trace %s: code %0d pass %b", case_name, c, trace_pass[c]);
    check(done === 1'b1 && busy === 1'b0, $sformatf("training ended (%0d clocks)", clocks));
    check(timeout === 1'b0, "no time-out");

    // gate
    ro = gate_open;
    rc = gate_close;
    check(step_done[0] === 1'b1 && step_fail[0] === 1'b0, $sformatf("gate step passed (fail %b)", step_fail[0]));
    check(ro >= e - 3.5 && ro <= e - 0.5,
          $sformatf("gate opens at UI %0d, static preamble [%.3f, %.3f)", gate_open, e - 4.0, e));
    check(rc >= e + NE - 0.5 && rc <= e + NE + 3.5,
          $sformatf("gate closes at UI %0d, last edge %.3f, release %.3f", gate_close, e + NE - 1, e + NE + 4.0));

    // read: per bit
    margin = 1.0;
    any_read = 0;
    for (int b = 0; b < NB; b++) begin
      bit readable, centred;
      int c, lo, hi, best;
      readable = 0;
      for (int k = 0; k < 64; k++) if (reads(k, skew[b])) readable = 1;
      if (!readable) begin
        check(off_fail[b] === 1'b1 || win_flag[b] === 1'b1,
              $sformatf("bit %0d (skew %.2f UI): no code reads it, flagged (off_fail %b, win_flag %b)", b,
                        skew[b], off_fail[b], win_flag[b]));
        continue;
      end
      check(off_fail[b] === 1'b0 && win_flag[b] === 1'b0,
            $sformatf("bit %0d (skew %.2f UI): readable, not flagged (off_fail %b, win_flag %b)", b, skew[b],
                      off_fail[b], win_flag[b]));
      if (off_fail[b] !== 1'b0 || win_flag[b] !== 1'b0) continue;
      c = dq_dly[b];
      check(int'(dq_uioff[b]) == u_of(c, skew[b]),
            $sformatf("bit %0d: offset %0d, the model's at code %0d: %0d", b, dq_uioff[b], c, u_of(c, skew[b])));
      // the run of reading codes at that offset around c
      lo = c;
      hi = c;
      while (lo > 0 && reads(lo - 1, skew[b]) && u_of(lo - 1, skew[b]) == int'(dq_uioff[b])) lo--;
      while (hi < 63 && reads(hi + 1, skew[b]) && u_of(hi + 1, skew[b]) == int'(dq_uioff[b])) hi++;
      // a window cut by code 0 or 63: the code nearest mid-bit within the run, 3 codes either way
      best = lo;
      for (int k = lo; k <= hi; k++)
        if ((pos_of(k, skew[b]) - 0.5) ** 2 < (pos_of(best, skew[b]) - 0.5) ** 2) best = k;
      centred = (lo > 0 && hi < 63) ? (2 * c >= lo + hi - 4) && (2 * c <= lo + hi + 4) : (c >= best - 3 && c <= best + 3);
      check(reads(c, skew[b]) && u_of(c, skew[b]) == int'(dq_uioff[b]) && centred,
            $sformatf("bit %0d: code %0d, sampling %.3f UI into the bit, the model's window %0d..%0d%s", b, c,
                      pos_of(c, skew[b]), lo, hi,
                      (lo > 0 && hi < 63) ? "" : $sformatf(" (cut; mid-bit in it at code %0d)", best)));
      begin
        real p, m, mg;
        p = pos_of(c, skew[b]);
        m = closure_ui(c);
        mg = (p - m < 1.0 - m - p) ? p - m : 1.0 - m - p;
        if (mg < margin) margin = mg;
        any_read = 1;
      end
    end

    if (name == "no_skew")
      check(skew_cases > 0 && any_read && margin >= skew_margin - 0.02,
            $sformatf("read margin %.3f UI, the skewed trainings' %.3f (%0d of them)", margin, skew_margin,
                      skew_cases));
    if (name.substr(0, 5) == "gate_p" && any_read) begin
      if (margin < skew_margin) skew_margin = margin;
      skew_cases++;
    end

    // write
    begin
      real best_w, p;
      int  n, wbest[4];
      check(step_done[3] === 1'b1 && step_fail[3] === 1'b0, $sformatf("write step passed (fail %b)", step_fail[3]));
      best_w = 0;
      for (int ln = 0; ln < 4; ln++) begin
        int run_len;
        run_len = 0;
        wbest[ln] = 0;
        for (int t = 0; t < 64; t++) begin
          real x;
          x = w_off - ln + d_ui(t) - d_ui(0);
          if (x >= WR_SU_UI && x <= 1.0 - WR_HD_UI) run_len++;
          else run_len = 0;
          if (run_len > wbest[ln]) wbest[ln] = run_len;
        end
        if (wbest[ln] > best_w) best_w = wbest[ln];
      end
      n = int'(wdq_launch) - int'(wdqs_launch);
      p = w_off - n + d_ui(wdqs_trim) - d_ui(0);
      check(n >= 0 && n < 4 && wbest[n < 0 ? 0 : (n > 3 ? 3 : n)] >= best_w - 2,
            $sformatf("write DQS %0d UI early: its run %0d codes, the widest %0d", n,
                      wbest[n < 0 ? 0 : (n > 3 ? 3 : n)], $rtoi(best_w)));
      check(p >= 0.35 && p <= 0.65,
            $sformatf("write DQS %0d UI early, trim %0d: the DRAM captures %.3f UI into the bit", n, wdqs_trim, p));
    end

    // assertions
    check(n_unknown == 0, $sformatf("train's outputs known on every clock (%0d clocks not)", n_unknown));
    check(n_setting_open == 0, $sformatf("delay codes and offsets change only with the gate closed (%0d changes)",
                                         n_setting_open));
    check(n_ovf == 0, $sformatf("no deser overflow (%0d clocks)", n_ovf));
    check(n_valid_open == 0, $sformatf("gate count handed over only with the gate closed (%0d)", n_valid_open));

    $display("logic: train %s: e %.3f UI, gate %0d..%0d, offsets %0d %0d %0d %0d %0d %0d %0d %0d, codes %0d %0d %0d %0d %0d %0d %0d %0d, off_fail %b, win_flag %b, win_edge %b, write %0d UI early trim %0d, step_fail %b, %0d clocks",
             name, e, gate_open, gate_close, dq_uioff[0], dq_uioff[1], dq_uioff[2], dq_uioff[3], dq_uioff[4],
             dq_uioff[5], dq_uioff[6], dq_uioff[7], dq_dly[0], dq_dly[1], dq_dly[2], dq_dly[3], dq_dly[4],
             dq_dly[5], dq_dly[6], dq_dly[7], off_fail, win_flag, win_edge, int'(wdq_launch) - int'(wdqs_launch),
             wdqs_trim, step_fail, clocks);
    if (any_read) $display("logic: train %s: read_margin_ui = %.4f", name, margin);
    for (int b = 0; b < NB; b++)
      $display("logic: train %s: bit %0d skew %.3f offset %0d code %0d flagged %b", name, b, skew[b], dq_uioff[b],
               dq_dly[b], off_fail[b] | win_flag[b]);
    $display("logic: case %s: %0d checks, %0d failed", name, case_checks, case_failures);
  endtask

  // ---- case last_word: reads back to back driven by the bench, every bit compared ----
  logic [15:0] rx[NB][8];
  int          rx_n[NB];
  always @(posedge clk)
    if (bench)
      for (int b = 0; b < NB; b++)
        if (rvalid[b] === 1'b1) begin
          if (rx_n[b] < 8) rx[b][rx_n[b]] = rdata[b];
          rx_n[b]++;
        end

  // the gate stream of one read: open over [o1, c1) and [o2, c2), UIs from the read command
  task automatic gate_stream(input int o1, input int c1, input int o2, input int c2);
    for (int k = 0; k < 16; k++) begin
      logic [15:0] w;
      for (int i = 0; i < 16; i++) w[i] = (16 * k + i >= o1 && 16 * k + i < c1) || (16 * k + i >= o2 && 16 * k + i < c2);
      b_gate_word = w;
      b_rd_cmd = (k == 0);
      @(negedge clk);
    end
    b_gate_word = '0;
    b_rd_cmd = 1'b0;
  endtask

  task automatic run_last_word(input real e, input real noise, input real vdd_phase);
    real e2;
    case_name = "last_word";
    case_checks = 0;
    case_failures = 0;
    cases++;
    $display("logic: case last_word begins (t = %0.1f ns)", $realtime);
    u_dram.e_ui = e;
    u_dram.noise_p = noise;
    u_dram.n_bursts = 2;
    u_dram.gap_ui = 0.0;
    u_dqs.vdd_phase = vdd_phase;
    e2 = e + NE + 8;
    n_unknown = 0; n_setting_open = 0; n_ovf = 0; n_valid_open = 0;
    armed = 1'b0;
    @(negedge clk) rst_n = 1'b0;
    bench = 1'b1;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    armed = 1'b1;
    for (int o = 0; o <= 4; o++) begin
      logic [16*BURST-1:0] sent1[NB], sent2[NB];
      int errors;
      // place each bit: code 9 b, D0 at stream position o, sampled near mid-bit
      for (int b = 0; b < NB; b++) begin
        b_dq_dly[b] = 6'(9 * b);
        b_dq_uioff[b] = 4'(o);
        skew[b] = d_ui(9 * b) - (PRE_TOG - o) - 0.5 + 0.08 * (b % 3 - 1);
        u_dram.skew_ui[b] = skew[b];
        rx_n[b] = 0;
      end
      repeat (2) @(negedge clk);
      fork
        gate_stream($rtoi($floor(e)) - 2, $rtoi($ceil(e)) + NE + 1, $rtoi($floor(e2)) - 2, $rtoi($ceil(e2)) + NE + 1);
        begin
          @(posedge clk);
          while (rd_cmd !== 1'b1) @(posedge clk);
          #0.01;
          for (int b = 0; b < NB; b++) begin
            sent1[b] = u_dram.burst[b];
            sent2[b] = u_dram.burst2[b];
          end
        end
      join
      repeat (40) @(negedge clk);
      errors = 0;
      for (int b = 0; b < NB; b++) begin
        logic [16*BURST-1:0] got1, got2;
        int bad;
        check(reads(9 * b, skew[b]) && u_of(9 * b, skew[b]) == o,
              $sformatf("offset %0d, bit %0d: the model reads code %0d at that offset", o, b, 9 * b));
        got1 = {rx[b][1], rx[b][0]};
        got2 = {rx[b][3], rx[b][2]};
        bad = 0;
        for (int i = 0; i < 16 * BURST; i++) bad += (got1[i] !== sent1[b][i]) + (got2[i] !== sent2[b][i]);
        errors += bad;
        check(rx_n[b] == 2 * BURST && bad == 0 && got1[0] === sent1[b][0] && got2[16 * BURST - 1] === sent2[b][16 * BURST - 1],
              $sformatf("offset %0d, bit %0d (code %0d, skew %.3f UI, sampling %.3f into the bit): %0d words of %0d, %0d bits wrong, first %b/%b, last %b/%b",
                        o, b, 9 * b, skew[b], pos_of(9 * b, skew[b]), rx_n[b], 2 * BURST, bad, got1[0], sent1[b][0],
                        got2[16 * BURST - 1], sent2[b][16 * BURST - 1]));
      end
      $display("logic: last_word offset %0d: %0d bits compared, %0d wrong", o, NB * 2 * 16 * BURST, errors);
    end
    check(n_unknown == 0, $sformatf("outputs known on every clock (%0d clocks not)", n_unknown));
    check(n_setting_open == 0, $sformatf("delay codes and offsets change only with the gate closed (%0d changes)",
                                         n_setting_open));
    check(n_ovf == 0, $sformatf("no deser overflow (%0d clocks)", n_ovf));
    bench = 1'b0;
    u_dram.n_bursts = 1;
    $display("logic: case last_word: %0d checks, %0d failed", case_checks, case_failures);
  endtask

  // +cases=NAME,NAME,...: run only the cases named (every case without it); a name that is no case stops the run
  string only = "";
  bit    pick = 1'b0;
  int    picked = 0;

  function automatic bit wanted(input string name);
    int from;
    if (!pick) return 1'b1;
    from = 0;
    for (int i = 0; i <= only.len(); i++)
      if (i == only.len() || only[i] == ",") begin
        if (only.substr(from, i - 1) == name) return 1'b1;
        from = i + 1;
      end
    return 1'b0;
  endfunction

  initial begin
    real e;
    string all;
    #0.01;
    pick = $value$plusargs("cases=%s", only);
    all = "";
    for (int j = 0; j < 8; j++) all = {all, $sformatf("gate_p%0d,", j)};
    all = {all, "whole_ui,end_windows,no_skew,last_word"};
    if (pick) begin
      int from;
      from = 0;
      for (int i = 0; i <= only.len(); i++)
        if (i == only.len() || only[i] == ",") begin
          string one;
          bit known;
          one = only.substr(from, i - 1);
          known = 1'b0;
          for (int j = 0; j < 8; j++) if (one == $sformatf("gate_p%0d", j)) known = 1'b1;
          if (one == "whole_ui" || one == "end_windows" || one == "no_skew" || one == "last_word")
            known = 1'b1;
          if (!known) $fatal(1, "logic_train: +cases names no case %s (cases: %s)", one, all);
          from = i + 1;
        end
    end
    // what the model was built with (its stated values, lofzq/read_margin.py reads this line)
    $display("logic: train model: ui_ps %.3f pre_tog %0d burst %0d post_tog %0d dqs_rj_ps %.3f dq_rj_ps %.3f dq_dj_ps %.3f a_mv %.3f t_tr_ps %.3f aper_ps %.3f vdd_pp_mv %.3f",
             UI_PS, PRE_TOG, BURST, POST_TOG, DQS_RJ_PS, DQ_RJ_PS, DQ_DJ_PS, A_MV, T_TR_PS, APER_PS, VDD_PP_MV);
    // per-bit skews of the phase cases: -0.3 .. +0.3 UI, in another order each time
    for (int j = 0; j < 8; j++) begin
      e = 60.0 + 1.125 * j;
      for (int b = 0; b < NB; b++) skew[b] = -0.3 + 0.6 * ((3 * b + j) % NB) / (NB - 1);
      if (wanted($sformatf("gate_p%0d", j)))
        run_case($sformatf("gate_p%0d", j), e, (j % 3 == 0) ? 0.0 : ((j % 3 == 1) ? 0.25 : 0.5),
                 0.2 + 0.2 * j, 0.785 * j);
    end
    skew = '{-1.0, -0.6, -0.35, 0.0, 0.2, 0.45, 0.8, 1.2};
    if (wanted("whole_ui")) run_case("whole_ui", 63.4, 0.25, 0.7, 1.3);

    // windows cut by the line's ends: bit 0's closes between codes 3 and 4 at offset 0, bit 1's opens
    // between 59 and 60 at offset 8 (deser's last), bit 2's closes and bit 3's opens about 70 % of a
    // window from code 0 and 63
    if (wanted("end_windows")) begin
      int r, l;
      real whole;
      whole = 1.0 - 2.0 * closure_ui(32);
      r = 0;
      while (r < 62 && d_ui(r) - d_ui(0) < 0.7 * whole) r++;
      l = 63;
      while (l > 1 && d_ui(63) - d_ui(l) < 0.7 * whole) l--;
      skew[0] = (d_ui(3) + d_ui(4)) / 2 - PRE_TOG - 1 + closure_ui(3);
      skew[1] = (d_ui(59) + d_ui(60)) / 2 - PRE_TOG + 8 - closure_ui(60);
      skew[2] = (d_ui(r) + d_ui(r + 1)) / 2 - PRE_TOG - 1 + closure_ui(r);
      skew[3] = (d_ui(l - 1) + d_ui(l)) / 2 - PRE_TOG + 8 - closure_ui(l);
      for (int b = 4; b < NB; b++) skew[b] = -0.3 + 0.2 * (b - 4);
      run_case("end_windows", 61.7, 0.25, 0.9, 2.1);
    end

    if (pick && wanted("no_skew")) begin
      for (int b = 0; b < NB; b++) skew[b] = 0.0;
      run_case("no_skew", 62.4, 0.25, 0.6, 1.7);
    end

    if (wanted("last_word")) run_last_word(60.6, 0.25, 0.4);

    $display("logic: run train: checks = %0d", checks);
    $display("logic: run train: failures = %0d", failures);
    $display("logic: run train: cases = %0d", cases);
    $display("logic: run train: end");
    $finish;
  end

endmodule
