// rd_slicer: one DQ bit's two slicers (one on each edge of the bit's slicer clock), as decisions in time.
//
// The line at the slicer (stated, not measured): it swings +-A_MV about vref, each crossing a linear ramp
// of T_TR_PS (0 to 100 %); dq is the time at which it crosses vref (rd_dram). A slicer sampling at s
// (an edge of clk) decides against vref + offset: the ramp through a boundary at t_c crosses that level
// at
//     t_x = t_c + delta (rising), t_c - delta (falling),   delta = offset * T_TR_PS / (2 A_MV)
// and the decision is the new bit if s > t_x + w, the old one if s < t_x - w, and random (fixed-seed
// draw) within w of it, where
//     w = APER_PS / 2 + (hyst / 2) * T_TR_PS / (2 A_MV)
// APER_PS is the slicer's aperture, stated (tb/blocks/slicer.sp does not measure one); offset and hyst
// are slicer.sp's measured figures (slicer_offset_mv, slicer_hyst_mv). The decision comes out at
// s + t_cq (slicer_clk_q_ps, measured) on q, and qclk then takes clk's level at s, so that each edge of
// qclk carries one decision (the demux model counts them).

`timescale 1ns / 1ps

module rd_slicer #(
    parameter real   A_MV       = 60.0,   // stated: half the eye's height at the slicer, about vref
    parameter real   T_TR_PS    = 50.0,   // stated: the line's crossing ramp, 0 to 100 %
    parameter real   APER_PS    = 6.0,    // stated: the slicer's aperture
    parameter int    SEED       = 1,
    parameter string PARAM_FILE = "rd_model.txt"
) (
    input  logic clk,     // the bit's slicer clock (both edges sample)
    input  logic dq,      // the line's crossing of vref
    output logic q,       // the last decision
    output logic qclk     // one edge a decision, t_cq after the sampling edge
);

  real off_mv, hyst_mv, tcq_ns, delta_ns, w_ns;
  real t_chg = -1.0;      // the line's last crossing
  logic [31:0] rs;

  initial begin
    string path;
    path    = model_param::path_of(PARAM_FILE, "rd_model");
    off_mv  = model_param::get("rd_slicer", path, "slicer_offset_mv");
    hyst_mv = model_param::get("rd_slicer", path, "slicer_hyst_mv");
    tcq_ns  = model_param::get("rd_slicer", path, "slicer_clk_q_ps") * 1e-3;
    delta_ns = off_mv * T_TR_PS / (2.0 * A_MV) * 1e-3;
    w_ns     = (APER_PS / 2.0 + hyst_mv / 2.0 * T_TR_PS / (2.0 * A_MV)) * 1e-3;
    rs   = 32'h9E37_79B9 ^ 32'(SEED * 7919);
    q    = 1'b0;
    qclk = 1'b0;
  end

  always @(dq) t_chg = $realtime;

  always @(clk) begin : sample
    real  s, tx;
    logic lvl, v;
    s   = $realtime;
    lvl = clk;
    #(tcq_ns);
    v = dq;
    if (t_chg > s - w_ns - (delta_ns < 0 ? -delta_ns : delta_ns) - 0.05) begin
      // a crossing near s (the last one; boundaries are a UI apart)
      tx = t_chg + (v ? delta_ns : -delta_ns);
      if (s > tx - w_ns && s < tx + w_ns) begin
        rs = rs ^ (rs << 13);
        rs = rs ^ (rs >> 17);
        rs = rs ^ (rs << 5);
        v = rs[31];
      end else if (s <= tx - w_ns) begin
        v = ~v;
      end
    end
    q    = v;
    qclk = lvl;
  end

endmodule
