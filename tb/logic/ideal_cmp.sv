// ideal_cmp: a bench-only ideal comparator for the logic bench, with zq_top's analog side as ports.
//
// Not a model of tdcmp: no offset, no noise, no settling, no bounce. Each leg is a conductance linear
// in its code, G(code) = (code + A) in units of one code step, with A = 28 (a span G(63)/G(0) of
// (63 + 28) / 28 = 3.25, that of spice/drv_leg.sp). The case sets a threshold for each loop:
//   thr_pd: RZQ's conductance is G(thr_pd), so the pad ZQ = VDDQ G_rzq / (G_rzq + G_pd(rep_pd)) is above
//           VDDQ/2 while rep_pd < thr_pd;
//   thr_pu: the pull-down replica under the PU replica is G(thr_pu), so mid = VDDQ G_pu(rep_pu) /
//           (G_pu(rep_pu) + G(thr_pu)) is above VDDQ/2 while rep_pu > thr_pu.
// pin_open removes RZQ (the pad at VSSQ), pin_short ties the pad to VDDQ. The input selects are those of
// spice/zq_mux.sp: vinp is mid when sel_mid, else the pad; vinn is VDDQ/4 when sel_lo, 3 VDDQ/4 when
// sel_hi, else VDDQ/2. chop = 1 swaps the inputs, as tdcmp's switches do, so outp then means vinn > vinp.
//
// Timing as tdc_clkgen has it: with cmp_rst_n high, a rising step_clk starts a comparison; the decision
// is taken t_dec_ns later on the codes and selects of that moment, outp settles, and clk_cn rises
// t_cn_ns after it; a falling step_clk drops clk_cn. cmp_rst_n low holds outp and clk_cn low. mute = 1
// makes no decision at all (no clk_cn), as a comparator that never resolves.

`timescale 1ns / 1ps

module ideal_cmp (
    input  logic       step_clk,
    input  logic       cmp_rst_n,
    input  logic       chop,
    input  logic       sel_mid,
    input  logic       sel_lo,
    input  logic       sel_hi,
    input  logic [5:0] rep_pd,
    input  logic [5:0] rep_pu,
    output logic       outp,
    output logic       clk_cn
);

  localparam real A = 28.0;  // G(0) in code steps: span (63 + A) / A = 3.25

  real thr_pd = 31.5;        // the pull-down loop's threshold, fractional code
  real thr_pu = 31.5;        // the pull-up loop's threshold, fractional code
  bit  pin_open = 1'b0;      // RZQ missing
  bit  pin_short = 1'b0;     // ZQ pin tied to VDDQ
  bit  mute = 1'b0;          // no decision
  real t_dec_ns = 1.0;       // step clock rising to the decision
  real t_cn_ns = 0.05;       // decision to clk_cn rising

  int  decisions = 0;        // decisions taken since the bench last cleared it

  initial begin
    outp = 1'b0;
    clk_cn = 1'b0;
  end

  // Pad and mid as fractions of VDDQ.
  function automatic real v_pad();
    real g_rzq, g_pd;
    if (pin_short) return 1.0;
    if (pin_open) return 0.0;
    g_rzq = thr_pd + A;
    g_pd = rep_pd + A;
    return g_rzq / (g_rzq + g_pd);
  endfunction

  function automatic real v_mid();
    real g_pu, g_pd;
    g_pu = rep_pu + A;
    g_pd = thr_pu + A;
    return g_pu / (g_pu + g_pd);
  endfunction

  function automatic logic decide();
    real vinp, vinn;
    vinp = sel_mid ? v_mid() : v_pad();
    vinn = sel_lo ? 0.25 : (sel_hi ? 0.75 : 0.5);
    return chop ? (vinn > vinp) : (vinp > vinn);
  endfunction

  always @(posedge step_clk) begin
    if (cmp_rst_n === 1'b1 && !mute) begin
      #(t_dec_ns);
      if (cmp_rst_n === 1'b1 && step_clk === 1'b1) begin
        outp = decide();
        decisions++;
        #(t_cn_ns);
        if (cmp_rst_n === 1'b1 && step_clk === 1'b1) clk_cn = 1'b1;
      end
    end
  end

  always @(negedge step_clk) clk_cn = 1'b0;

  always @(cmp_rst_n) begin
    if (cmp_rst_n !== 1'b1) begin
      outp = 1'b0;
      clk_cn = 1'b0;
    end
  end

endmodule
