// rd_demux: one DQ bit's two 1:4 demuxes (spice/demux.sp) as a count of decisions, in the read-DQS domain.
//
// While gate_d (the gate along the bit's path) is low the dividers are held in reset: wrst high, wclk
// high, count k = 0. Each edge of qclk is decision k, stream bit k; byte j is decisions 8j .. 8j+7, and
//     decision 8j + 8    the even demux loads byte j's even bits onto wd
//     decision 8j + 9    the odd demux loads its bits: wclk falls
//     decision 8j + 11   wclk rises: deser takes byte j
// The gate's close resets the dividers, which takes the odd demux's load clock low and so raises wclk
// (if it was low) just after wrst: deser takes the byte loaded last.

`timescale 1ns / 1ps

module rd_demux (
    input  logic       qclk,
    input  logic       q,
    input  logic       gate_d,
    output logic       wclk,
    output logic       wrst,
    output logic [7:0] wd
);

  localparam real T_LOAD_NS = 0.03;   // load flops' clock-to-output (stated)

  int         k = 0;
  logic [7:0] acc = '0;        // the byte being filled
  logic [7:0] done_byte = '0;  // the last complete byte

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
      #0.01 wclk = 1'b1;
      k = 0;
    end
  end

  always @(qclk) begin : decide
    logic [7:0] w;
    if (wrst === 1'b0) begin
      acc[k % 8] = q;
      if (k % 8 == 7) done_byte = acc;
      if (k >= 8 && k % 8 == 0) begin
        w = wd;
        for (int i = 0; i < 8; i += 2) w[i] = done_byte[i];
        wd <= #(T_LOAD_NS) w;
      end
      if (k >= 9 && k % 8 == 1) begin
        w = wd;
        for (int i = 0; i < 8; i += 2) w[i] = done_byte[i];
        for (int i = 1; i < 8; i += 2) w[i] = done_byte[i];
        wclk = 1'b0;
        wd <= #(T_LOAD_NS) w;
      end
      if (k >= 11 && k % 8 == 3) wclk = 1'b1;
      k++;
    end
  end

endmodule
