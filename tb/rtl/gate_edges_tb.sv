// gate_edges_tb: unit bench of rtl/gate_edges.sv in Icarus (iverilog -g2012), self-checking: it prints
// 'gate_edges_unit: N passed, M failed' and exits non-zero on any failed check.
//
// Around gate_edges: the DRAM's read strobe on DQS_t as train.sv's header gives it (released lines,
// 4 UI static preamble driven low, NE toggling edges one a UI from UI e, 4 UI static postamble driven
// low, released lines), with random toggles of 0.3 UI on released lines where a case asks for them; the
// gate enable as a window [o, c) in UI; and dqs_rx's gate as the bench's AND of the two (out follows
// DQS_t while the gate is open and rests low while it is closed). 1 UI = 125 ps, the word clock 2 ns.
//
// Each read is checked three ways: the count handed over against the bench's own count of the edges of
// the gated strobe (an event counter on that net); where the case says, against the count worked out by
// hand from the strobe's timing (twice the number of DQS_t high pulses that meet [o, c)); and the
// hand-over itself: gate_edges_valid high for exactly one clock, from the third rising clock edge after
// the closing (the fourth were the first flop to miss it), never
// otherwise.
// Cases: the full burst with the gate in both static regions (NE = 42) at 8 phases of the strobe against
// the word clock; gates that open or close on a high DQS_t (the gate's own edges counted); a 1 UI gate
// in the static postamble (0) and on one pulse (2); a gate on two pulses (4); windows running into noisy released lines;
// 200 UI of gate on a toggling strobe (saturation at 127); two reads 40 ns apart (no carry-over); a reset
// while the gate is open; the outputs known after reset.

`timescale 1ns / 1ps

module gate_edges_tb;

  localparam real UI = 0.125;
  localparam int  NE = 42;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  always #1.0 clk = ~clk;

  logic dqs_t = 1'b0;  // the line, as the receiver would resolve it
  logic gate = 1'b0;
  logic dqs;           // dqs_rx out
  assign dqs = dqs_t & gate;

  logic       gate_edges_valid;
  logic [6:0] gate_edges;

  gate_edges dut (.dqs, .gate, .clk, .rst_n, .gate_edges_valid, .gate_edges);

  `include "check.svh"

  // the bench's own count of the edges of the gated strobe
  int seen = 0;
  always @(dqs) if (rst_n) seen++;

  // hand-overs: count and the clock of each
  int  nvalid = 0;
  int  last_count;
  int  clocks = 0;
  int  vclock;
  always @(posedge clk) begin
    clocks++;
    #0.01;
    if (gate_edges_valid === 1'b1) begin
      nvalid++;
      last_count = gate_edges;
      vclock = clocks;
    end
  end

  logic [31:0] xs = 32'h1234_5678;
  function automatic logic [31:0] rnd32();
    xs = xs ^ (xs << 13);
    xs = xs ^ (xs >> 17);
    xs = xs ^ (xs << 5);
    return xs;
  endfunction

  // The strobe of one read, from time t0 (ns): released lines (toggles of 0.3 UI starting at each UI
  // with probability 1/2 when noisy) up to UI e - 4, the static preamble, NE edges from UI e, the static
  // postamble to UI e + NE + 4, then released lines up to UI `len`.
  task automatic strobe(input real t0, input real e, input bit noisy, input int len);
    real t;
    t = 0.0;
    // released lines before the preamble, one UI at a time
    while (t + 1.0 <= e - 4.0) begin
      if (noisy && rnd32() % 2) begin
        #(UI * 0.35) dqs_t = 1'b1;
        #(UI * 0.3)  dqs_t = 1'b0;
        #(UI * 0.35);
      end else #(UI);
      t += 1.0;
    end
    #(UI * (e - t));
    for (int k = 0; k < NE; k++) begin
      dqs_t = (k % 2 == 0);
      #(UI);
    end
    dqs_t = 1'b0;
    #(UI * 4.0);
    t = e + NE + 4.0;
    while (t + 1.0 <= len) begin
      if (noisy && rnd32() % 2) begin
        #(UI * 0.35) dqs_t = 1'b1;
        #(UI * 0.3)  dqs_t = 1'b0;
        #(UI * 0.35);
      end else #(UI);
      t += 1.0;
    end
  endtask

  task automatic window(input real o, input real c);
    #(UI * o) gate = 1'b1;
    #(UI * (c - o)) gate = 1'b0;
  endtask

  // one read: the strobe and the gate from the next rising clock plus `phase` ns; checks the hand-over.
  // by_hand < 0: no count worked out by hand.
  task automatic read(input string name, input real phase, input real e, input real o, input real c,
                      input bit noisy, input int by_hand);
    int n0, s0, cclose;
    @(posedge clk);
    #(phase);
    n0 = nvalid;
    seen = 0;
    fork
      strobe(0.0, e, noisy, int'(e) + NE + 12);
      begin
        window(o, c);
        cclose = clocks;
      end
    join
    // the hand-over: wait up to 6 clocks after the closing, and the strobe's end
    repeat (6) @(posedge clk);
    #0.1;
    check(nvalid == n0 + 1, $sformatf("%s: %0d hand-overs after one closing", name, nvalid - n0));
    if (nvalid == n0 + 1) begin
      check(vclock - cclose >= 3 && vclock - cclose <= 4,
            $sformatf("%s: hand-over %0d clocks after the clock before the closing", name, vclock - cclose));
      check(last_count == ((seen > 127) ? 127 : seen),
            $sformatf("%s: count %0d, the gated strobe made %0d edges", name, last_count, seen));
      if (by_hand >= 0)
        check(last_count == by_hand, $sformatf("%s: count %0d, by hand %0d", name, last_count, by_hand));
    end
    check(gate_edges_valid === 1'b0, $sformatf("%s: valid low after the hand-over", name));
    repeat (3) @(posedge clk);
  endtask

  initial begin
    real e;
    #0.2 rst_n = 1'b0;
    #0.3;
    // ---- reset: outputs known ----
    check(gate_edges_valid === 1'b0 && gate_edges === 7'd0, "outputs 0 in reset");
    @(negedge clk) rst_n = 1'b1;
    repeat (3) @(posedge clk);
    check(gate_edges_valid === 1'b0 && !$isunknown(gate_edges), "outputs known after reset");

    // ---- the full burst, gate in both static regions, 8 phases against the clock ----
    for (int p = 0; p < 8; p++) begin
      e = 8.0 + 0.37 * p;
      read($sformatf("full burst, phase %0d", p), 0.25 * p, e, e - 2.5, e + NE + 1.5, 1'b1, NE);
    end

    // ---- gates that open or close on a high DQS_t: the gate's own edges are counted ----
    // e = 10.3: pulses [10.3 + 2m, 11.3 + 2m), m = 0..20
    read("opens on a high DQS_t", 0.1, 10.3, 10.8, 10.3 + NE + 2.0, 1'b0, NE);
    read("opens after the first pulse", 0.1, 10.3, 11.5, 10.3 + NE + 2.0, 1'b0, NE - 2);
    read("closes on the last high pulse", 0.1, 10.3, 7.0, 10.3 + NE - 1.5, 1'b0, NE);
    read("closes before the last pulse", 0.1, 10.3, 7.0, 10.3 + NE - 2.2, 1'b0, NE - 2);

    // ---- 1 UI gates ----
    read("1 UI in the static postamble", 0.3, 10.3, 10.3 + NE + 1.0, 10.3 + NE + 2.0, 1'b1, 0);
    read("gate on two pulses", 0.3, 10.3, 20.8, 22.5, 1'b0, 4);   // high [20.3, 21.3) and [22.3, 23.3)
    read("1 UI on one pulse", 0.3, 10.5, 20.7, 21.7, 1'b0, 2);            // high [20.5, 21.5) only

    // ---- windows into noisy released lines: the count of what passed, whatever it is ----
    read("opens on released lines", 0.7, 12.0, 2.0, 12.0 + NE + 2.0, 1'b1, -1);
    read("closes on released lines", 0.7, 12.0, 9.0, 12.0 + NE + 11.0, 1'b1, -1);

    // ---- saturation: 200 UI on a toggling strobe ----
    @(posedge clk);
    seen = 0;
    begin
      int n0, cclose;
      n0 = nvalid;
      fork
        begin
          #(UI * 0.4);
          for (int k = 0; k < 220; k++) begin
            dqs_t = ~dqs_t;
            #(UI);
          end
          dqs_t = 1'b0;
        end
        begin
          window(2.0, 202.0);
          cclose = clocks;
        end
      join
      repeat (6) @(posedge clk);
      #0.1;
      check(nvalid == n0 + 1 && last_count == 127 && seen == 200,
            $sformatf("saturation: %0d hand-overs, count %0d, %0d edges", nvalid - n0, last_count, seen));
    end

    // ---- two reads in a row: the second count does not carry the first ----
    read("first of two", 0.2, 9.0, 6.0, 9.0 + NE + 2.0, 1'b0, NE);
    repeat (15) @(posedge clk);
    read("second of two, part of the burst", 0.2, 9.0, 9.0 + 21.5, 9.0 + NE + 2.0, 1'b0, 20);

    // ---- reset while the gate is open: no hand-over of the read cut by it ----
    begin
      int n0;
      @(posedge clk);
      n0 = nvalid;
      fork
        strobe(0.0, 10.0, 1'b0, 70);
        window(7.0, 50.0);
        begin
          #(UI * 20.0) rst_n = 1'b0;
          #3.3;
          check(gate_edges_valid === 1'b0 && gate_edges === 7'd0, "outputs 0 in a reset during a read");
          rst_n = 1'b1;  // released with the gate still open: the closing then hands over a count
        end
      join
      repeat (6) @(posedge clk);
      #0.1;
      check(nvalid == n0 + 1 && !$isunknown(gate_edges),
            $sformatf("reset during a read: %0d hand-overs, count %0d known", nvalid - n0, gate_edges));
      repeat (4) @(posedge clk);
    end
    read("after the reset", 0.6, 10.0, 7.5, 10.0 + NE + 2.5, 1'b0, NE);

    check(nvalid == 22, $sformatf("22 hand-overs in the run, %0d seen", nvalid));

    $display("gate_edges_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gate_edges_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
