// zq_replay: bench-only wrapper of zq_top for tb/zq.sp. Until sel_mid rises it can feed the logic recorded
// decisions (replay.txt) instead of the comparator's, and it logs every decision to decisions.txt.
//
// A replayed decision reaches outp T_OUTP_NS after the rising step_clk and clk_cn rises T_CN_NS after it
// (about the transistor comparator's 0.45 to 0.56 ns at tt). The source is switched only on a rising
// step_clk, when both clk_cn lines are low. Log lines read 'TIME_NS OUTP SEL_MID PD PU SOURCE', with the
// select and codes as they stood at the step's rising step_clk and SOURCE r (replayed) or t (transistor).

`timescale 1ns / 1ps

module zq_replay (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       zq_en,
    input  logic       clk_cn,     // the transistor comparator's CLK_CN
    input  logic       outp,       // the transistor comparator's decision
    output logic       step_clk,
    output logic       cmp_rst_n,
    output logic       chop,
    output logic       sel_mid,
    output logic       sel_lo,
    output logic       sel_hi,
    output logic [5:0] rep_pd,
    output logic [5:0] rep_pu,
    output logic       busy,
    output logic       done,
    output logic [5:0] pd_code,
    output logic [5:0] pu_code,
    output logic       zq_open,
    output logic       zq_short,
    output logic       zq_rail,
    output logic       zq_timeout
);

  localparam real T_OUTP_NS = 0.45;
  localparam real T_CN_NS = 0.50;
  localparam int  MAX_REPLAY = 256;

  logic bits [MAX_REPLAY];
  int   n_replay = 0;
  int   k = 0;              // replayed decisions given so far
  logic replaying = 1'b0;   // the replay drives zq_top's comparator inputs
  logic mid_seen = 1'b0;    // sel_mid has risen
  logic r_outp = 1'b0, r_clk_cn = 1'b0;
  logic m_outp, m_clk_cn;
  int   fd_log;

  assign m_outp   = replaying ? r_outp : outp;
  assign m_clk_cn = replaying ? r_clk_cn : clk_cn;

  zq_top u_top (
      .clk(clk), .rst_n(rst_n), .zq_en(zq_en), .clk_cn(m_clk_cn), .outp(m_outp),
      .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .sel_mid(sel_mid), .sel_lo(sel_lo),
      .sel_hi(sel_hi), .rep_pd(rep_pd), .rep_pu(rep_pu), .busy(busy), .done(done), .pd_code(pd_code),
      .pu_code(pu_code), .zq_open(zq_open), .zq_short(zq_short), .zq_rail(zq_rail), .zq_timeout(zq_timeout)
  );

  initial begin : load
    int fd, value, got;
    fd = $fopen("replay.txt", "r");
    if (fd != 0) begin
      while (!$feof(fd) && n_replay < MAX_REPLAY) begin
        got = $fscanf(fd, "%d\n", value);
        if (got != 1) break;
        if (value != 0 && value != 1) $fatal(1, "zq_replay: replay.txt line %0d is %0d, not a decision", n_replay + 1, value);
        bits[n_replay] = value[0];
        n_replay++;
      end
      $fclose(fd);
    end
    replaying = n_replay > 0;
    fd_log = $fopen("decisions.txt", "w");
    if (fd_log == 0) $fatal(1, "zq_replay: cannot write decisions.txt");
  end

  always @(posedge sel_mid) mid_seen = 1'b1;

  // the source is chosen on each rising step_clk, when both clk_cn lines are low
  always @(posedge step_clk) begin
    if (replaying && (mid_seen || k >= n_replay)) replaying = 1'b0;
    if (replaying && cmp_rst_n === 1'b1) begin
      #(T_OUTP_NS) r_outp = bits[k];
      #(T_CN_NS - T_OUTP_NS);
      if (step_clk === 1'b1 && cmp_rst_n === 1'b1) begin
        r_clk_cn = 1'b1;
        k++;
      end
    end
  end

  always @(negedge step_clk or negedge cmp_rst_n) r_clk_cn = 1'b0;

  logic       s_mid;
  logic [5:0] s_pd, s_pu;
  always @(posedge step_clk) begin
    s_mid = sel_mid;
    s_pd  = rep_pd;
    s_pu  = rep_pu;
  end

  always @(posedge m_clk_cn) begin
    $fdisplay(fd_log, "%.3f %0d %0d %0d %0d %s", $realtime, m_outp, s_mid, s_pd, s_pu, replaying ? "r" : "t");
    $fflush(fd_log);
  end

endmodule
