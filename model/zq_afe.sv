// zq_afe: real-number model of the ZQ calibration's analog side, with the logic-side ports of zq_top.
//
// Connect it to zq_top port for port:
//   zq_top -> zq_afe: step_clk, cmp_rst_n, chop, sel_mid, sel_lo, sel_hi, rep_pd[5:0], rep_pu[5:0]
//   zq_afe -> zq_top: outp, clk_cn
//
// What it holds (one block a file in model/, each with its equations in its header):
//   zq_pkg      the package of bench/pkg.sp as a discrete-time RLC (backward Euler, 5 ps): VDDQ and VSSQ
//               leads 0.25 nH + 20 mohm each from the board, 8 nF + 0.25 ohm on die (cfac, rfac), loaded
//               by the aggressors (40 ohm each into 40 ohm to the board's ground, 200 fF of pad each) in
//               their periodic steady state, and by the replicas' and references' currents
//   zq_aggr     (in zq_pkg) the 15 aggressor drivers in phase on one PRBS7 at 8 Gb/s: the pull-up share
//               s(t) of their 40 ohm legs, edges 20 ps 20-80 %
//   zq_leg      one drv_leg's pull-up or pull-down: G per code from the corner's table, the I-V shape
//               of the code-24 sweep scaled per code
//   zq_pad      the ZQ pad network: RZQ from the board's quiet VDDQ to the pad (200 fF to the die's
//               VSSQ) against the PD replica; the PU replica over a PD replica (mid); vref's three taps
//               of the die's rails; zq_mux's selects
//   zq_cmp      the time-domain comparator: chop ahead of the input R-C filters, injected offset,
//               decision = sign of the filtered difference at step_clk's rising edge, outp settling
//               before clk_cn, decision time from the corner's measured figure
//
// Parameters: a plain text file that the bench running the model writes into its run's folder from the
// decks it ran at its corner (lofzq/zq_model.py); each block reads its own lines at time 0 and stops the
// simulation ($fatal) if the file is missing, a line is garbled or a value it needs is absent. The path is
// the parameter PARAM_FILE (default "zq_model.txt", in vvp's working folder), or +zq_model=PATH.
// Each line is 'name index value' (index 0 for a scalar); lines starting with '#' are comments.
//
// Case knobs: variables of this module that a bench may write at any time (hierarchically, e.g.
// `u_afe.zq_pin = u_afe.PIN_OPEN;`), or set at start-up with the plusargs in brackets (a plusarg, where
// given, is applied at time 0 and wins over a write at time 0).
//   rzq_ohm        real, ohms [+rzq=OHMS]. RZQ from the board's VDDQ to the ZQ pin; 0 (the default)
//                  takes the corner's RZQ from the parameter file (240 ohm 1 %: 237.6 to 242.4 ohm).
//   zq_pin         int [+zq_pin=rzq|open|short]. PIN_RZQ (0, default): RZQ fitted; PIN_OPEN (1): the
//                  pin is open (nothing but the PD replica and the pad's 200 fF); PIN_SHORT (2): the pin
//                  is shorted to the board's VDDQ.
//   offset_mv      real, mV [+offset_mv=MV]. Input offset of the comparator, added to its filtered
//                  difference after the chop switches: with chop = 0 a positive offset makes vinp look
//                  higher; with chop = 1 lower (the logic's outp ^ chop then cancels it over equal counts).
//   aggr_on        bit [+aggr=0|1]. 1 (default): the 15 aggressors send the PRBS7; 0: they hold low
//                  (pull-down on, no supply current but the replicas' and the references').
//   aggr_phase_ui  real, UI [+aggr_phase_ui=UI]. Position in the 127-bit PRBS7 at time 0 (0 to < 127;
//                  fractions move the edges within a UI): the start phase of the bounce.
//
// Signals a bench may read (reals, volts unless said): v_vddq, v_vssq (the die's rails against the
// board's ground), v_zq (ZQ pad), v_mid (replica mid node), v_inp, v_inn (the filtered inputs that the
// rings see, after the chop), i_aggr (A, the aggressors' supply current from the die's VDDQ), and
// u_pkg.bounce_pp_mv, u_pkg.droop_pp_mv (peak-to-peak of VDDQ - VSSQ and of VDDQ over the aggressors'
// period at the package's 5 ps step).
// The board's VDDQ is the corner's VDDQ, quiet.
//
// Time: the analog blocks advance together on one internal tick, a rising edge every DT_PS (25 ps); each
// reads the others' values of the last tick. The package steps at 5 ps inside its own block and hands
// each tick its rails averaged over the tick.

`timescale 1ns / 1ps

module zq_afe #(
    parameter      PARAM_FILE = "zq_model.txt",  // the run's parameter file (+zq_model=PATH overrides)
    parameter real DT_PS      = 25.0            // time step of the analog blocks (whole ps)
) (
    input  logic       step_clk,   // tdcmp clk: the ZQ step clock
    input  logic       cmp_rst_n,  // tdcmp rstb: low holds clk_cn low
    input  logic       chop,       // tdcmp chop: swaps the inputs ahead of the filters
    input  logic       sel_mid,    // zq_mux: vinp from mid (pull-up loop), else from the ZQ pad
    input  logic       sel_lo,     // zq_mux: vinn from VDDQ/4 (open check)
    input  logic       sel_hi,     // zq_mux: vinn from 3 VDDQ/4 (short check)
    input  logic [5:0] rep_pd,     // live pull-down code: the PD replicas on the pad and at mid
    input  logic [5:0] rep_pu,     // live pull-up code: the PU replica at mid
    output logic       outp,       // the decision: vinp above vinn (inverted while chop = 1)
    output logic       clk_cn      // rises once a step after outp has settled; falls with step_clk
);

  localparam int PIN_RZQ = 0, PIN_OPEN = 1, PIN_SHORT = 2;

  // ---- case knobs (see the header) ----
  real    rzq_ohm = 0.0;
  int     zq_pin = PIN_RZQ;
  real    offset_mv = 0.0;
  bit     aggr_on = 1'b1;
  real    aggr_phase_ui = 0.0;

  // ---- signals for the bench ----
  real v_vddq, v_vssq, v_zq, v_mid, v_inp, v_inn, i_aggr;

  initial begin : knobs_from_plusargs
    string pin;
    if ($value$plusargs("rzq=%f", rzq_ohm)) ;
    if ($value$plusargs("offset_mv=%f", offset_mv)) ;
    if ($value$plusargs("aggr=%d", aggr_on)) ;
    if ($value$plusargs("aggr_phase_ui=%f", aggr_phase_ui)) ;
    if ($value$plusargs("zq_pin=%s", pin)) begin
      if (pin == "rzq") zq_pin = PIN_RZQ;
      else if (pin == "open") zq_pin = PIN_OPEN;
      else if (pin == "short") zq_pin = PIN_SHORT;
      else $fatal(1, "zq_afe: +zq_pin=%s: give rzq, open or short", pin);
    end
  end

  // ---- one tick for the analog blocks: a rising edge every DT_PS (a whole number of ps) ----
  logic tick = 1'b0;
  initial begin
    if (DT_PS < 2.0 || DT_PS != $floor(DT_PS)) $fatal(1, "zq_afe: DT_PS = %g: give whole picoseconds, 2 or more", DT_PS);
    forever begin
      #((DT_PS - 1.0) * 1e-3) tick = 1'b1;
      #(1e-3) tick = 1'b0;
    end
  end

  real iq_ext, is_ext, v_src_p, v_src_n, i_p, i_n;

  zq_pkg #(.PARAM_FILE(PARAM_FILE), .DT_PS(DT_PS)) u_pkg (
      .tick(tick), .aggr_on(aggr_on), .aggr_phase_ui(aggr_phase_ui), .iq_ext(iq_ext), .is_ext(is_ext),
      .vq(v_vddq), .vs(v_vssq), .i_aggr(i_aggr));

  zq_pad #(.PARAM_FILE(PARAM_FILE), .DT_PS(DT_PS)) u_pad (
      .tick(tick), .vq(v_vddq), .vs(v_vssq), .rep_pd(rep_pd), .rep_pu(rep_pu), .sel_mid(sel_mid),
      .sel_lo(sel_lo), .sel_hi(sel_hi), .i_p(i_p), .i_n(i_n), .rzq_ohm(rzq_ohm), .zq_pin(zq_pin),
      .v_zq(v_zq), .v_mid(v_mid), .v_src_p(v_src_p), .v_src_n(v_src_n), .iq_ext(iq_ext), .is_ext(is_ext));

  zq_cmp #(.PARAM_FILE(PARAM_FILE), .DT_PS(DT_PS)) u_cmp (
      .tick(tick), .step_clk(step_clk), .cmp_rst_n(cmp_rst_n), .chop(chop), .v_src_p(v_src_p),
      .v_src_n(v_src_n), .offset_mv(offset_mv), .outp(outp), .clk_cn(clk_cn), .i_p(i_p), .i_n(i_n),
      .va(v_inp), .vb(v_inn));

endmodule
