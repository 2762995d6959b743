// rd_dqs: the byte's read-DQS path, dqs_rx (with its gate) and each DQ bit's delay line, to the bit's
// slicer clocks. Times in ns.
//
// dqs_rx: out = dqs_t AND gate (spice/dqs_rx.sp: while the gate is closed out is clamped low; opening
// or closing it while DQS_t is high makes an edge of its own). out goes to gate_edges and into the delay
// lines.
// Delay line of bit b at code c_b, with VDD bounce:
//     clk_b(t) = out(t - D_b(t)),   D_b(t) = path_ps[c_b] + vdd_ps_per_mv[c_b] * v_vdd(t)   (ps)
//     v_vdd(t) = VDD_PP_MV / 2 * sin(2 pi F_VDD t + vdd_phase)                            (mV)
// path_ps is the measured delay from the DQS pads to the slicers' clocks (dqs_vdd at code 0 plus the
// delay line's measured steps, lofzq/rd_model.py), vdd_ps_per_mv its measured VDD sensitivity (R3-5).
// The VDD bounce is stated, not measured: 30 mV peak to peak (the on-die bounce of the write-eye budget)
// at 159 MHz (the package resonance of DR-10), its phase placed by the bench. clk_b's rising edges clock
// the even slicer, its falling edges the odd one (the lane's inverter is inside path_ps).
// gate_d_b is the gate carried along the same path: the bit's demuxes are held in reset while it is low
// (DR-8), so an edge in flight in the line when the gate closes still reaches them.
// A code changes only while the gate is closed (train's rule); D_b is taken at each edge of out, v_vdd once
// an edge for all the bits (each call of $realtime and $sin is a VPI call in Icarus: one an edge, not one a bit).

`timescale 1ns / 1ps

module rd_dqs #(
    parameter int    NB         = 8,
    parameter real   VDD_PP_MV  = 30.0,     // stated VDD bounce, peak to peak
    parameter real   F_VDD_MHZ  = 159.0,    // and its frequency
    parameter string PARAM_FILE = "rd_model.txt"
) (
    input  logic                dqs_t,
    input  logic                gate,
    input  logic [NB-1:0][5:0]  code,
    output logic                out,       // dqs_rx out (to gate_edges)
    output logic [NB-1:0]       clk_b,     // each bit's slicer clock
    output logic [NB-1:0]       gate_d     // the gate along each bit's path
);

  real path_ps[64], sens[64];
  real vdd_phase = 0.0;   // placed by the bench

  initial begin
    string path;
    path = model_param::path_of(PARAM_FILE, "rd_model");
    for (int c = 0; c < 64; c++) begin
      path_ps[c] = model_param::get("rd_dqs", path, "path_ps", c);
      sens[c]    = model_param::get("rd_dqs", path, "vdd_ps_per_mv", c);
    end
  end

  assign out = dqs_t & gate;

  function automatic real v_vdd(input real t_ns);
    return VDD_PP_MV / 2.0 * $sin(6.283185307 * F_VDD_MHZ * 1e-3 * t_ns + vdd_phase);
  endfunction

  initial begin
    clk_b  = '0;
    gate_d = '0;
  end
  always @(out) begin : edge_out
    real v;
    logic o;
    o = out;
    v = v_vdd($realtime);
    for (int b = 0; b < NB; b++) clk_b[b] <= #((path_ps[code[b]] + sens[code[b]] * v) * 1e-3) o;
  end
  always @(gate) begin : edge_gate
    real v;
    logic g;
    g = gate;
    v = v_vdd($realtime);
    for (int b = 0; b < NB; b++) gate_d[b] <= #((path_ps[code[b]] + sens[code[b]] * v) * 1e-3) g;
  end

endmodule
