// zq_harness: the logic bench's clock, reset, enable, case checks and the assertions that run through every case.

`timescale 1ns / 1ps

module zq_harness (
    output logic       clk,
    output logic       rst_n,
    output logic       zq_en,
    input  logic       step_clk,
    input  logic       cmp_rst_n,
    input  logic       chop,
    input  logic       sel_mid,
    input  logic       sel_lo,
    input  logic       sel_hi,
    input  logic [5:0] rep_pd,
    input  logic [5:0] rep_pu,
    input  logic       busy,
    input  logic       done,
    input  logic [5:0] pd_code,
    input  logic [5:0] pu_code,
    input  logic       zq_open,
    input  logic       zq_short,
    input  logic       zq_rail,
    input  logic       zq_timeout,
    input  logic       outp,      // the comparator's decision, as zq_top receives it
    input  logic       clk_cn     // the comparator's counter clock, as zq_top receives it
);

  localparam real    CLK_NS = 2.0;           // 500 MHz word clock
  localparam int     WAIT_CLKS = 1250;       // a calibration's wait for done: 2.5 us, past the 950-clock time-out
  localparam longint MAX_CLKS = 2_000_000;   // the whole run's watchdog: 4 ms of simulated time
  localparam int     SHOW = 8;               // violations printed for each assertion

  initial clk = 1'b0;
  always #(CLK_NS / 2) clk = ~clk;
  initial zq_en = 1'b0;

  longint n_clk = 0;
  always @(posedge clk) begin
    n_clk++;
    if (n_clk > MAX_CLKS) $fatal(1, "logic: watchdog: the run passed %0d word clocks without ending", MAX_CLKS);
  end

  // ---- every output of zq_top, and its unknown bits ----
  localparam int N_OUT = 36;
  logic [N_OUT-1:0] outs;
  assign outs = {step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi, rep_pd, rep_pu, busy, done, pd_code, pu_code,
                 zq_open, zq_short, zq_rail, zq_timeout};

  function automatic logic [N_OUT-1:0] unknown_mask(input logic [N_OUT-1:0] bits);
    logic [N_OUT-1:0] mask;
    for (int i = 0; i < N_OUT; i++) mask[i] = (bits[i] !== 1'b0) && (bits[i] !== 1'b1);
    return mask;
  endfunction

  function automatic int count_ones(input logic [N_OUT-1:0] mask);
    int n = 0;
    for (int i = 0; i < N_OUT; i++) if (mask[i] === 1'b1) n++;
    return n;
  endfunction

  // ---- checks and cases ----
  int    checks = 0, failures = 0, cases = 0;
  int    reset_unknowns = -1;  // set by the reset test; -1: this run held none
  string case_name = "(none)";
  int    case_checks = 0, case_failures = 0;
  bit    in_case = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    case_checks++;
    if (ok !== 1'b1) begin
      failures++;
      case_failures++;
      $display("logic: FAIL [%s] %s (t = %0.1f ns)", case_name, what, $realtime);
    end
  endtask

  // assertion violations, counted since the start of the run
  int v_known = 0, v_staged = 0, v_steps = 0, v_sense = 0;
  int c_known, c_staged, c_steps, c_sense;  // their counts when the case began

  task automatic begin_case(input string name);
    if (in_case) $fatal(1, "logic: case %s begun inside case %s", name, case_name);
    in_case = 1'b1;
    case_name = name;
    case_checks = 0;
    case_failures = 0;
    {c_known, c_staged, c_steps, c_sense} = {v_known, v_staged, v_steps, v_sense};
    $display("logic: case %s begins (t = %0.1f ns)", name, $realtime);
  endtask

  task automatic end_case();
    check(v_known == c_known, $sformatf("no X or Z on zq_top's outputs (%0d samples with one)", v_known - c_known));
    check(v_staged == c_staged, $sformatf("staged codes change only as done rises (%0d changes otherwise)",
                                          v_staged - c_staged));
    check(v_steps == c_steps, $sformatf("live codes move one step a decision but at a loop's end (%0d moves otherwise)",
                                        v_steps - c_steps));
    check(v_sense == c_sense, $sformatf("each step follows its own decision (%0d steps against it)", v_sense - c_sense));
    cases++;
    $display("logic: case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
    in_case = 1'b0;
    case_name = "(none)";
  endtask

  // The run's totals, one 'logic: run RUN: NAME = N' line each and 'logic: run RUN: end', which
  // tb/logic.py reads (reset_unknowns only when the run held the reset test).
  task automatic finish(input string run);
    if (in_case) $fatal(1, "logic: case %s not ended", case_name);
    $display("logic: run %s: checks = %0d", run, checks);
    $display("logic: run %s: failures = %0d", run, failures);
    $display("logic: run %s: cases = %0d", run, cases);
    if (reset_unknowns >= 0) $display("logic: run %s: reset_unknowns = %0d", run, reset_unknowns);
    $display("logic: run %s: end", run);
    $finish;
  endtask

  // ---- reset ----
  // The bench drives rst_n and zq_en on falling clock edges; asynchronous resets may come anywhere.
  bit armed = 1'b0;  // the assertions run from the first release of rst_n on
  always @(posedge rst_n) armed = 1'b1;

  // Power-up: rst_n goes from X to low 1 ps in (a falling edge for every asynchronous reset), before the
  // model's first time step (model/zq_afe.sv stops on an unknown code).
  task automatic power_up();
    #0.001 rst_n = 1'b0;
  endtask

  // Release rst_n on a falling clock edge.
  task automatic release_reset();
    @(negedge clk) rst_n = 1'b1;
  endtask

  // rst_n low `offset_ns` after a falling clock edge (off the clock grid), for `clks` word clocks.
  task automatic reset_pulse(input real offset_ns, input int clks);
    @(negedge clk);
    #(offset_ns) rst_n = 1'b0;
    repeat (clks) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // ---- assertion: known ----
  task automatic note(inout int count, input string what);
    count++;
    if (count <= SHOW) $display("logic: ASSERT [%s] %s (t = %0.3f ns)", case_name, what, $realtime);
  endtask

  // (^outs is X when any bit is X or Z)
  always @(outs) if (armed && (^outs) === 1'bx) note(v_known, $sformatf("an output is X or Z: %b", outs));
  always @(negedge clk) if (armed && (^outs) === 1'bx) note(v_known, $sformatf("an output is X or Z: %b", outs));

  // ---- assertion: staged ----
  // pd_code and pu_code change only on the edge where done rises with busy low, or on a reset.
  logic [11:0] st_prev;
  logic        st_done_prev;
  bit          st_skip = 1'b1;  // a reset came since the last sample
  always @(negedge rst_n) st_skip = 1'b1;
  always @(negedge clk) begin
    if (armed && !st_skip && rst_n === 1'b1 && {pd_code, pu_code} !== st_prev
        && !(done === 1'b1 && st_done_prev === 1'b0 && busy === 1'b0))
      note(v_staged, $sformatf("staged codes %0d/%0d -> %0d/%0d with done %b (was %b), busy %b", st_prev[11:6],
                               st_prev[5:0], pd_code, pu_code, done, st_done_prev, busy));
    st_skip = (rst_n !== 1'b1);
    st_prev = {pd_code, pu_code};
    st_done_prev = done;
  end

  // ---- assertions: steps and sense ----
  // While busy the live codes change only on a rising clk_cn, and only in their own loop. A loop's first
  // six decisions are its SAR: the i-th is taken at a trial code of bit b = 32 >> i (bit b clear, the
  // bits below it set) and moves the code by +b/2 or -b/2 (at b = 1: +1 or 0). Every other move is one
  // code, except each loop's end (its mean). Each move must follow its own decision with the chop
  // undone (DR-1): PD up when the pad is above its reference, PU down when mid is above.
  typedef enum int {PU_NONE, PU_STEP, PU_AGAINST, PU_JUMP} pu_move_t;
  int         n_dec = 0;          // comparator decisions (rising clk_cn) while busy, since the start
  realtime    t_cn = -1.0;        // the last rising clk_cn while busy
  pu_move_t   pu_last = PU_NONE;  // the PU code's last move in this calibration
  logic [5:0] s_pd0, s_pu0;
  logic       s_mid0, s_above, s_mid_rose;
  int         s_dpd, s_dpu;
  int         k_pd = 0, k_pu = 0;  // decisions in this calibration's PD loop; in its PU loop (0: the discarded one)
  int         s_bit, s_want;

  always @(posedge busy) begin
    pu_last = PU_NONE;
    k_pd = 0;
    k_pu = 0;
  end
  always @(negedge rst_n) begin
    pu_last = PU_NONE;
    k_pd = 0;
    k_pu = 0;
  end

  // A SAR decision at trial bit b: the code before it is a trial code of bit b; the move it asks for.
  function automatic bit sar_trial(input logic [5:0] code, input int b);
    return (int'(code) % (2 * b)) == b - 1;
  endfunction
  function automatic int sar_move(input int b, input bit up);
    return up ? b - b / 2 : -(b / 2);
  endfunction

  always @(posedge clk_cn) begin
    if (armed && busy === 1'b1 && rst_n === 1'b1) begin
      n_dec++;
      t_cn = $realtime;
      s_pd0 = rep_pd;
      s_pu0 = rep_pu;
      s_mid0 = sel_mid;
      s_above = outp ^ chop;  // the chop undone: vinp above vinn
      #0.001;                 // zq_cnt has acted on this edge
      s_dpd = int'(rep_pd) - int'(s_pd0);
      s_dpu = int'(rep_pu) - int'(s_pu0);
      s_mid_rose = (s_mid0 === 1'b0) && (sel_mid === 1'b1);
      if (s_above !== 1'b0 && s_above !== 1'b1)
        note(v_sense, $sformatf("decision unknown: outp %b chop %b", outp, chop));
      // the SAR decisions: the PD loop's first six, the PU loop's six after its discarded one
      if (s_mid0 === 1'b0 && k_pd < 6 || s_mid0 === 1'b1 && k_pu >= 1 && k_pu <= 6) begin
        s_bit = (s_mid0 === 1'b1) ? 32 >> (k_pu - 1) : 32 >> k_pd;
        s_want = sar_move(s_bit, (s_mid0 === 1'b1) ? !s_above : s_above);
        if (!sar_trial((s_mid0 === 1'b1) ? s_pu0 : s_pd0, s_bit))
          note(v_steps, $sformatf("%s SAR decision at code %0d, not a trial code of bit %0d", s_mid0 ? "PU" : "PD",
                                  s_mid0 ? s_pu0 : s_pd0, s_bit));
        else if (((s_mid0 === 1'b1) ? s_dpu : s_dpd) != s_want) begin
          if (((s_mid0 === 1'b1) ? s_dpu : s_dpd) == sar_move(s_bit, (s_mid0 === 1'b1) ? s_above : !s_above))
            note(v_sense, $sformatf("%s SAR code %0d -> %0d against its decision (%s)", s_mid0 ? "PU" : "PD",
                                    s_mid0 ? s_pu0 : s_pd0, s_mid0 ? rep_pu : rep_pd, s_above ? "above" : "below"));
          else
            note(v_steps, $sformatf("%s SAR code %0d -> %0d at bit %0d", s_mid0 ? "PU" : "PD", s_mid0 ? s_pu0 : s_pd0,
                                    s_mid0 ? rep_pu : rep_pd, s_bit));
        end
        if (s_mid0 === 1'b1 ? s_dpd != 0 : s_dpu != 0)
          note(v_steps, $sformatf("%s code moved in the other loop's SAR", s_mid0 ? "PD" : "PU"));
        if (s_mid0 === 1'b1) pu_last = PU_NONE;  // judged here; a later move is judged on its own
      end
      // the pull-down code
      else if (s_dpd != 0) begin
        if (s_mid0 !== 1'b0) note(v_steps, $sformatf("PD code %0d -> %0d in the PU loop", s_pd0, rep_pd));
        else if (s_mid_rose) ;  // the PD loop's end: its mean
        else if (s_dpd > 1 || s_dpd < -1)
          note(v_steps, $sformatf("PD code %0d -> %0d on one decision, not at its loop's end", s_pd0, rep_pd));
        else if ((s_dpd == 1) !== s_above)
          note(v_sense, $sformatf("PD code %0d -> %0d with the pad %s its reference", s_pd0, rep_pd,
                                  s_above ? "above" : "below"));
      end
      // the pull-up code (the SAR's moves judged above)
      if (s_dpu != 0 && !(s_mid0 === 1'b1 && k_pu >= 1 && k_pu <= 6)) begin
        if (s_mid0 !== 1'b1)
          note(v_steps, $sformatf("PU code %0d -> %0d in the PD loop", s_pu0, rep_pu));
        else begin
          // the previous move was not the loop's last: judge it now
          if (pu_last == PU_JUMP) note(v_steps, "PU code jumped before its loop's end");
          else if (pu_last == PU_AGAINST) note(v_sense, "PU code stepped against its decision before its loop's end");
          if (s_dpu > 1 || s_dpu < -1) pu_last = PU_JUMP;
          else pu_last = ((s_dpu == -1) === s_above) ? PU_STEP : PU_AGAINST;
        end
      end
      if (s_mid0 === 1'b1) k_pu++;
      else k_pd++;
    end
  end

  // A live code that changes while busy must change on a decision (the reset step aside).
  always @(rep_pd or rep_pu)
    if (armed && busy === 1'b1 && rst_n === 1'b1 && cmp_rst_n === 1'b1 && $realtime != t_cn)
      note(v_steps, $sformatf("live codes %0d/%0d changed without a decision", rep_pd, rep_pu));

  // ---- a calibration ----
  // Results of the last wait_done(): r_ended (done rose within the wait), r_clks (word clocks from the
  // clock edge that took zq_en to the one that raised done), r_dec (decisions), the staged codes and flags,
  // r_busy_gaps (falling clock edges with busy low before done), r_done_rises.
  bit         r_ended;
  int         r_clks, r_dec, r_busy_gaps;
  logic [5:0] r_pd, r_pu;
  logic       r_open, r_short, r_rail, r_timeout;
  realtime    t_en;               // the clock edge that took zq_en
  realtime    t_busy = -1.0;      // the last rising busy (the same edge)
  int         dec0;
  always @(posedge busy) t_busy = $realtime;

  // zq_en high on a falling edge: the next rising edge takes it.
  task automatic start();
    @(negedge clk);
    zq_en = 1'b1;
    t_en = $realtime + CLK_NS / 2;
    dec0 = n_dec;
  endtask

  task automatic set_en(input bit value);
    @(negedge clk);
    zq_en = value;
  endtask

  task automatic wait_done(input int max_clks);
    realtime t_done;
    r_ended = 1'b0;
    r_busy_gaps = 0;
    for (int i = 0; i < max_clks; i++) begin
      @(negedge clk);
      if (done === 1'b1) begin
        r_ended = 1'b1;
        break;
      end
      if (busy !== 1'b1) r_busy_gaps++;
    end
    t_done = $realtime - CLK_NS / 2;
    r_clks = r_ended ? int'((t_done - t_en) / CLK_NS) : -1;
    r_dec = n_dec - dec0;
    {r_pd, r_pu, r_open, r_short, r_rail, r_timeout} = {pd_code, pu_code, zq_open, zq_short, zq_rail, zq_timeout};
  endtask

  // zq_en low for four word clocks (the logic leaves DONE), then one calibration.
  task automatic calibrate();
    set_en(1'b0);
    repeat (4) @(negedge clk);
    start();
    wait_done(WAIT_CLKS);
  endtask

  function automatic real cal_us();
    return r_clks * CLK_NS / 1000.0;
  endfunction

  function automatic string result();
    return $sformatf("ended %0d after %0.3f us, %0d decisions: pd %0d pu %0d, open %b short %b rail %b timeout %b",
                     r_ended, cal_us(), r_dec, r_pd, r_pu, r_open, r_short, r_rail, r_timeout);
  endfunction

  function automatic bit no_flag();
    return r_open === 1'b0 && r_short === 1'b0 && r_rail === 1'b0 && r_timeout === 1'b0;
  endfunction

endmodule
