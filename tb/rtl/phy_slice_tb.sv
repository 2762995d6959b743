// phy_slice_tb: unit bench of rtl/phy_slice.sv, self-checking (exits non-zero on a failed check). The
// first part drives the pins as the analog side would and checks how the slice ties its blocks together,
// from the reset test to a read burst through all sixteen lanes. Then byte 0 is closed around the read
// path's real-number model (model/rd_*.sv, parameters from +rd_model), trained, and read through the
// controller's path on the settings its training loaded into the registers, every bit compared.

`timescale 1ns / 1ps

module phy_slice_tb;

  localparam int NB = 8, NL = 16;
  localparam int BURST = 2, PRE_TOG = 4, POST_TOG = 8;
  localparam int NE = PRE_TOG + 16 * BURST + POST_TOG;
  localparam logic [15:0] KWORD = 16'h3A17;
  localparam real L_G_NS = 6.0;   // read command to UI 0 of the gate at dqs_rx (rd_gate's stated value)

  logic                ck1g = 1'b0;
  logic                rst_n = 1'b0;
  logic                clk_w, rst_w_n;
  logic                psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]          paddr = '0;
  logic [31:0]         pwdata = '0;
  logic [31:0]         prdata;
  logic                pready, pslverr;
  logic                wr_en = 1'b0, wr_prbs = 1'b0, prbs_load = 1'b0;
  logic [NL-1:0][15:0] wr_data = '0;
  logic                rd_cmd = 1'b0;
  logic [NL-1:0]       rd_valid, rd_ovf, prbs_lock;
  logic [NL-1:0][15:0] rd_data;
  logic [1:0]          train_start = '0, train_busy, train_done, train_fail;
  logic [1:0]          tr_rd_cmd, tr_wr_cmd;
  logic [1:0][1:0]     tr_rd_mode;
  logic [1:0]          oe_dq = '0, odt_dq = '0, oe_dqs = '0, odt_dqs = '0;
  logic [1:0]          code_ld, code_hold;
  logic [5:0]          stg_pd, stg_pu;
  logic [NL-1:0][7:0]  dq_q;
  logic [1:0][7:0]     dqs_q, gate_q;
  logic [1:0][5:0]     wdqs_code;
  logic [NL-1:0][5:0]  dq_dly;
  logic [1:0]          dqs, gate;
  logic [NL-1:0]       rd_rst, rd_wclk;
  logic [NL-1:0][7:0]  rd_byte;
  logic                clk_cn = 1'b0, outp = 1'b0;
  logic                step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi;
  logic [5:0]          rep_pd, rep_pu;

  phy_slice dut (.*);

  always #0.5 ck1g = ~ck1g;  // 1 GHz

  `include "check.svh"

  // ---- the read side's pins: driven by the bench, or byte 0's from the model ----
  bit                  use_model = 1'b0;
  logic                b_rd_rst = 1'b1;
  logic [NL-1:0]       b_rd_wclk = '1;
  logic [NL-1:0][7:0]  b_rd_byte = '0;
  logic                dqs_out, gate_m = 1'b0;
  logic [NB-1:0]       m_wclk, m_wrst;
  logic [NB-1:0][7:0]  m_wd;

  assign dqs  = {1'b0, use_model ? dqs_out : 1'b0};
  assign gate = {1'b0, use_model ? gate_m : 1'b0};
  for (genvar l = 0; l < NL; l++) begin : g_pins
    if (l < NB) begin : g_model
      assign rd_wclk[l] = use_model ? m_wclk[l] : b_rd_wclk[l];
      assign rd_rst[l]  = use_model ? m_wrst[l] : b_rd_rst;
      assign rd_byte[l] = use_model ? m_wd[l] : b_rd_byte[l];
    end else begin : g_bench
      assign rd_wclk[l] = b_rd_wclk[l];
      assign rd_rst[l]  = b_rd_rst;
      assign rd_byte[l] = b_rd_byte[l];
    end
  end

  // ---- byte 0's read path: the model, as tb/logic/logic_train.sv closes it around train ----
  // The gate reaches dqs_rx from byte 0's gate stream itself: bit i of the byte on gate_q after ck1g edge
  // T is the gate at T + L_G + i UI, so UI u of a read is at t0 + u UI, t0 the DRAM's command edge + L_G.
  always @(posedge ck1g) begin : gate_path
    logic [7:0] g;
    #0.1 g = gate_q[0];
    for (int i = 0; i < 8; i++) gate_m <= #(L_G_NS - 0.1 + i * 0.125) g[i];
  end

  // The DRAM takes train's commands while it runs, and the controller's one word clock after rd_cmd,
  // when the read's gate stream starts, with PRBS7 data. It sees no command before the model is in use,
  // because its processes start from t0.
  logic       ctl_cmd_q = 1'b0, dram_rd_cmd;
  logic [1:0] dram_rd_mode;
  real        t0_ns = 0.0;
  always @(posedge clk_w) ctl_cmd_q <= rd_cmd;
  assign dram_rd_cmd  = use_model && (train_busy[0] ? tr_rd_cmd[0] : ctl_cmd_q);
  assign dram_rd_mode = train_busy[0] ? tr_rd_mode[0] : 2'd1;
  always @(posedge clk_w) if (dram_rd_cmd === 1'b1) t0_ns = $realtime + L_G_NS;

  logic               dqs_t;
  logic [NB-1:0]      dq_line, clk_b, gate_d, q_s, qclk_s;

  // The transistor write path is not modelled here: the DRAM's write side takes train's word and
  // launches from byte_ctl, and the lanes' own streams are checked against them below.
  rd_dram #(.NB(NB), .BURST(BURST), .PRE_TOG(PRE_TOG), .POST_TOG(POST_TOG), .KWORD(KWORD)) u_dram (
      .clk(clk_w), .rd_cmd(dram_rd_cmd), .rd_mode(dram_rd_mode), .t0_ns(t0_ns),
      .wr_cmd(tr_wr_cmd[0]), .wr_word(dut.g_byte[0].train_word),
      .wdqs_launch(dut.g_byte[0].u_ctl.wdqs_launch), .wdq_launch(dut.g_byte[0].wdq_launch),
      .wdqs_trim(wdqs_code[0]), .dqs_t(dqs_t), .dq(dq_line));
  rd_dqs #(.NB(NB)) u_dqs (.dqs_t(dqs_t), .gate(gate_m), .code(dq_dly[NB-1:0]), .out(dqs_out), .clk_b(clk_b),
                           .gate_d(gate_d));
  for (genvar b = 0; b < NB; b++) begin : g_bit
    rd_slicer #(.SEED(b + 1)) u_sl (.clk(clk_b[b]), .dq(dq_line[b]), .q(q_s[b]), .qclk(qclk_s[b]));
    rd_demux u_dm (.qclk(qclk_s[b]), .q(q_s[b]), .gate_d(gate_d[b]), .wclk(m_wclk[b]), .wrst(m_wrst[b]),
                   .wd(m_wd[b]));
  end

  // ---- no X or Z on any output from reset on ----
  function automatic bit known(input logic [1023:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  function automatic bit outputs_known();
    return known({clk_w, rst_w_n, prdata, pready, pslverr, rd_valid, rd_ovf, prbs_lock, train_busy,
                  train_done, train_fail, tr_rd_cmd, tr_rd_mode, tr_wr_cmd, code_ld, code_hold, stg_pd,
                  stg_pu, dqs_q, gate_q, wdqs_code, step_clk, cmp_rst_n, chop, sel_mid, sel_lo,
                  sel_hi, rep_pd, rep_pu}) && known(rd_data) && known(dq_q) && known(dq_dly);
  endfunction

  bit armed = 1'b0;
  int n_unknown = 0, n_clocks = 0;
  always @(posedge ck1g) if (armed) begin
    n_clocks++;
    if (!outputs_known()) n_unknown++;
  end

  // ---- APB, zero wait states ----
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(posedge clk_w);
    psel <= 1'b1; pwrite <= 1'b1; paddr <= a; pwdata <= d;
    @(posedge clk_w);
    penable <= 1'b1;
    @(posedge clk_w);
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  task automatic apb_read(input logic [7:0] a, output logic [31:0] d);
    @(posedge clk_w);
    psel <= 1'b1; pwrite <= 1'b0; paddr <= a;
    @(posedge clk_w);
    penable <= 1'b1;
    #0.5 d = prdata;
    @(posedge clk_w);
    psel <= 1'b0; penable <= 1'b0;
  endtask

  // ---- the serial streams, one byte a ck1g edge, q[0] first ----
  localparam int NREC = 64;
  logic [7:0] stream[NL][NREC];
  logic [7:0] dqs_bytes[2][NREC], gate_bytes[2][NREC];
  int         nrec = 0;
  bit         record = 1'b0;
  always @(posedge ck1g) if (record && nrec < NREC) begin
    #0.1;
    for (int l = 0; l < NL; l++) stream[l][nrec] = dq_q[l];
    for (int y = 0; y < 2; y++) begin
      dqs_bytes[y][nrec] = dqs_q[y];
      gate_bytes[y][nrec] = gate_q[y];
    end
    nrec++;
  end

  // ---- read words, per lane ----
  logic [15:0] got[NL][8];
  int          ngot[NL];
  initial for (int l = 0; l < NL; l++) ngot[l] = 0;
  always @(posedge clk_w)
    for (int l = 0; l < NL; l++)
      if (rd_valid[l] === 1'b1) begin
        if (ngot[l] < 8) got[l][ngot[l]] = rd_data[l];
        ngot[l]++;
      end

  task automatic clear_got();
    for (int l = 0; l < NL; l++) ngot[l] = 0;
  endtask

  // One read burst of two words a lane at offset 0, driven as the demux pair drives deser (see
  // deser_tb): edge n carries stream bit n, the even demux loads at 8j+8, the odd at 8j+9 with wclk
  // falling, wclk rises at 8j+11; 9 edges follow the last bit, and the gate's close resets the demuxes.
  logic [15:0] sent[NL][2];
  bit          sbits[NL * 48];
  task automatic read_burst();
    int nedges;
    logic [NL * 8 - 1:0] next;
    nedges = 32 + 9;
    for (int l = 0; l < NL; l++) begin
      for (int w = 0; w < 2; w++) begin
        sent[l][w] = 16'($urandom);
        for (int i = 0; i < 16; i++) sbits[48 * l + 16 * w + i] = sent[l][w][i];
      end
      for (int i = 32; i < 48; i++) sbits[48 * l + i] = 1'($urandom);
    end
    @(posedge clk_w);
    #0.3 b_rd_rst = 1'b0;
    #1.0;
    next = b_rd_byte;
    for (int n = 0; n < nedges; n++) begin
      if (n >= 8 && n % 8 == 0)
        for (int l = 0; l < NL; l++) for (int i = 0; i < 8; i += 2) next[8 * l + i] = sbits[48 * l + n - 8 + i];
      if (n >= 9 && n % 8 == 1) begin
        b_rd_wclk = '0;
        for (int l = 0; l < NL; l++) for (int i = 1; i < 8; i += 2) next[8 * l + i] = sbits[48 * l + n - 9 + i];
      end
      if (n >= 11 && n % 8 == 3) b_rd_wclk = '1;
      b_rd_byte <= #0.04 next;
      #0.125;
    end
    #0.1 b_rd_rst = 1'b1;
    #0.05 b_rd_wclk = '1;
    repeat (8) @(posedge clk_w);
  endtask

  int code_lds[2] = '{0, 0};
  always @(posedge clk_w) for (int y = 0; y < 2; y++) if (code_ld[y]) code_lds[y]++;

  // ---- byte 0's writes while it trains: each lane's stream against train's word and launch ----
  // A word launched at a word-clock edge E, found high at the next edge (ck1g edge count c), leaves at
  // UIs 8c + s .. 8c + s + 15 of the lane's stream for a launch (shift) s, and write DQS likewise.
  bit         wr_watch = 1'b0;
  int         n_edges = 0;
  logic       wbits[NB + 1][4096];   // byte 0's lanes and its write DQS, by UI mod 4096
  int         wr_at[$], wr_s[$], wr_sq[$], n_wr_bad = 0, n_wr = 0, n_dqs_bad = 0;
  logic [15:0] wr_word_at[$];
  always @(posedge ck1g) begin
    n_edges++;
    #0.1;
    for (int b = 0; b <= NB; b++) begin
      logic [7:0] q;
      q = (b < NB) ? dq_q[b] : dqs_q[0];
      for (int i = 0; i < 8; i++) wbits[b][(8 * n_edges + i) % 4096] = q[i];
    end
    // a write found four edges ago has all its bits out
    while (wr_at.size() > 0 && n_edges >= wr_at[0] + 4) begin
      int c, s, sq;
      logic [15:0] w;
      c = wr_at.pop_front();
      s = wr_s.pop_front();
      sq = wr_sq.pop_front();
      w = wr_word_at.pop_front();
      for (int b = 0; b < NB; b++)
        for (int j = 0; j < 16; j++) if (wbits[b][(8 * c + s + j) % 4096] !== w[j]) n_wr_bad++;
      for (int j = 0; j < 16; j++) if (wbits[NB][(8 * c + sq + j) % 4096] !== (j % 2 == 0)) n_dqs_bad++;
      n_wr++;
    end
  end
  always @(posedge clk_w) if (wr_watch && tr_wr_cmd[0] === 1'b1) begin
    wr_at.push_back(n_edges);
    wr_s.push_back(dut.g_byte[0].wdq_launch);
    wr_sq.push_back(dut.g_byte[0].u_ctl.wdqs_launch);
    wr_word_at.push_back(dut.g_byte[0].train_word);
  end

  // ---- byte 0's controller reads: what the DRAM sent, taken at its command ----
  logic [16*BURST-1:0] dram_sent[NB][4];
  int                  n_sent = 0;
  always @(posedge clk_w) if (use_model && !train_busy[0] && dram_rd_cmd === 1'b1) begin
    #0.01;
    if (n_sent < 4) for (int b = 0; b < NB; b++) dram_sent[b][n_sent] = u_dram.burst[b];
    n_sent++;
  end

  int n_ovf = 0;
  always @(posedge clk_w) if (armed && (|rd_ovf)) n_ovf++;

  logic [31:0] d;
  int          bad, ones, first;
  logic [15:0] word_of[NL];

  initial begin
    // ---- reset test ----
    #10.2;
    check(outputs_known(), "outputs known in reset");
    @(negedge ck1g) rst_n = 1'b1;
    repeat (4) @(posedge ck1g);
    #0.2;
    check(outputs_known(), "outputs known after reset");
    armed = 1'b1;
    check(stg_pd == 6'b011111 && stg_pu == 6'b011111, "staged codes 011111 after reset");
    check(train_busy == 2'b00 && !step_clk, "idle after reset");

    // word clock: 500 MHz
    begin
      real t0;
      @(posedge clk_w) t0 = $realtime;
      repeat (10) @(posedge clk_w);
      check($rtoi(($realtime - t0) * 10.0 + 0.5) == 200, "word clock period 2 ns");
    end

    check(code_lds[0] == 1 && code_lds[1] == 1 && code_ld === 2'b00,
          $sformatf("reset codes load once in each byte, both idle (%0d, %0d)", code_lds[0], code_lds[1]));

    // ---- registers: each byte's fields reach its own settings ----
    apb_write(8'h1C, 32'h0000_1404);            // GATE0: open at UI 4, close at UI 20
    apb_write(8'h20, 32'h0000_2A0A);            // GATE1: open at UI 10, close at UI 42
    apb_write(8'h40 + 4 * 3, 32'h0000_0325);    // DQ3: delay code 0x25
    apb_write(8'h40 + 4 * 11, 32'h0000_0019);   // DQ11: delay code 0x19
    apb_write(8'h14, 32'h0000_002A);            // WDQS0: trim 0x2A, launches 0
    apb_write(8'h18, 32'h0000_0013);            // WDQS1: trim 0x13, launches 0
    apb_read(8'h1C, d);
    check(d == 32'h0000_1404, $sformatf("GATE0 reads back (%h)", d));
    apb_read(8'h4C, d);
    check(d == 32'h0000_0325, $sformatf("DQ3 reads back (%h)", d));
    check(dq_dly[3] == 6'h25 && dq_dly[2] == 6'h00 && dq_dly[11] == 6'h19 && dq_dly[10] == 6'h00,
          "DQ3's and DQ11's delay codes on their lines, no other");
    check(wdqs_code[0] == 6'h2A && wdqs_code[1] == 6'h13, "each byte's write-DQS trim on its line");
    apb_write(8'h4C, 32'h0000_0025);            // DQ3's whole-UI offset back to 0 for the read burst

    // ---- each lane's word, lower byte first ----
    @(posedge clk_w);
    for (int l = 0; l < NL; l++) begin
      word_of[l] = 16'h1000 * (l % 16) + 16'h0321 + 16'h0011 * l;
      wr_data[l] <= word_of[l];
    end
    repeat (3) @(posedge clk_w);
    nrec = 0;
    record = 1'b1;
    repeat (8) @(posedge clk_w);
    record = 1'b0;
    bad = 0;
    for (int l = 0; l < NL; l++)
      for (int n = 0; n + 1 < nrec; n++)
        if (stream[l][n] == word_of[l][7:0] && stream[l][n + 1] != word_of[l][15:8]) bad++;
        else if (stream[l][n] != word_of[l][7:0] && stream[l][n] != word_of[l][15:8]) bad++;
    check(bad == 0, $sformatf("each of the 16 lanes sends its own word, lower byte first: %0d bytes wrong", bad));
    check(dqs_bytes[0][0] == 8'h00 && dqs_bytes[1][nrec - 1] == 8'h00, "write DQS quiet without a write");

    // ---- PRBS7 on every lane, and the write-DQS pattern ----
    @(posedge clk_w);
    prbs_load <= 1'b1;
    @(posedge clk_w);
    prbs_load <= 1'b0;
    wr_prbs <= 1'b1;
    wr_en <= 1'b1;
    repeat (3) @(posedge clk_w);
    nrec = 0;
    record = 1'b1;
    repeat (20) @(posedge clk_w);
    record = 1'b0;
    @(posedge clk_w);
    wr_prbs <= 1'b0;
    wr_en <= 1'b0;
    bad = 0;
    for (int l = 1; l < NL; l++)
      for (int n = 0; n < nrec; n++) if (stream[l][n] !== stream[0][n]) bad++;
    check(bad == 0, "every lane sends the same PRBS7 from the same seed");
    begin
      bit bits[NREC * 8];
      int errs, nbits;
      nbits = 8 * nrec;
      for (int n = 0; n < nrec; n++)
        for (int i = 0; i < 8; i++) bits[8 * n + i] = stream[0][n][i];
      errs = 0;
      for (int n = 7; n < nbits; n++) if (bits[n] != (bits[n - 7] ^ bits[n - 6])) errs++;
      check(errs == 0 && nbits == 320, $sformatf("lane 0 sends PRBS7 (%0d bits off)", errs));
    end
    bad = 0;
    for (int y = 0; y < 2; y++) for (int n = 0; n < nrec; n++) if (dqs_bytes[y][n] !== 8'h55) bad++;
    check(bad == 0, "both bytes' write DQS send 1010 while writing");

    // ---- read gate streams: byte 0 on UIs 4..19, byte 1 on 10..41 ----
    nrec = 0;
    record = 1'b1;
    @(posedge clk_w);
    rd_cmd <= 1'b1;
    @(posedge clk_w);
    rd_cmd <= 1'b0;
    repeat (24) @(posedge clk_w);
    record = 1'b0;
    begin
      int firsts[2];
      for (int y = 0; y < 2; y++) begin
        int exp_first, exp_ones;
        exp_first = (y == 0) ? 4 : 10;
        exp_ones = (y == 0) ? 16 : 32;
        ones = 0;
        first = -1;
        for (int n = 0; n < nrec; n++) for (int i = 0; i < 8; i++) if (gate_bytes[y][n][i]) begin
          if (first < 0) first = 8 * n + i;
          ones++;
        end
        firsts[y] = first;
        check(ones == exp_ones, $sformatf("byte %0d's gate is on for %0d UI (%0d)", y, exp_ones, ones));
        check(first >= 0 && first % 8 == exp_first % 8 && gate_bytes[y][first / 8] == 8'hFF << (exp_first % 8) &&
              gate_bytes[y][first / 8 + exp_ones / 8] == ~(8'hFF << (exp_first % 8)),
              $sformatf("byte %0d's gate: one run from UI %0d of the read's stream", y, exp_first));
      end
      check(firsts[1] - firsts[0] == 6, "both bytes' gate streams count from the same read command");
    end

    // ---- one read burst through every lane's deser ----
    clear_got();
    read_burst();
    bad = 0;
    for (int l = 0; l < NL; l++)
      if (ngot[l] != 2 || got[l][0] !== sent[l][0] || got[l][1] !== sent[l][1]) bad++;
    check(bad == 0, $sformatf("each of the 16 lanes reads its own two words: %0d lanes wrong", bad));

    // ---- byte 0 trained on the read path's model ----
    u_dram.e_ui = 61.7;
    u_dram.noise_p = 0.25;
    u_dram.wr_off_ui = 0.9;
    u_dqs.vdd_phase = 2.1;
    for (int b = 0; b < NB; b++) u_dram.skew_ui[b] = -0.3 + 0.6 * ((3 * b + 1) % NB) / (NB - 1);
    use_model = 1'b1;
    wr_watch = 1'b1;
    repeat (4) @(posedge clk_w);
    @(posedge clk_w);
    train_start <= 2'b01;
    @(posedge clk_w);
    train_start <= 2'b00;
    begin
      int clocks, busy1;
      clocks = 0;
      busy1 = 0;
      while (train_done[0] !== 1'b1 && clocks < 100000) begin
        @(posedge clk_w);
        clocks++;
        if (train_busy[1] !== 1'b0 || tr_rd_cmd[1] !== 1'b0 || tr_wr_cmd[1] !== 1'b0) busy1++;
      end
      #0.1;
      check(train_done[0] === 1'b1 && train_busy[0] === 1'b0 && train_fail[0] === 1'b0,
            $sformatf("byte 0 trained, no step failed (%0d clocks, fail %b)", clocks, train_fail[0]));
      check(busy1 == 0 && train_done[1] === 1'b0, "byte 1 idle while byte 0 trains");
      begin
        string codes;
        codes = "";
        for (int b = 0; b < NB; b++) codes = {codes, $sformatf(" %0d/%0d", dut.res_dq_dly[b], dut.res_dq_uioff[b])};
        $display("phy_slice_unit: byte 0 trained in %0d clocks: gate %0d..%0d, code/offset%s, write %0d UI early, trim %0d",
                 clocks, dut.res_gate_open[0], dut.res_gate_close[0], codes,
                 int'(dut.res_wdq_launch[0]) - int'(dut.res_wdqs_launch[0]), dut.res_wdqs_trim[0]);
      end
    end
    wr_watch = 1'b0;
    repeat (4) @(posedge ck1g);
    check(n_wr > 0 && n_wr_bad == 0,
          $sformatf("train's writes: every lane of byte 0 sends its word at its launch (%0d writes, %0d bits wrong)",
                    n_wr, n_wr_bad));
    check(n_dqs_bad == 0, $sformatf("train's writes: write DQS sends 1010 at its launch (%0d bits wrong)", n_dqs_bad));

    // the results, loaded into byte 0's fields
    apb_read(8'h1C, d);
    check(d == {16'd0, dut.res_gate_close[0], dut.res_gate_open[0]}, $sformatf("GATE0 holds the trained gate (%h)", d));
    apb_read(8'h14, d);
    check(d == {17'd0, dut.res_wdq_launch[0], 1'b0, dut.res_wdqs_launch[0], 2'd0, dut.res_wdqs_trim[0]},
          $sformatf("WDQS0 holds the trained launches and trim (%h)", d));
    bad = 0;
    for (int b = 0; b < NB; b++) begin
      apb_read(8'h40 + 4 * b, d);
      if (d != {20'd0, dut.res_dq_uioff[b], 2'd0, dut.res_dq_dly[b]} || dq_dly[b] != dut.res_dq_dly[b]) bad++;
    end
    check(bad == 0, $sformatf("DQ0..DQ7 hold the trained codes and offsets, and drive the delay lines (%0d wrong)", bad));
    check(wdqs_code[0] == dut.res_wdqs_trim[0], "the trained write-DQS trim on its line");
    apb_read(8'h20, d);
    check(d == 32'h0000_2A0A, $sformatf("GATE1 untouched by byte 0's load (%h)", d));
    apb_read(8'h6C, d);
    check(d == 32'h0000_0019 && dq_dly[11] == 6'h19, $sformatf("DQ11 untouched by byte 0's load (%h)", d));

    // ---- controller reads on the trained settings, every bit compared ----
    clear_got();
    n_sent = 0;
    for (int r = 0; r < 4; r++) begin
      @(posedge clk_w);
      rd_cmd <= 1'b1;
      @(posedge clk_w);
      rd_cmd <= 1'b0;
      repeat (40) @(posedge clk_w);
    end
    begin
      int bits_bad, lanes_bad;
      lanes_bad = 0;
      bits_bad = 0;
      for (int b = 0; b < NB; b++) begin
        int lane_bad;
        lane_bad = (ngot[b] != 4 * BURST);
        for (int r = 0; r < 4 && r * BURST + 1 < 8; r++) begin
          logic [16*BURST-1:0] w;
          w = {got[b][2 * r + 1], got[b][2 * r]};
          for (int i = 0; i < 16 * BURST; i++) if (w[i] !== dram_sent[b][r][i]) begin
            bits_bad++;
            lane_bad = 1;
          end
          if (w[0] !== dram_sent[b][r][0] || w[16 * BURST - 1] !== dram_sent[b][r][16 * BURST - 1]) lane_bad = 1;
        end
        lanes_bad += lane_bad;
        if (lane_bad)
          $display("phy_slice_unit: lane %0d: %0d words of %0d, first read %h sent %h", b, ngot[b], 4 * BURST,
                   {got[b][1], got[b][0]}, dram_sent[b][0]);
      end
      check(n_sent == 4, $sformatf("the DRAM saw four controller reads (%0d)", n_sent));
      check(lanes_bad == 0 && bits_bad == 0,
            $sformatf("4 controller reads of byte 0 on its trained settings: %0d bits of %0d wrong, first and last included, %0d lanes wrong",
                      bits_bad, 4 * NB * 16 * BURST, lanes_bad));
      bad = 0;
      for (int l = NB; l < NL; l++) bad += ngot[l];
      check(bad == 0, $sformatf("byte 1 reads nothing without a strobe (%0d words)", bad));
    end
    check(n_ovf == 0, $sformatf("no deser overflow (%0d clocks)", n_ovf));
    use_model = 1'b0;

    // ---- ZQ: enable and start ----
    apb_write(8'h00, 32'h0000_0003);
    repeat (6) @(posedge clk_w);
    apb_read(8'h04, d);
    check(d[0] == 1'b1, $sformatf("ZQ busy after start (status %h)", d));
    begin
      int edges;
      edges = 0;
      fork
        forever @(posedge step_clk) edges++;
        #200;
      join_any
      disable fork;
      check(edges >= 10, $sformatf("ZQ step clock runs (%0d edges in 200 ns)", edges));
    end

    check(outputs_known(), "outputs known at the end");
    check(n_unknown == 0, $sformatf("outputs known on every ck1g edge after reset (%0d of %0d not)", n_unknown, n_clocks));
    $display("phy_slice_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "phy_slice_unit: %0d checks failed", failed);
    $finish;
  end

  initial begin
    #400000;
    $fatal(1, "phy_slice_unit: time-out");
  end

endmodule
