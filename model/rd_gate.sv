// rd_gate: the read-DQS gate enable's path, from train's gate stream to the gate at dqs_rx.
//
// train puts out the gate as a stream, 16 UIs a word-clock cycle, bit 0 first (rtl/train.sv): the word
// in the clock of rd_cmd holds UIs 0..15 from the read command, the next word 16..31, and so on. It
// leaves through a ser16to8 and the quarter-rate path, like data, so the gate can change on any UI:
//     gate(t) = gate_word_k[i]   for  t in [t0 + (16 k + i) UI, t0 + (16 k + i + 1) UI),
//     t0      = t_rd + L_G,
// t_rd the rising clock edge at which rd_cmd is high and L_G the path's latency (a stated value, not
// measured: three word clocks, the 16:8 stage and the quarter-rate retiming). Outside a read's GWORDS
// words the gate is closed. t0 (ns) is also given to the DRAM model, whose strobe arrives at
// t0 + e UI: e is the DQS arrival phase against the gate's UI grid.

`timescale 1ns / 1ps

module rd_gate #(
    parameter int  GWORDS = 16,      // gate stream words a read
    parameter real UI_NS  = 0.125,
    parameter real L_G_NS = 6.0      // read command to UI 0 of the gate (stated)
) (
    input  logic        clk,
    input  logic        rd_cmd,
    input  logic [15:0] gate_word,
    output logic        gate,        // at dqs_rx: high = open
    output real         t0_ns        // UI 0 of the last read
);

  int   k = -1;      // word of the read in progress, -1 none
  logic last = 1'b0; // the gate as last scheduled: only its changes are scheduled

  initial begin
    gate  = 1'b0;
    t0_ns = 0.0;
  end

  always @(posedge clk) begin : words
    logic [15:0] w;
    real         tw;
    w = gate_word;
    if (rd_cmd === 1'b1) begin
      k = 0;
      t0_ns = $realtime + L_G_NS;
    end
    if (k >= 0) begin
      tw = t0_ns + 16 * k * UI_NS;
      for (int i = 0; i < 16; i++)
        if (w[i] !== last) begin
          gate <= #(tw + i * UI_NS - $realtime) w[i];
          last = w[i];
        end
      k = (k == GWORDS - 1) ? -1 : k + 1;
    end
  end

endmodule
