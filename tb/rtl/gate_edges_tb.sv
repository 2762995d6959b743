// gate_edges_tb: unit bench of rtl/gate_edges.sv, self-checking (exits non-zero on a failed check)

`timescale 1ns / 1ps

module gate_edges_tb;

  localparam real UI = 0.125;
  localparam int  NE = 42;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  always #1.0 clk = ~clk;

  logic dqs_t = 1'b0;  // the line, as the receiver would resolve it
  logic gate = 1'b0;
  logic dqs;           // dqs_rx out: DQS_t while the gate is open, low while it is closed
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

  // The DRAM's read strobe from time t0 (ns): released lines (toggles of 0.3 UI starting at each UI
  // with probability 1/2 when noisy) up to UI e - 4, the 4 UI static preamble driven low, NE edges one a
  // UI from UI e, the static postamble to UI e + NE + 4, then released lines up to UI `len`.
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

  // One read: the strobe and the gate window [o, c) in UI from the next rising clock plus `phase` ns.
  // by_hand is the count worked out from the strobe's timing (twice the DQS_t pulses that meet the
  // window), or negative where there is none.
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
    handed(name, n0, cclose, by_hand);
  endtask

  // The hand-over of one read: gate_edges_valid for one clock, 3 clocks after the closing (4 where the
  // first flop misses it) and never otherwise, with the count of edges the gated strobe made.
  task automatic handed(input string name, input int n0, input int cclose, input int by_hand);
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

  // npulses DQS_t pulses of `width` UI, one each 2 UI, with the gate open from the strobe's start to 0.3 UI
  // after the last fall: 2 npulses edges
  task automatic pulses(input string name, input real phase, input int npulses, input real width);
    int n0, cclose;
    @(posedge clk);
    #(phase);
    n0 = nvalid;
    seen = 0;
    fork
      for (int m = 0; m < npulses; m++) begin
        #(UI * 0.5) dqs_t = 1'b1;
        #(UI * width) dqs_t = 1'b0;
        #(UI * (1.5 - width));
      end
      begin
        window(0.2, 2.0 * npulses + 0.3);
        cclose = clocks;
      end
    join
    handed(name, n0, cclose, (2 * npulses > 127) ? 127 : 2 * npulses);
  endtask

  // a 1 UI gate opening `at` UI into a strobe toggling each UI from its start: one pulse passes whole or
  // cut by the gate's own edges
  task automatic one_ui(input string name, input real phase, input real at);
    int n0, cclose;
    @(posedge clk);
    #(phase);
    n0 = nvalid;
    seen = 0;
    fork
      begin
        for (int m = 0; m < 3; m++) begin
          dqs_t = 1'b1;
          #(UI) dqs_t = 1'b0;
          #(UI);
        end
      end
      begin
        window(at, at + 1.0);
        cclose = clocks;
      end
    join
    handed(name, n0, cclose, 2);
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

    // ---- every count from 0 to 130 edges, pulses of 0.6 and 1 UI ----
    for (int n = 0; n <= 65; n++)
      pulses($sformatf("%0d pulses", n), 0.13 * (n % 16), n, (n % 2) ? 0.6 : 1.0);

    // ---- 1 UI gates at 8 phases of a toggling strobe ----
    for (int p = 0; p < 8; p++)
      one_ui($sformatf("1 UI gate at %0.2f UI", 0.1 + 0.25 * p), 0.29 * p, 0.1 + 0.25 * p);

    check(nvalid == 22 + 66 + 8, $sformatf("%0d hand-overs in the run, %0d seen", 22 + 66 + 8, nvalid));

    $display("gate_edges_unit: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "gate_edges_unit: %0d checks failed", failed);
    $finish;
  end

endmodule
