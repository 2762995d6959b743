// zq_cmp: the time-domain comparator (spice/tdcmp.sp) behind zq_mux's select gates, as its decision.
//
// Inputs: the selected sources of vinp and vinn (zq_pad). Ring a is tdcmp's ring on ap (vinp with
// chop = 0), ring b the ring on an. The chop switches sit ahead of the filters:
//   chop = 0: a <- vinp through Rp, b <- vinn through Rn;   chop = 1: a <- vinn through Rn, b <- vinp through Rp
// Each ring's input filter is one pole (cmp_c_f to the core's ground, the board's):
//   va = va' + (src_a - va') (1 - exp(-h / (R C)))
// with R the path's whole resistance (select gate, chop switch, tdc_vco's filter resistor): R = tau / C,
// tau each path's step response to 63 % measured at the corner (tb/zqmodel_path.sp, the rings stopped):
// cmp_r_p_ohm, cmp_r_n_ohm. The filters draw i_p = (vinp - v_ring(vinp)) / Rp and i_n likewise from
// the sources.
// Decision, at each rising step_clk while cmp_rst_n is high:
//   outp = (va - vb + offset) > 0,   offset = offset_mv (the case knob; positive favours ring a)
// outp takes the value t_dec - t_outp after the edge and clk_cn rises t_dec after it (cmp_t_dec_ns:
// clk to clk_cn at 1 mV, tdcmp_decide_ns_1mv; cmp_t_outp_ps: clk_cn after outp has settled,
// tdcmp_clkcn_after_outp_ps); clk_cn falls with step_clk. cmp_rst_n low holds clk_cn low and takes no
// decision; outp keeps its last value, as tdc_pd's latch does. The decision time does not grow for
// inputs below 1 mV, and the rings' kick of their filters (the stacks' gate charge, common to both
// rings) and the clock edge's kick are not modelled.

`timescale 1ns / 1ps

module zq_cmp #(
    parameter      PARAM_FILE = "zq_model.txt",
    parameter real DT_PS      = 25.0
) (
    input  logic tick,       // the analog blocks' time step
    input  logic step_clk,
    input  logic cmp_rst_n,
    input  logic chop,
    input  real  v_src_p,    // vinp's selected source
    input  real  v_src_n,    // vinn's selected source
    input  real  offset_mv,  // injected input offset
    output logic outp,
    output logic clk_cn,
    output real  i_p,        // A drawn from vinp's source
    output real  i_n,        // A drawn from vinn's source
    output real  va,         // ring a's filtered input (vinp's with chop = 0)
    output real  vb          // ring b's filtered input
);

  real r_p, r_n, c_f, t_dec_ns, t_outp_ps, alpha_p, alpha_n;
  real va_s, vb_s;  // filter states

  initial begin : read_params
    string path;
    real vb0;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    r_p = model_param::get("zq_cmp", path, "cmp_r_p_ohm");
    r_n = model_param::get("zq_cmp", path, "cmp_r_n_ohm");
    c_f = model_param::get("zq_cmp", path, "cmp_c_f");
    t_dec_ns = model_param::get("zq_cmp", path, "cmp_t_dec_ns");
    t_outp_ps = model_param::get("zq_cmp", path, "cmp_t_outp_ps");
    vb0 = model_param::get("zq_cmp", path, "vddq");
    if (r_p <= 0.0 || r_n <= 0.0 || c_f <= 0.0 || t_dec_ns <= 0.0 || t_outp_ps < 0.0 || t_outp_ps >= 1e3 * t_dec_ns)
      $fatal(1, "zq_cmp: %s: a comparator value is out of range", path);
    alpha_p = 1.0 - $exp(-DT_PS * 1e-12 / (r_p * c_f));
    alpha_n = 1.0 - $exp(-DT_PS * 1e-12 / (r_n * c_f));
    va_s = 0.5 * vb0; vb_s = 0.5 * vb0;
    va = va_s; vb = vb_s; i_p = 0.0; i_n = 0.0;
    outp = 1'b0; clk_cn = 1'b0;
  end

  always @(posedge tick) begin
    if (chop !== 1'b1) begin
      va_s = va_s + (v_src_p - va_s) * alpha_p;
      vb_s = vb_s + (v_src_n - vb_s) * alpha_n;
      i_p <= (v_src_p - va_s) / r_p;
      i_n <= (v_src_n - vb_s) / r_n;
    end else begin
      va_s = va_s + (v_src_n - va_s) * alpha_n;
      vb_s = vb_s + (v_src_p - vb_s) * alpha_p;
      i_p <= (v_src_p - vb_s) / r_p;
      i_n <= (v_src_n - va_s) / r_n;
    end
    va <= va_s;
    vb <= vb_s;
  end

  always @(posedge step_clk) begin : decide
    bit d;
    if (cmp_rst_n === 1'b1) begin
      d = (va_s - vb_s + 1e-3 * offset_mv) > 0.0;
      #(t_dec_ns - 1e-3 * t_outp_ps) outp = d;
      #(1e-3 * t_outp_ps);
      if (step_clk === 1'b1 && cmp_rst_n === 1'b1) clk_cn = 1'b1;
      else if (cmp_rst_n === 1'b1)
        $error("zq_cmp: step_clk fell before the decision, %g ns after its rise", t_dec_ns);
    end
  end

  always @(negedge step_clk or negedge cmp_rst_n) clk_cn = 1'b0;

endmodule
