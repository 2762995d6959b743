// rd_demux: one DQ bit's two 1:4 demuxes (spice/demux.sp) as a stream of decisions put into bytes for
// deser (rtl/deser.sv's input), in the DQS domain.
//
// While gate_d (the gate along the bit's path) is low the dividers are held in reset: wrst is high,
// wclk rests high, and the decision count k is 0. Each edge of qclk is decision k (k = 0, 1, ... since
// the gate opened), stream bit k. Byte j is decisions 8j .. 8j+7, wd[0] the earliest. Then:
//     decision 8j + 7   byte j complete: wclk falls
//     decision 8j + 8   wd takes byte j
//     decision 8j + 11  wclk rises: deser takes byte j (set-up 3 UI, hold 5 UI)
// so a byte is taken r + 4 decisions after its last bit, r its bits after that bit (none: r = 0), the
// rule that deser's header gives at the pins: 4 to 11 edges after the edge that samples a burst's last
// bit. wclk's first edge in a burst is a falling one.

`timescale 1ns / 1ps

module rd_demux (
    input  logic       qclk,
    input  logic       q,
    input  logic       gate_d,
    output logic       wclk,
    output logic       wrst,
    output logic [7:0] wd
);

  int         k = 0;
  logic [7:0] acc = '0;       // the byte being filled
  logic [7:0] acc_prev = '0;  // the last complete byte

  initial begin
    wclk = 1'b1;
    wrst = 1'b1;
    wd   = '0;
  end

  always @(gate_d) begin
    if (gate_d === 1'b1) begin
      k    = 0;
      wrst = 1'b0;
    end else begin
      wrst = 1'b1;
      #0.001 wclk = 1'b1;   // after wrst: the rise is no load (deser writes nothing under wrst)
      k = 0;
    end
  end

  always @(qclk) begin
    if (wrst === 1'b0) begin
      acc[k % 8] = q;
      if (k % 8 == 7) wclk = 1'b0;
      if (k % 8 == 0 && k >= 8) wd = acc_prev;
      if (k % 8 == 3 && k >= 11) wclk = 1'b1;
      if (k % 8 == 7) acc_prev = acc;
      k++;
    end
  end

endmodule
