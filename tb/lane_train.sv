// lane_train: one training of the lane's read and write by train (rtl/train.sv) with deser, prbs7 and
// gate_edges (rtl/) on the read path's real-number model (model/rd_*.sv), the strobe placed where the
// transistor lane has it (tb/lane_codes.py works out the plusargs from the lane's own measurements).
//
//   vvp -n lane_train.vvp +rd_model=rd_model.txt +e_ui=UI +wr_off_ui=UI [+noise=P] [+vdd_phase=RAD]
//
// We train a byte whose eight bits all have the victim's timing (skew 0, as the lane's measured read delay
// already holds its channels' DQ-to-DQS skew); bit 0 stands for the victim, and the other bits' codes show
// the model's own scatter. On one bit alone, rd_slicer's sampling raced the line's crossing when the two
// fell on the same picosecond, which cut holes in the pass window. A read is two 16-bit words (BURST = 2)
// between a 4 UI toggling preamble and an 8 UI toggling postamble, as the lane's DRAM sends it.
// The run prints 'lane_train: name = number' lines and ends with 'lane_train: end = 1'.

`timescale 1ns / 1ps

module lane_train;

  localparam int NB = 8, BURST = 2, PRE_TOG = 4, POST_TOG = 8;
  localparam logic [15:0] KWORD = 16'h3A17;
  localparam int MAX_CLKS = 400000;
  // stated jitter and slicer figures, as the logic bench builds the model
  localparam real DQS_RJ_PS = 1.5, DQ_RJ_PS = 1.5, DQ_DJ_PS = 8.0, WR_SU_UI = 0.15, WR_HD_UI = 0.15;
  localparam real A_MV = 60.0, T_TR_PS = 50.0, APER_PS = 6.0, VDD_PP_MV = 30.0;

  logic clk = 1'b0, rst_n = 1'b1, start = 1'b0;
  always #1.0 clk = ~clk;

  // train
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

  train #(.NB(NB), .BURST(BURST), .PRE_TOG(PRE_TOG), .POST_TOG(POST_TOG), .KWORD(KWORD)) dut (.*);

  // the read path's model
  logic          gate, dqs_t, dqs_out;
  real           t0_ns;
  logic [NB-1:0] dq, clk_b, gate_d, q, qclk, wclk, wrst, ovf;
  logic [NB-1:0][7:0] wd;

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

  // step 3's verdict at each delay code (each bit's sweep at the offset that step 2 found), as train takes
  // it; printed once the training has ended
  logic [NB-1:0] trace_pass[64];
  bit            traced = 1'b0;
  always @(posedge clk)
    if (rst_n && dut.st == dut.S_EVAL && dut.ph == dut.P_CEN && dut.code_end) begin
      trace_pass[dut.r.code][dut.bsel] = dut.cpass;
      traced = 1'b1;
    end

  // overflow seen at any clock
  int n_ovf = 0;
  always @(posedge clk) if (rst_n && |ovf) n_ovf++;

  initial begin
    real e_ui, wr_off_ui, noise, vdd_phase;
    int clocks;
    if (!$value$plusargs("e_ui=%f", e_ui)) $fatal(1, "lane_train: no +e_ui");
    if (!$value$plusargs("wr_off_ui=%f", wr_off_ui)) $fatal(1, "lane_train: no +wr_off_ui");
    if (!$value$plusargs("noise=%f", noise)) noise = 0.0;
    if (!$value$plusargs("vdd_phase=%f", vdd_phase)) vdd_phase = 0.0;
    u_dram.e_ui = e_ui;
    u_dram.noise_p = noise;
    u_dram.wr_off_ui = wr_off_ui;
    u_dqs.vdd_phase = vdd_phase;
    for (int b = 0; b < NB; b++) u_dram.skew_ui[b] = 0.0;
    for (int c = 0; c < 64; c++) trace_pass[c] = '0;

    // power-up reset
    @(negedge clk) rst_n = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
    @(negedge clk) start = 1'b0;
    clocks = 0;
    while (done !== 1'b1 && clocks < MAX_CLKS) begin
      @(posedge clk);
      clocks++;
    end
    #0.1;
    if (traced) for (int c = 0; c < 64; c++) $display("lane_train: trace code %0d pass %b", c, trace_pass[c]);
    $display("lane_train: done = %0d", done === 1'b1);
    $display("lane_train: clocks = %0d", clocks);
    $display("lane_train: step_fail = %0d", step_fail);
    $display("lane_train: timeout = %0d", timeout);
    $display("lane_train: off_fail = %0d", off_fail);
    $display("lane_train: win_flag = %0d", win_flag);
    $display("lane_train: win_edge = %0d", win_edge[0]);
    $display("lane_train: wr_edge = %0d", wr_edge);
    $display("lane_train: gate_open = %0d", gate_open);
    $display("lane_train: gate_close = %0d", gate_close);
    $display("lane_train: dq_uioff = %0d", dq_uioff[0]);
    $display("lane_train: dq_dly = %0d", dq_dly[0]);
    begin
      int lo, hi, olo, ohi;
      lo = 63; hi = 0; olo = 15; ohi = 0;
      for (int b = 0; b < NB; b++) begin
        if (dq_dly[b] < lo) lo = dq_dly[b];
        if (dq_dly[b] > hi) hi = dq_dly[b];
        if (dq_uioff[b] < olo) olo = dq_uioff[b];
        if (dq_uioff[b] > ohi) ohi = dq_uioff[b];
      end
      $display("lane_train: byte_dly_min = %0d", lo);
      $display("lane_train: byte_dly_max = %0d", hi);
      $display("lane_train: byte_uioff_min = %0d", olo);
      $display("lane_train: byte_uioff_max = %0d", ohi);
    end
    $display("lane_train: wdqs_trim = %0d", wdqs_trim);
    $display("lane_train: wdqs_early = %0d", int'(wdq_launch) - int'(wdqs_launch));
    $display("lane_train: ovf_clocks = %0d", n_ovf);
    $display("lane_train: end = 1");
    $finish;
  end

endmodule
