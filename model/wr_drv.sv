// wr_drv: the write drivers (spice/drv.sp: pre-driver and six 240 ohm legs) of every lane of the write
// model, each on its own data pattern, solved at its pad against the channel (wr_chan) step by step.
//
// A lane's driver is its six legs at the codes wr_code_pu, wr_code_pd (zq_leg: the corner's conductance
// per code from tb/blocks/drv_leg.sp's sweep, with the I-V shape of its code-24 sweep), weighted by the
// share s of pull-up that the pre-driver gives at each instant:
//   i = oe N [ s Ipu(c_pu, Vb - v) - (1 - s) Ipd(c_pd, v - vs) ]                       (A, into the pad)
// N = wr_legs (6), v the pad's voltage, Vb the board's VDDQ (the pull-up follows its source, the pad, as
// in zq_pkg: its gate sits at VDD against the board's ground), vs the die's VSSQ (wr_pkg). oe is the
// lane's output enable (1 while it drives, 0 while its pad floats: both legs off).
// The share s(t) comes from the transistor driver's own edges, measured at the corner by tb/wrmodel_drv.sp
// (spice/drv.sp at these codes into 40 ohm and the pad's 200 fF, input edges 20 ps 20-80 % through
// 100 ohm): lofzq/wr_model.py inverts the pad's voltage v and current i of that run through the same leg
// equation, s = (i + N Ipd) / (N Ipu + N Ipd), and tabulates each edge from the input's crossing of VDD/2,
// normalised from 0 to 1 (wr_edge_rise, wr_edge_fall at steps of h), with the levels before and after
// (wr_share_lo, wr_share_hi). With bits b[q] at the driver's input, the boundary into bit q at
// t_q = t0 + q UI:
//   s(t) = s_lo + (s_hi - s_lo) ( b[m - J] + sum over q = m-J+1 .. m of (b[q] - b[q-1]) sigma(t - t_q) )
// m the bit at t, sigma the rising or falling table (0 before the crossing, 1 after its end), J the UIs
// the tables span plus one. Edges that overlap add; the pre-driver's delay and its rise-fall asymmetry
// (duty-cycle distortion) are in the tables.
// Pad: v = a0 i + hist (wr_chan: a0 the lane's own channel impedance over the step, hist what the
// channel's past currents give), solved with i(v) above by Newton steps from the last step's v, kept inside
// a bracket of the root (bisection where a step leaves it); stop at 0.1 uV, at most 60 steps, else the
// simulation stops.
//
// Lanes (wr_n_lanes, at most NMAX), each from the parameter file:
//   lane_state   PRBS7 register (lofzq.prbs.prbs7's sequence, x^7 + x^6 + 1)
//   lane_burst   0: that PRBS7; n > 0: n ones then n zeros over and over from the lane's first bit;
//                -1: zeros (the lane holds its pad low)
//   lane_nbits   -1: the PRBS7 repeats from t0 on, oe always 1; n >= 0: a burst of n bits from UI
//                lane_start_ui (bits 0 before and after), oe from 2 UI before the burst to 2 UI after it
//   lane_start_ui, lane_t0_ps   the burst's first UI; the input's crossing into UI 0 (ps)
//   lane_mult    drivers that this lane stands for on the package (13 aggressors on one pattern: 13);
//                the channel sees one
// drive(k, vs0) solves every lane at step k (time k h) with the die's VSSQ at vs0 and the channel's a0 and
// hist (set by wrmodel_top from wr_chan): i_pad, v_pad per lane, and the package's currents iq (drawn
// from VDDQ by the pull-ups) and is_ (given into VSSQ by the pull-downs), weighted by lane_mult, with
// their slopes in vs (gq, gs) for wr_pkg, which is solved with them (the lanes' v follows vs through
// dv/dvs = a0 df/dvs / (1 - a0 df/dv)).

`timescale 1ps / 1fs

module wr_drv #(
    parameter     PARAM_FILE = "wr_model.txt",
    parameter int NMAX = 16,     // lanes at most
    parameter int NUI = 4096,    // UIs at most in a run
    parameter int NTAB = 256     // edge-table points at most
) ();

  real a0[0:NMAX-1];      // ohm, each lane's own channel impedance over one step (from wr_chan)
  real hist[0:NMAX-1];    // V, the channel's voltage at each pad from its past currents (from wr_chan)
  real i_pad[0:NMAX-1];   // A, into each pad
  real v_pad[0:NMAX-1];   // V, each pad against the board's ground
  real iq, is_, gq, gs;   // A and A/V: the package's currents and their slopes in vs

  zq_leg #(.SIDE("pu"), .PARAM_FILE(PARAM_FILE)) u_lpu ();
  zq_leg #(.SIDE("pd"), .PARAM_FILE(PARAM_FILE)) u_lpd ();

  real vb, ui, h, n_legs, s_lo, s_hi;
  logic [5:0] c_pu, c_pd;
  int  n_lanes, n_tab, span, n_ui;
  real rise[0:NTAB-1], fall[0:NTAB-1];
  bit  bits[0:NMAX-1][0:NUI-1];
  bit  oe_ui[0:NMAX-1][0:NUI-1];
  real t0[0:NMAX-1], mult[0:NMAX-1];

  initial begin : read_params
    string path;
    int l, k, state, nb, start, burst, first;
    bit b;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    vb = model_param::get("wr_drv", path, "vddq");
    ui = model_param::get("wr_drv", path, "wr_ui_ps");
    h = model_param::get("wr_drv", path, "wr_step_ps");
    n_legs = model_param::get("wr_drv", path, "wr_legs");
    c_pu = $rtoi(model_param::get("wr_drv", path, "wr_code_pu"));
    c_pd = $rtoi(model_param::get("wr_drv", path, "wr_code_pd"));
    s_lo = model_param::get("wr_drv", path, "wr_share_lo");
    s_hi = model_param::get("wr_drv", path, "wr_share_hi");
    n_lanes = $rtoi(model_param::get("wr_drv", path, "wr_n_lanes"));
    n_ui = $rtoi(model_param::get("wr_drv", path, "wr_n_ui"));
    n_tab = model_param::count("wr_drv", path, "wr_edge_rise");
    if (ui <= 0.0 || h <= 0.0 || n_legs <= 0.0 || n_lanes < 1 || n_lanes > NMAX || n_ui < 1 || n_ui > NUI)
      $fatal(1, "wr_drv: %s: UI %g ps, step %g ps, %g legs, %0d lanes (at most %0d), %0d UI (at most %0d)",
             path, ui, h, n_legs, n_lanes, NMAX, n_ui, NUI);
    if (n_tab < 2 || n_tab > NTAB || model_param::count("wr_drv", path, "wr_edge_fall") != n_tab)
      $fatal(1, "wr_drv: %s: the edge tables hold %0d and %0d points (2 to %0d, equal)", path, n_tab,
             model_param::count("wr_drv", path, "wr_edge_fall"), NTAB);
    for (k = 0; k < n_tab; k++) begin
      rise[k] = model_param::get("wr_drv", path, "wr_edge_rise", k);
      fall[k] = model_param::get("wr_drv", path, "wr_edge_fall", k);
    end
    span = $rtoi((n_tab - 1) * h / ui) + 2;
    for (l = 0; l < n_lanes; l++) begin
      state = $rtoi(model_param::get("wr_drv", path, "lane_state", l));
      nb = $rtoi(model_param::get("wr_drv", path, "lane_nbits", l));
      start = $rtoi(model_param::get("wr_drv", path, "lane_start_ui", l));
      t0[l] = model_param::get("wr_drv", path, "lane_t0_ps", l);
      mult[l] = model_param::get("wr_drv", path, "lane_mult", l);
      burst = $rtoi(model_param::get("wr_drv", path, "lane_burst", l));
      if (state < 1 || state > 127 || nb < -1 || start < 0 || mult[l] <= 0.0 || burst < -1)
        $fatal(1, "wr_drv: %s: lane %0d: state %0d, %0d bits from UI %0d, mult %g, burst %0d", path, l, state, nb,
               start, mult[l], burst);
      for (k = 0; k < n_ui; k++) begin
        bits[l][k] = 1'b0;
        oe_ui[l][k] = (nb < 0) || (k >= start - 2 && k < start + nb + 2);
      end
      first = nb < 0 ? 0 : start;
      for (k = first; k < (nb < 0 ? n_ui : start + nb) && k < n_ui; k++) begin
        b = ((state >> 6) ^ (state >> 5)) & 1;
        state = ((state << 1) | b) & 127;
        if (burst > 0) b = ((k - first) / burst) % 2 == 0;
        else if (burst < 0) b = 1'b0;
        bits[l][k] = b;
      end
    end
  end

  // an edge table at tau ps after the input's crossing: 0 before it, 1 after its end, linear between
  function automatic real edge_of(input bit up, input real tau);
    real x;
    int k;
    if (tau <= 0.0) return 0.0;
    x = tau / h;
    k = $rtoi(x);
    if (k >= n_tab - 1) return 1.0;
    if (up) return rise[k] + (x - k) * (rise[k+1] - rise[k]);
    return fall[k] + (x - k) * (fall[k+1] - fall[k]);
  endfunction

  function automatic bit bit_at(input int l, input int q);
    if (q < 0 || q >= n_ui) return 1'b0;
    return bits[l][q];
  endfunction

  // the lane's share of pull-up at time t (ps)
  function automatic real share(input int l, input real t);
    int m, q;
    real lvl;
    m = $rtoi($floor((t - t0[l]) / ui));
    lvl = bit_at(l, m - span);
    for (q = m - span + 1; q <= m; q++)
      if (bit_at(l, q) != bit_at(l, q - 1))
        lvl += (bit_at(l, q) ? 1.0 : -1.0) * edge_of(bit_at(l, q), t - (t0[l] + q * ui));
    return s_lo + (s_hi - s_lo) * lvl;
  endfunction

  function automatic bit oe_at(input int l, input real t);
    int m;
    m = $rtoi($floor((t - t0[l]) / ui));
    if (m < 0 || m >= n_ui) return 1'b0;
    return oe_ui[l][m];
  endfunction

  function automatic void drive(input int k, input real vs0);
    int l, it;
    real t, s, v, f, fp, fv, g, lo, hi, spu, spd, dv;
    t = k * h;
    iq = 0.0;
    is_ = 0.0;
    gq = 0.0;
    gs = 0.0;
    for (l = 0; l < n_lanes; l++) begin
      s = share(l, t);
      v = v_pad[l];
      if (!oe_at(l, t)) begin
        v = hist[l];
        f = 0.0;
      end else begin
        // Newton steps kept inside a bracket [lo, hi] of the root (g rises with v): a step that leaves it
        // halves the bracket instead
        lo = -1.0;
        hi = vb + 1.0;
        for (it = 0; it < 61; it++) begin
          if (it == 60) $fatal(1, "wr_drv: lane %0d: no pad voltage at %g ps (v %g, residual %g, a0 %g, hist %g, s %g)",
                               l, t, v, g, a0[l], hist[l], s);
          f = n_legs * (s * u_lpu.current(c_pu, vb - v) - (1.0 - s) * u_lpd.current(c_pd, v - vs0));
          fp = -n_legs * (s * u_lpu.slope(c_pu, vb - v) + (1.0 - s) * u_lpd.slope(c_pd, v - vs0));
          g = v - a0[l] * f - hist[l];
          if (g < 1e-7 && g > -1e-7) break;
          if (g > 0.0) hi = v;
          else lo = v;
          v = v - g / (1.0 - a0[l] * fp);
          if (v <= lo || v >= hi) v = 0.5 * (lo + hi);
        end
        spu = n_legs * s * u_lpu.slope(c_pu, vb - v);
        spd = n_legs * (1.0 - s) * u_lpd.slope(c_pd, v - vs0);
        fv = -(spu + spd);
        dv = a0[l] * spd / (1.0 - a0[l] * fv);
        iq += mult[l] * n_legs * s * u_lpu.current(c_pu, vb - v);
        is_ += mult[l] * n_legs * (1.0 - s) * u_lpd.current(c_pd, v - vs0);
        gq += -mult[l] * spu * dv;
        gs += mult[l] * spd * (dv - 1.0);
      end
      v_pad[l] = v;
      i_pad[l] = f;
    end
  endfunction

  initial begin
    for (int l = 0; l < NMAX; l++) begin
      v_pad[l] = 0.0;
      i_pad[l] = 0.0;
      a0[l] = 0.0;
      hist[l] = 0.0;
    end
    iq = 0.0;
    is_ = 0.0;
  end

endmodule
