// regs_tb: unit bench of rtl/regs.sv, self-checking (exits non-zero on a failed check). An APB master
// writes and reads every register at zero wait states, and the bench drives zq_top's side, the bytes' oe
// and odt and each byte's training results. A monitor checks the code staging rule on every clock and
// keeps what each code load delivered.

`timescale 1ns / 1ps

module regs_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0;
  logic [31:0] prdata;
  logic        pready, pslverr;
  logic        zq_en;
  logic        zq_busy = 0, zq_done = 0, zq_open = 0, zq_short = 0, zq_rail = 0, zq_timeout = 0;
  logic [5:0]  zq_pd_code = 6'b011111, zq_pu_code = 6'b011111;
  logic [1:0]  oe_dq = 2'b11, odt_dq = 2'b00, oe_dqs = 2'b00, odt_dqs = 2'b00;
  logic [1:0]  code_ld, code_hold;
  logic [5:0]  stg_pd, stg_pu;
  logic [15:0][5:0] dq_dly;
  logic [15:0][3:0] dq_uioff;
  logic [1:0][5:0]  wdqs_trim;
  logic [1:0][2:0]  wdqs_launch;
  logic [1:0][2:0]  wdq_launch;
  logic [1:0][7:0]  gate_open;
  logic [1:0][7:0]  gate_close;
  logic [1:0]       res_load = '0;
  logic [15:0][5:0] res_dq_dly = '0;
  logic [15:0][3:0] res_dq_uioff = '0;
  logic [1:0][5:0]  res_wdqs_trim = '0;
  logic [1:0][2:0]  res_wdqs_launch = '0, res_wdq_launch = '0;
  logic [1:0][7:0]  res_gate_open = '0, res_gate_close = '0;

  regs dut (.*);

  always #1.0 clk = ~clk;  // 500 MHz

  `include "check.svh"

  // ---- monitor: DR-9 on every clock; a model of each byte's code register ----
  int         viol = 0, nload[2] = '{0, 0}, nclk = 0, bad_ready = 0, bad_err = 0;
  logic [5:0] reg_pd[2], reg_pu[2];
  always @(posedge clk) begin
    nclk++;
    for (int b = 0; b < 2; b++) begin
      if (code_ld[b] === 1'b1) begin
        if (oe_dq[b] || odt_dq[b] || oe_dqs[b] || odt_dqs[b]) viol++;
        nload[b]++;
        reg_pd[b] = stg_pd;
        reg_pu[b] = stg_pu;
      end
      if (code_ld[b] === 1'bx) viol++;
    end
    if (pready !== 1'b1) bad_ready++;
    if (!(psel && penable) && pslverr !== 1'b0) bad_err++;
  end

  // ---- APB master ----
  task automatic apb(input bit wr, input logic [7:0] a, input logic [31:0] wdat,
                     output logic [31:0] rdat, output logic err);
    @(negedge clk);
    psel = 1'b1;
    penable = 1'b0;
    pwrite = wr;
    paddr = a;
    pwdata = wdat;
    @(negedge clk);
    penable = 1'b1;
    @(posedge clk);
    rdat = prdata;
    err  = pslverr;
    #0.1;
    @(negedge clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic wr(input logic [7:0] a, input logic [31:0] d, input bit exp_err = 1'b0);
    logic [31:0] r;
    logic        e;
    apb(1'b1, a, d, r, e);
    check(e === exp_err, $sformatf("write %h to %h: PSLVERR %b, expected %b", d, a, e, exp_err));
  endtask

  task automatic rd(input logic [7:0] a, input logic [31:0] exp, input string what, input bit exp_err = 1'b0);
    logic [31:0] r;
    logic        e;
    apb(1'b0, a, 32'h0, r, e);
    check(e === exp_err && r === exp,
          $sformatf("%s: read at %h gave %h, PSLVERR %b (expected %h, %b)", what, a, r, e, exp, exp_err));
  endtask

  function automatic bit is_mapped(input int a);
    if (a % 4 != 0) return 0;
    if (a <= 8'h20) return 1;
    return (a >= 8'h40 && a <= 8'h7C);
  endfunction

  function automatic bit is_ro(input int a);
    return a == 8'h04 || a == 8'h08 || a == 8'h10;
  endfunction

  // the value each read-write register should read, for a pattern p written to it
  function automatic logic [31:0] rw_mask(input int a);
    if (a == 8'h00) return 32'h0000_0001;
    if (a == 8'h0C) return 32'h0003_3F3F;
    if (a == 8'h14 || a == 8'h18) return 32'h0000_773F;
    if (a == 8'h1C || a == 8'h20) return 32'h0000_FFFF;
    return 32'h0000_0F3F;  // DQi
  endfunction

  localparam int NRW = 22;
  int rw_addr[NRW];
  initial begin
    rw_addr[0] = 8'h00;
    rw_addr[1] = 8'h0C;
    rw_addr[2] = 8'h14;
    rw_addr[3] = 8'h18;
    rw_addr[4] = 8'h1C;
    rw_addr[5] = 8'h20;
    for (int i = 0; i < 16; i++) rw_addr[6 + i] = 8'h40 + 4 * i;
  end

  function automatic logic [31:0] pattern(input int a);
    return 32'hA5C3_5A3C ^ (32'(a) * 32'h0101_0101) ^ 32'h3F00_2B15;
  endfunction

  // a set of training results for both bytes, each field its own value
  task automatic set_results(input int seed);
    for (int i = 0; i < 16; i++) begin
      res_dq_dly[i]   = 6'(seed + 5 * i + 1);
      res_dq_uioff[i] = 4'(seed + 3 * i + 2);
    end
    for (int b = 0; b < 2; b++) begin
      res_wdqs_trim[b]   = 6'(seed + 17 * b + 9);
      res_wdqs_launch[b] = 3'(seed + b + 1);
      res_wdq_launch[b]  = 3'(seed + 2 * b + 3);
      res_gate_open[b]   = 8'(seed + 40 + 7 * b);
      res_gate_close[b]  = 8'(seed + 90 + 7 * b);
    end
  endtask

  function automatic logic [31:0] res_dq_reg(input int i);
    return {20'd0, res_dq_uioff[i], 2'd0, res_dq_dly[i]};
  endfunction

  function automatic logic [31:0] res_wdqs_reg(input int b);
    return {17'd0, res_wdq_launch[b], 1'b0, res_wdqs_launch[b], 2'd0, res_wdqs_trim[b]};
  endfunction

  function automatic logic [31:0] res_gate_reg(input int b);
    return {16'd0, res_gate_close[b], res_gate_open[b]};
  endfunction

  // res_load of byte b for one clock; with a write, in the clock of its access phase
  task automatic load_results(input int b, input bit with_write = 1'b0, input logic [7:0] a = '0,
                              input logic [31:0] d = '0);
    logic [31:0] r;
    logic        e;
    fork
      if (with_write) apb(1'b1, a, d, r, e);
      begin
        repeat (with_write ? 2 : 1) @(negedge clk);
        res_load[b] = 1'b1;
        @(negedge clk);
        res_load[b] = 1'b0;
      end
    join
  endtask

  task automatic idle_all();
    @(negedge clk);
    oe_dq = 0;
    odt_dq = 0;
    oe_dqs = 0;
    odt_dqs = 0;
  endtask

  initial begin
    logic [31:0] r, v;
    logic        e;
    int          nbad, n0, n1;
    bit          ok;

    #0.1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #0.3 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    // ---- reset values (byte 0 and 1 kept busy by oe_dq so the reset update stays pending) ----
    rd(8'h00, 32'h0, "reset ZQ_CTRL");
    rd(8'h04, 32'h0000_0300, "reset ZQ_STATUS (both updates pending)");
    rd(8'h08, 32'h0000_1F1F, "ZQ_CODES from zq_top's reset codes");
    rd(8'h0C, 32'h0000_1F1F, "reset CODE_OVR");
    rd(8'h10, 32'h0000_1F1F, "reset CODE_STAGED");
    rd(8'h14, 32'h0, "reset WDQS0");
    rd(8'h18, 32'h0, "reset WDQS1");
    rd(8'h1C, 32'h0, "reset GATE0");
    rd(8'h20, 32'h0, "reset GATE1");
    for (int i = 0; i < 16; i++) rd(8'h40 + 4 * i, 32'h0, $sformatf("reset DQ%0d", i));
    check(zq_en === 1'b0 && code_ld === 2'b00 && stg_pd === 6'h1F && stg_pu === 6'h1F,
          "reset outputs: zq_en low, no load while busy, staged codes 011111");
    check(nload[0] == 0 && nload[1] == 0, "no load while the bytes are busy");

    // the reset codes load once the bytes are idle
    idle_all();
    repeat (3) @(posedge clk);
    check(nload[0] == 1 && nload[1] == 1 && reg_pd[0] == 6'h1F && reg_pu[1] == 6'h1F,
          $sformatf("reset codes loaded once per byte when idle (%0d, %0d loads)", nload[0], nload[1]));
    rd(8'h04, 32'h0, "ZQ_STATUS: nothing pending after the reset codes loaded");

    // ---- every read-write register: its own pattern, then read all back ----
    for (int k = 1; k < NRW; k++) wr(8'(rw_addr[k]), pattern(rw_addr[k]));
    for (int k = 1; k < NRW; k++)
      rd(8'(rw_addr[k]), pattern(rw_addr[k]) & rw_mask(rw_addr[k]), $sformatf("pattern at %h", rw_addr[k]));
    nbad = 0;
    for (int i = 0; i < 16; i++) begin
      v = pattern(8'h40 + 4 * i);
      if (dq_dly[i] !== v[5:0] || dq_uioff[i] !== v[11:8]) nbad++;
    end
    for (int b = 0; b < 2; b++) begin
      v = pattern(8'h14 + 4 * b);
      if (wdqs_trim[b] !== v[5:0] || wdqs_launch[b] !== v[10:8] || wdq_launch[b] !== v[14:12]) nbad++;
      v = pattern(8'h1C + 4 * b);
      if (gate_open[b] !== v[7:0] || gate_close[b] !== v[15:8]) nbad++;
    end
    check(nbad == 0, $sformatf("training outputs carry the written values (%0d wrong)", nbad));
    for (int k = 1; k < NRW; k++) wr(8'(rw_addr[k]), 32'hFFFF_FFFF);
    for (int k = 1; k < NRW; k++) rd(8'(rw_addr[k]), rw_mask(rw_addr[k]), $sformatf("all ones at %h", rw_addr[k]));
    for (int k = 1; k < NRW; k++) wr(8'(rw_addr[k]), 32'h0);
    for (int k = 1; k < NRW; k++) rd(8'(rw_addr[k]), 32'h0, $sformatf("zeros at %h", rw_addr[k]));
    check(dq_dly === '0 && dq_uioff === '0 && wdqs_trim === '0 && wdqs_launch === '0 && wdq_launch === '0 &&
          gate_open === '0 && gate_close === '0,
          "training outputs back to zero");

    // ---- read-only registers follow their inputs ----
    for (int bit_i = 0; bit_i < 6; bit_i++) begin
      @(negedge clk);
      {zq_timeout, zq_rail, zq_short, zq_open, zq_done, zq_busy} = 6'(1) << bit_i;
      rd(8'h04, 32'(1) << bit_i, $sformatf("ZQ_STATUS bit %0d", bit_i));
    end
    @(negedge clk);
    {zq_timeout, zq_rail, zq_short, zq_open, zq_done, zq_busy} = 6'b0;
    wr(8'h0C, 32'h0003_0000);  // both overrides on, so the ZQ codes below stage nothing
    @(negedge clk);
    zq_pd_code = 6'b101101;
    zq_pu_code = 6'b010011;
    rd(8'h08, 32'h0000_132D, "ZQ_CODES follows zq_top's codes");
    for (int k = 0; k < 3; k++) begin
      v = (k == 0) ? 8'h04 : (k == 1) ? 8'h08 : 8'h10;
      apb(1'b0, 8'(v), 32'h0, r, e);
      wr(8'(v), 32'hFFFF_FFFF, 1'b1);
      rd(8'(v), r, $sformatf("read-only %h unchanged by a write", v));
    end

    // ---- every address: PSLVERR exactly where unmapped; erroneous writes change nothing ----
    for (int k = 0; k < NRW; k++) wr(8'(rw_addr[k]), (k == 0) ? 32'h0 : pattern(rw_addr[k]));
    nbad = 0;
    for (int a = 0; a < 256; a++) begin
      apb(1'b0, 8'(a), 32'h0, r, e);
      if (e !== !is_mapped(a)) nbad++;
      if (!is_mapped(a) && r !== 32'h0) nbad++;
      if (!is_mapped(a) || is_ro(a)) begin
        apb(1'b1, 8'(a), 32'hFFFF_FFFF, r, e);
        if (e !== 1'b1) nbad++;
      end
    end
    check(nbad == 0, $sformatf("256 addresses: %0d wrong PSLVERR or read data", nbad));
    for (int k = 1; k < NRW; k++)
      rd(8'(rw_addr[k]), pattern(rw_addr[k]) & rw_mask(rw_addr[k]), $sformatf("after erroneous writes, %h", rw_addr[k]));
    rd(8'h00, 32'h0, "after erroneous writes, ZQ_CTRL");
    rd(8'hFC, 32'h0, "unmapped 0xFC", 1'b1);
    rd(8'h41, 32'h0, "unaligned 0x41", 1'b1);
    wr(8'h24, 32'h1, 1'b1);
    check(bad_ready == 0 && bad_err == 0,
          $sformatf("PREADY always high (%0d), PSLVERR only in access phases (%0d)", bad_ready, bad_err));

    // ---- ZQ enable and start ----
    wr(8'h00, 32'h1);
    repeat (2) @(posedge clk);
    check(zq_en === 1'b0, "enable alone does not raise zq_en");
    wr(8'h00, 32'h3);  // enable + start: the write ends at a rising edge W (apb returns after W's negedge)
    check(zq_en === 1'b0, "zq_en low in the clock after a start");
    @(posedge clk);
    #0.1;
    check(zq_en === 1'b1, "zq_en high the clock after that");
    rd(8'h00, 32'h1, "start reads 0");
    rd(8'h04, 32'h40, "ZQ_STATUS shows zq_en");
    wr(8'h00, 32'h3);  // start again while high: one clock low
    check(zq_en === 1'b0, "a second start takes zq_en low for a clock");
    @(posedge clk);
    #0.1;
    check(zq_en === 1'b1, "and high again: a new rising edge");
    repeat (3) @(posedge clk);
    check(zq_en === 1'b1, "zq_en stays high after the start");
    wr(8'h00, 32'h0);
    check(zq_en === 1'b0, "clearing enable takes zq_en low");
    wr(8'h00, 32'h2);  // start without enable
    repeat (3) @(posedge clk);
    #0.1;
    check(zq_en === 1'b0, "start with enable clear does nothing");
    wr(8'h00, 32'h1);
    wr(8'h00, 32'h3);
    @(posedge clk);
    #0.1;
    check(zq_en === 1'b1, "start with enable set before");
    wr(8'h00, 32'h0);

    // ---- code staging (DR-9) ----
    wr(8'h0C, 32'h0000_1F1F);  // overrides off: ZQ codes (101101 / 010011) staged
    repeat (3) @(posedge clk);
    check(stg_pd == 6'b101101 && stg_pu == 6'b010011 && reg_pd[0] == 6'b101101 && reg_pu[1] == 6'b010011,
          "overrides off: the ZQ codes are staged and loaded into idle bytes");

    // byte 0 busy with each of its four enables in turn; byte 1 idle throughout
    for (int which = 0; which < 4; which++) begin
      n0 = nload[0];
      n1 = nload[1];
      @(negedge clk);
      case (which)
        0: oe_dq[0] = 1'b1;
        1: odt_dq[0] = 1'b1;
        2: oe_dqs[0] = 1'b1;
        3: odt_dqs[0] = 1'b1;
      endcase
      // a new calibration's codes arrive
      zq_pd_code = 6'(7 + 9 * which);
      zq_pu_code = 6'(40 - 5 * which);
      repeat (6) @(posedge clk);
      #0.1;
      check(nload[0] == n0 && reg_pd[0] !== 6'(7 + 9 * which),
            $sformatf("enable %0d of byte 0 on: its update is held", which));
      check(code_ld[0] === 1'b0 && dut.code_pend[0] === 1'b1, $sformatf("enable %0d: byte 0 pending, code_ld low", which));
      check(nload[1] == n1 + 1 && reg_pd[1] == 6'(7 + 9 * which) && reg_pu[1] == 6'(40 - 5 * which),
            $sformatf("enable %0d: idle byte 1 loads once", which));
      rd(8'h04, 32'h0000_0100, "ZQ_STATUS: byte 0 pending");
      // the other three on as well, then off one at a time: no load until the last is off
      @(negedge clk);
      oe_dq[0] = 1'b1;
      odt_dq[0] = 1'b1;
      oe_dqs[0] = 1'b1;
      odt_dqs[0] = 1'b1;
      for (int off = 0; off < 3; off++) begin
        @(negedge clk);
        case ((which + off) % 4)
          0: oe_dq[0] = 1'b0;
          1: odt_dq[0] = 1'b0;
          2: oe_dqs[0] = 1'b0;
          3: odt_dqs[0] = 1'b0;
        endcase
        repeat (2) @(posedge clk);
      end
      #0.1;
      check(nload[0] == n0, $sformatf("enable %0d: still held with one enable of byte 0 on", which));
      idle_all();
      #0.1;
      check(code_ld[0] === 1'b1, "code_ld in the first clock with every oe and odt of byte 0 off");
      @(posedge clk);
      #0.1;
      check(code_ld[0] === 1'b0 && code_hold[0] === 1'b1, "code_ld for one clock, then code_hold");
      check(nload[0] == n0 + 1 && reg_pd[0] == 6'(7 + 9 * which) && reg_pu[0] == 6'(40 - 5 * which),
            $sformatf("enable %0d off: byte 0 loads the held codes once", which));
      @(posedge clk);
      #0.1;
      check(code_hold[0] === 1'b0, "code_hold for one clock");
    end

    // per-side overrides: pull-down only, then pull-up only, then both
    wr(8'h0C, 32'h0001_2A15);
    repeat (3) @(posedge clk);
    #0.1;
    check(stg_pd == 6'h15 && stg_pu == zq_pu_code && reg_pd[0] == 6'h15 && reg_pu[0] == zq_pu_code,
          "pull-down override alone");
    wr(8'h0C, 32'h0002_2A15);
    repeat (3) @(posedge clk);
    #0.1;
    check(stg_pd == zq_pd_code && stg_pu == 6'h2A && reg_pd[1] == zq_pd_code && reg_pu[1] == 6'h2A,
          "pull-up override alone");
    wr(8'h0C, 32'h0003_0C33);
    repeat (3) @(posedge clk);
    #0.1;
    rd(8'h10, 32'h0000_0C33, "CODE_STAGED with both overrides");
    check(reg_pd[0] == 6'h33 && reg_pu[0] == 6'h0C && reg_pd[1] == 6'h33 && reg_pu[1] == 6'h0C,
          "both overrides loaded into both bytes");

    // a second update lands in the clock of a load: it loads as well, and last
    n0 = nload[0];
    @(negedge clk);
    zq_pd_code = 6'd1;
    wr(8'h0C, 32'h0000_0000);  // overrides off: ZQ codes (pd 1) staged, byte loads
    @(negedge clk);
    zq_pd_code = 6'd2;         // changes while the previous load's clock ends
    repeat (4) @(posedge clk);
    #0.1;
    check(reg_pd[0] == 6'd2 && reg_pd[1] == 6'd2 && nload[0] >= n0 + 2,
          $sformatf("back-to-back updates: the last one loaded (%0d)", reg_pd[0]));

    // ---- training results: loaded per byte on res_load, overridden by a write ----
    for (int k = 2; k < NRW; k++) wr(8'(rw_addr[k]), 32'h0);
    set_results(3);
    repeat (3) @(posedge clk);
    for (int i = 0; i < 16; i++) rd(8'h40 + 4 * i, 32'h0, $sformatf("DQ%0d: results without res_load change nothing", i));
    load_results(0);
    for (int i = 0; i < 8; i++) rd(8'h40 + 4 * i, res_dq_reg(i), $sformatf("DQ%0d: byte 0's result loaded", i));
    for (int i = 8; i < 16; i++) rd(8'h40 + 4 * i, 32'h0, $sformatf("DQ%0d: byte 1 untouched by byte 0's load", i));
    rd(8'h14, res_wdqs_reg(0), "WDQS0: byte 0's result loaded");
    rd(8'h1C, res_gate_reg(0), "GATE0: byte 0's result loaded");
    rd(8'h18, 32'h0, "WDQS1: untouched by byte 0's load");
    rd(8'h20, 32'h0, "GATE1: untouched by byte 0's load");
    check(dq_dly[5] == res_dq_dly[5] && dq_uioff[5] == res_dq_uioff[5] && gate_open[0] == res_gate_open[0] &&
          gate_close[0] == res_gate_close[0] && wdq_launch[0] == res_wdq_launch[0] && dq_dly[13] == 6'd0,
          "the loaded fields drive the settings outputs");
    set_results(11);
    load_results(1);
    for (int i = 8; i < 16; i++) rd(8'h40 + 4 * i, res_dq_reg(i), $sformatf("DQ%0d: byte 1's result loaded", i));
    rd(8'h18, res_wdqs_reg(1), "WDQS1: byte 1's result loaded");
    rd(8'h20, res_gate_reg(1), "GATE1: byte 1's result loaded");
    rd(8'h1C, {16'd0, 8'(3 + 90), 8'(3 + 40)}, "GATE0 keeps byte 0's earlier result");
    // an override after the load
    wr(8'h1C, 32'h0000_5A0B);
    wr(8'h4C, 32'h0000_0721);
    rd(8'h1C, 32'h0000_5A0B, "GATE0 overridden after the load");
    rd(8'h4C, 32'h0000_0721, "DQ3 overridden after the load");
    check(gate_open[0] == 8'h0B && gate_close[0] == 8'h5A && dq_dly[3] == 6'h21 && dq_uioff[3] == 4'h7,
          "the override drives the settings outputs");
    rd(8'h48, {20'd0, 4'(3 + 3 * 2 + 2), 2'd0, 6'(3 + 5 * 2 + 1)}, "DQ2 keeps its loaded value past DQ3's override");
    // a write in the clock of a load: the write wins for its register, the load takes the rest
    set_results(29);
    load_results(0, 1'b1, 8'h44, 32'h0000_0915);
    rd(8'h44, 32'h0000_0915, "DQ1 written in the load's clock: the write wins");
    rd(8'h40, res_dq_reg(0), "DQ0 in the same clock: loaded");
    rd(8'h1C, res_gate_reg(0), "GATE0 in the same clock: loaded");
    set_results(41);
    load_results(1, 1'b1, 8'h20, 32'h0000_6606);
    rd(8'h20, 32'h0000_6606, "GATE1 written in byte 1's load clock: the write wins");
    rd(8'h18, res_wdqs_reg(1), "WDQS1 in the same clock: loaded");
    rd(8'h7C, res_dq_reg(15), "DQ15 in the same clock: loaded");

    check(viol == 0, $sformatf("code_ld never high while an oe or odt of its byte is on, %0d clocks (%0d violations)",
                               nclk, viol));

    $display("regs_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "regs_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
