// phy_byte_tb: unit bench of rtl/phy_byte.sv, self-checking (exits non-zero on a failed check).
//
// The blocks have their own benches; this one checks how the byte ties them together: the reset test
// (no X or Z on any output after reset), the word clock, the registers on APB, the staged codes, each
// lane's word on its own serializer, PRBS7 on every lane, the write-DQS pattern, the read gate's stream
// from the gate registers, one read burst through every lane's deser, and a ZQ start.

`timescale 1ns / 1ps

module phy_byte_tb;

  localparam int NB = 8;

  logic                ck1g = 1'b0;
  logic                rst_n = 1'b0;
  logic                clk_w, rst_w_n;
  logic                psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]          paddr = '0;
  logic [31:0]         pwdata = '0;
  logic [31:0]         prdata;
  logic                pready, pslverr;
  logic                wr_en = 1'b0, wr_prbs = 1'b0, prbs_load = 1'b0;
  logic [NB-1:0][15:0] wr_data = '0;
  logic                rd_cmd = 1'b0;
  logic [NB-1:0]       rd_valid, rd_ovf, prbs_lock;
  logic [NB-1:0][15:0] rd_data;
  logic                train_start = 1'b0, train_busy, train_done, train_fail;
  logic                tr_rd_cmd, tr_wr_cmd;
  logic [1:0]          tr_rd_mode;
  logic                oe_dq = 1'b0, odt_dq = 1'b0, oe_dqs = 1'b0, odt_dqs = 1'b0;
  logic                code_ld, code_hold;
  logic [5:0]          stg_pd, stg_pu;
  logic [NB-1:0][7:0]  dq_q;
  logic [7:0]          dqs_q, gate_q;
  logic [5:0]          wdqs_code;
  logic [NB-1:0][5:0]  dq_dly;
  logic                dqs = 1'b0, gate = 1'b0, rd_rst = 1'b1;
  logic [NB-1:0]       rd_wclk = '1;
  logic [NB-1:0][7:0]  rd_byte = '0;
  logic                clk_cn = 1'b0, outp = 1'b0;
  logic                step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi;
  logic [5:0]          rep_pd, rep_pu;

  phy_byte dut (.*);

  always #0.5 ck1g = ~ck1g;  // 1 GHz

  `include "check.svh"

  // No X or Z in any bit (the XOR of all bits is X then).
  function automatic bit known(input logic [1023:0] bits);
    return (^bits) !== 1'bx;
  endfunction

  function automatic bit outputs_known();
    return known({clk_w, rst_w_n, prdata, pready, pslverr, rd_valid, rd_ovf, prbs_lock, train_busy,
                  train_done, train_fail, tr_rd_cmd, tr_rd_mode, tr_wr_cmd, code_ld, code_hold, stg_pd,
                  stg_pu, dqs_q, gate_q, wdqs_code, step_clk, cmp_rst_n, chop, sel_mid, sel_lo,
                  sel_hi, rep_pd, rep_pu}) && known(rd_data) && known({dq_q, dq_dly});
  endfunction

  // APB, zero wait states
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

  // each lane's serial stream, one byte a ck1g edge, q[0] first
  localparam int NREC = 64;
  logic [7:0] stream[NB][NREC];
  logic [7:0] dqs_bytes[NREC], gate_bytes[NREC];
  int         nrec = 0;
  bit         record = 1'b0;
  always @(posedge ck1g) if (record && nrec < NREC) begin
    #0.1;
    for (int b = 0; b < NB; b++) stream[b][nrec] = dq_q[b];
    dqs_bytes[nrec] = dqs_q;
    gate_bytes[nrec] = gate_q;
    nrec++;
  end

  task automatic clear_streams();
    nrec = 0;
  endtask

  // read words, per lane
  logic [15:0] got[NB][4];
  int          ngot[NB];
  initial for (int b = 0; b < NB; b++) ngot[b] = 0;
  always @(posedge clk_w)
    for (int b = 0; b < NB; b++)
      if (rd_valid[b] === 1'b1) begin
        if (ngot[b] < 4) got[b][ngot[b]] = rd_data[b];
        ngot[b]++;
      end

  // One read burst of two words a lane at offset 0, driven as the demux pair drives deser (see
  // deser_tb): edge n carries stream bit n, the even demux loads at 8j+8, the odd at 8j+9 with wclk
  // falling, wclk rises at 8j+11; 9 edges follow the last bit, and the gate's close resets the demuxes.
  logic [15:0] sent[NB][2];
  bit          sbits[NB * 48];
  task automatic read_burst();
    int nedges;
    logic [NB * 8 - 1:0] next;
    nedges = 32 + 9;
    for (int b = 0; b < NB; b++) begin
      for (int w = 0; w < 2; w++) begin
        sent[b][w] = 16'($urandom);
        for (int i = 0; i < 16; i++) sbits[48 * b + 16 * w + i] = sent[b][w][i];
      end
      for (int i = 32; i < 48; i++) sbits[48 * b + i] = 1'($urandom);
    end
    @(posedge clk_w);
    #0.3 rd_rst = 1'b0;
    #1.0;
    next = rd_byte;
    for (int n = 0; n < nedges; n++) begin
      if (n >= 8 && n % 8 == 0)
        for (int b = 0; b < NB; b++) for (int i = 0; i < 8; i += 2) next[8 * b + i] = sbits[48 * b + n - 8 + i];
      if (n >= 9 && n % 8 == 1) begin
        rd_wclk = '0;
        for (int b = 0; b < NB; b++) for (int i = 1; i < 8; i += 2) next[8 * b + i] = sbits[48 * b + n - 9 + i];
      end
      if (n >= 11 && n % 8 == 3) rd_wclk = '1;
      rd_byte <= #0.04 next;
      #0.125;
    end
    #0.1 rd_rst = 1'b1;
    #0.05 rd_wclk = '1;
    repeat (8) @(posedge clk_w);
  endtask

  int code_lds = 0;
  always @(posedge clk_w) if (code_ld) code_lds++;

  logic [31:0] d;
  int          bad, ones, first;
  logic [15:0] word_of[NB];

  initial begin
    // reset test
    #10.2;
    check(outputs_known(), "outputs known in reset");
    @(negedge ck1g) rst_n = 1'b1;
    repeat (4) @(posedge ck1g);
    #0.2;
    check(outputs_known(), "outputs known after reset");
    check(stg_pd == 6'b011111 && stg_pu == 6'b011111, "staged codes 011111 after reset");
    check(!train_busy && !step_clk, "idle after reset");

    // word clock: 500 MHz
    begin
      real t0;
      @(posedge clk_w) t0 = $realtime;
      repeat (10) @(posedge clk_w);
      check($rtoi(($realtime - t0) * 10.0 + 0.5) == 200, "word clock period 2 ns");
    end

    check(code_lds == 1 && code_ld === 1'b0, $sformatf("reset codes load once, the byte idle (%0d)", code_lds));

    // registers
    apb_write(8'h1C, 32'h0000_1404);            // GATE0: open at UI 4, close at UI 20
    apb_write(8'h40 + 4 * 3, 32'h0000_0325);    // DQ3: delay code 0x25
    apb_write(8'h14, 32'h0000_002A);            // WDQS0: trim 0x2A, launches 0
    apb_read(8'h1C, d);
    check(d == 32'h0000_1404, $sformatf("GATE0 reads back (%h)", d));
    apb_read(8'h4C, d);
    check(d == 32'h0000_0325, $sformatf("DQ3 reads back (%h)", d));
    check(dq_dly[3] == 6'h25 && dq_dly[2] == 6'h00, "DQ3's delay code on its line");
    check(wdqs_code == 6'h2A, "write-DQS trim on its line");
    apb_read(8'h4C, d);
    check(d == 32'h0000_0325, "DQ3 reads back again");
    // DQ3's whole-UI offset back to 0 for the read burst
    apb_write(8'h4C, 32'h0000_0025);

    // each lane's word, lower byte first
    @(posedge clk_w);
    for (int b = 0; b < NB; b++) begin
      word_of[b] = 16'h1000 * b + 16'h0321 + 16'h0011 * b;
      wr_data[b] <= word_of[b];
    end
    repeat (3) @(posedge clk_w);
    clear_streams();
    record = 1'b1;
    repeat (8) @(posedge clk_w);
    record = 1'b0;
    bad = 0;
    for (int b = 0; b < NB; b++)
      for (int n = 0; n + 1 < nrec; n++)
        if (stream[b][n] == word_of[b][7:0] && stream[b][n + 1] != word_of[b][15:8]) bad++;
        else if (stream[b][n] != word_of[b][7:0] && stream[b][n] != word_of[b][15:8]) bad++;
    check(bad == 0, $sformatf("each lane sends its own word, lower byte first: %0d bytes wrong", bad));
    check(dqs_bytes[0] == 8'h00 && dqs_bytes[nrec - 1] == 8'h00, "write DQS quiet without a write");

    // PRBS7 on every lane, and the write-DQS pattern
    @(posedge clk_w);
    prbs_load <= 1'b1;
    @(posedge clk_w);
    prbs_load <= 1'b0;
    wr_prbs <= 1'b1;
    wr_en <= 1'b1;
    repeat (3) @(posedge clk_w);
    clear_streams();
    record = 1'b1;
    repeat (20) @(posedge clk_w);
    record = 1'b0;
    @(posedge clk_w);
    wr_prbs <= 1'b0;
    wr_en <= 1'b0;
    bad = 0;
    for (int b = 1; b < NB; b++)
      for (int n = 0; n < nrec; n++) if (stream[b][n] !== stream[0][n]) bad++;
    check(bad == 0, "every lane sends the same PRBS7 from the same seed");
    // x^7 + x^6 + 1 on the serial stream of lane 0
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
    for (int n = 0; n < nrec; n++) if (dqs_bytes[n] !== 8'h55) bad++;
    check(bad == 0, "write DQS sends 1010 while writing");

    // read gate stream: UIs 4 to 19 of the read command's stream
    clear_streams();
    record = 1'b1;
    @(posedge clk_w);
    rd_cmd <= 1'b1;
    @(posedge clk_w);
    rd_cmd <= 1'b0;
    repeat (24) @(posedge clk_w);
    record = 1'b0;
    ones = 0;
    first = -1;
    for (int n = 0; n < nrec; n++) for (int i = 0; i < 8; i++) if (gate_bytes[n][i]) begin
      if (first < 0) first = 8 * n + i;
      ones++;
    end
    check(ones == 16, $sformatf("the gate is on for 16 UI (%0d)", ones));
    check(first % 8 == 4 && gate_bytes[first / 8] == 8'hF0 && gate_bytes[first / 8 + 1] == 8'hFF &&
          gate_bytes[first / 8 + 2] == 8'h0F, "the gate's 16 UI are one run from the 4th UI of a byte");

    // one read burst through every lane's deser
    read_burst();
    bad = 0;
    for (int b = 0; b < NB; b++)
      if (ngot[b] != 2 || got[b][0] !== sent[b][0] || got[b][1] !== sent[b][1]) bad++;
    check(bad == 0, $sformatf("each lane reads its own two words: %0d lanes wrong", bad));

    // ZQ: enable and start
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
    $display("phy_byte_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "phy_byte_unit: %0d checks failed", failed);
    $finish;
  end

  initial begin
    #20000;
    $fatal(1, "phy_byte_unit: time-out");
  end

endmodule
