// zq_aggr: the aggressors of the ZQ bench, 15 data drivers in phase on one PRBS7 at 8 Gb/s, as the
// pull-up share s(t) of their legs (zq_pkg turns it into conductances and currents).
//
//   pattern   b[k], k = 0..P-1: with aggr_burst = 0, PRBS7 (x^7 + x^6 + 1) from the register
//             aggr_prbs_state, the sequence of lofzq.prbs.prbs7(127, state) (tb/zq.py's aggressor uses
//             state 0x7E), P = 127; with aggr_burst = n > 0, n ones then n zeros, P = 2n
//   position  p(t) = t / UI + phase, modulo P (bit k lasts from k UI to (k + 1) UI)
//   edges     s(t) = b[k-1] + (b[k] - b[k-1]) sigma((t - t_k) / tau) around each bit boundary t_k,
//             sigma(x) = (1 + tanh(x)) / 2, tau = t_edge / (2 atanh 0.6) for the 20-80 % time t_edge
//             (aggr_edge_ps, 20 ps: a pre-driver's edge, as tb/zq.py's gate drive)
// s = 1 is a driver pulling up (its pull-up leg at 40 ohm from the die's VDDQ to its pad, the pull-down
// off), s = 0 pulling down. Parameters from the file: aggr_ui_ps (125), aggr_edge_ps, aggr_prbs_state,
// aggr_burst (0 to BMAX). share(t_ps, phase_ui) gives s at time t; period_ps() the pattern's period (P UI).

`timescale 1ns / 1ps

module zq_aggr #(
    parameter     PARAM_FILE = "zq_model.txt",
    parameter int BMAX       = 160   // longest burst: zq_pkg's tables hold 8192 steps of 5 ps
) ();

  real ui_ps, tau_ps;
  int  n_bits;
  bit  b[0:2*BMAX-1];

  initial begin : read_params
    string path;
    int state, k, burst;
    real edge_ps;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    ui_ps = model_param::get("zq_aggr", path, "aggr_ui_ps");
    edge_ps = model_param::get("zq_aggr", path, "aggr_edge_ps");
    state = $rtoi(model_param::get("zq_aggr", path, "aggr_prbs_state"));
    burst = $rtoi(model_param::get("zq_aggr", path, "aggr_burst"));
    if (ui_ps <= 0.0 || edge_ps <= 0.0 || state < 1 || state > 127 || burst < 0 || burst > BMAX)
      $fatal(1, "zq_aggr: %s: UI %g ps, edge %g ps, state %0d, burst %0d (at most %0d)", path, ui_ps, edge_ps,
             state, burst, BMAX);
    n_bits = burst > 0 ? 2 * burst : 127;
    for (k = 0; k < n_bits; k++) begin
      if (burst > 0) begin
        b[k] = k < burst;
      end else begin
        b[k] = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | b[k]) & 127;
      end
    end
    tau_ps = edge_ps / 1.3862943611198906;  // 2 atanh(0.6) = ln 4
  end

  function automatic real period_ps();
    return n_bits * ui_ps;
  endfunction

  // the edge from bit a to bit c, x UI from their boundary
  function automatic real blend(input bit a, input bit c, input real x_ui);
    real x;
    if (a == c) return a;
    x = x_ui * ui_ps / tau_ps;
    if (x > 8.0) return c;
    if (x < -8.0) return a;
    return a + (c - a) * 0.5 * (1.0 + $tanh(x));
  endfunction

  // s at time t_ps with the pattern at position phase_ui at time 0
  function automatic real share(input real t_ps, input real phase_ui);
    real p, f;
    int k;
    p = t_ps / ui_ps + phase_ui;
    p = p - n_bits * $floor(p / n_bits);
    k = $rtoi(p);
    if (k > n_bits - 1) k = n_bits - 1;
    f = p - k;
    if (f < 0.5) return blend(b[(k + n_bits - 1) % n_bits], b[k], f);
    return blend(b[k], b[(k + 1) % n_bits], f - 1.0);
  endfunction

endmodule
