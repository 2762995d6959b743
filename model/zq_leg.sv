// zq_leg: one 240 ohm leg of the driver (spice/drv_leg.sp), its pull-up or its pull-down side: a
// conductance per code with the I-V shape of the code-24 sweep. The ZQ replicas (zq_pad) and the
// aggressor drivers' legs (zq_pkg) use it.
//
// From the corner's deck tb/blocks/drv_leg.sp (written into the parameter file by lofzq/zq_model.py):
//   G(c)     leg_g_pu / leg_g_pd, index c = 0..63: the leg's conductance at code c with the pad at
//            VDDQ/2 and quiet rails (PU: I / (VDDQ - VDDQ/2), PD: I / (VDDQ/2)).
//   I24(v)   leg_iv_pu / leg_iv_pd, index k: the pad current at code 24 with the pad at v = k dv
//            (dv = leg_iv_dv, 0 <= v <= VDDQ): PU sources it (positive), PD sinks it (negative).
// The model scales the code-24 shape to the code's conductance at VDDQ/2:
//   I(c, x) = I24n(x) G(c) / G24n,   G24n = I24n(VDDQ/2) / (VDDQ/2)
// where x is the voltage across the side and I24n the current through it, positive in its own
// direction:
//   PD (pad or node to VSSQ): x = v(node) - v(VSSQ),  I24n(x) = -I24(x)
//   PU (VDDQ to the node):    x = v(VDDQ) - v(node),  I24n(x) = I24(VDDQ - x)
// so that I(c, VDDQ/2) = G(c) VDDQ/2 exactly, and the current rises with the voltage across the side as
// the swept table does. Between table points the current is linear; beyond the sweep the end segment is
// extended. VDDQ here is the corner's (the sweep's). The gates sit at VDD against the core's ground, as in
// the sweep: a move of the die's VDDQ or VSSQ against that ground changes a current only through x, and
// the gate drive's own change with it is not modelled (zq_pkg takes the aggressors' pull-up at
// x = VDDQ - v(pad) with the pad against the board's ground, because that pull-up follows its source).
//
// current(c, x) gives the current, slope(c, x) dI/dx (both per the side's direction). The code is an
// integer 0..63; an unknown code stops the simulation.

`timescale 1ns / 1ps

module zq_leg #(
    parameter SIDE       = "pd",            // "pu" or "pd"
    parameter PARAM_FILE = "zq_model.txt"
) ();

  localparam int NMAX = 256;  // table points at most

  real vddq;          // the corner's VDDQ (V), the sweep's top
  real g[0:63];       // G(c), S
  real iv[0:NMAX-1];  // I24n at x = k dv, A, in the side's direction
  real dv;            // table step, V
  int  npts;          // table points
  real scale[0:63];   // G(c) / G24n

  initial begin : read_params
    string path, gkey, ikey;
    int n, idx, k;
    real raw[0:NMAX-1], x, g24n;
    if (SIDE != "pu" && SIDE != "pd") $fatal(1, "zq_leg: SIDE=%s: give pu or pd", SIDE);
    gkey = {"leg_g_", SIDE};
    ikey = {"leg_iv_", SIDE};
    path = model_param::path_of(PARAM_FILE, "zq_model");
    n = model_param::count("zq_leg", path, gkey);
    if (n != 64) $fatal(1, "zq_leg: %s: %0d values of %s, not 64", path, n, gkey);
    for (k = 0; k < 64; k++) g[k] = model_param::get("zq_leg", path, gkey, k);
    vddq = model_param::get("zq_leg", path, "vddq");
    dv = model_param::get("zq_leg", path, "leg_iv_dv");
    // the table's indices run 0..npts-1 (a missing one stops the simulation)
    npts = model_param::count("zq_leg", path, ikey);
    if (npts > NMAX) $fatal(1, "zq_leg: %s: %s has %0d points, more than %0d", path, ikey, npts, NMAX);
    for (k = 0; k < npts; k++) raw[k] = model_param::get("zq_leg", path, ikey, k);
    if (npts < 3 || dv <= 0.0 || (npts - 1) * dv < vddq - 0.5 * dv)
      $fatal(1, "zq_leg: %s: %s has %0d points of %g V, short of 0..%g V", path, ikey, npts, dv, vddq);
    // the table in the side's direction: x = the voltage across the side
    for (k = 0; k < npts; k++) begin
      if (SIDE == "pd") iv[k] = -raw[k];
      else begin
        // PU: I24n(x) = I24(VDDQ - x), resampled on the same grid of x (linear between points)
        x = (vddq - k * dv) / dv;
        idx = $rtoi(x);
        if (idx < 0) idx = 0;
        if (idx > npts - 2) idx = npts - 2;
        iv[k] = raw[idx] + (x - idx) * (raw[idx+1] - raw[idx]);
      end
    end
    g24n = current_raw(0.5 * vddq) / (0.5 * vddq);
    if (g24n <= 0.0) $fatal(1, "zq_leg: %s: %s gives no current at VDDQ/2", path, ikey);
    for (k = 0; k < 64; k++) begin
      if (g[k] <= 0.0) $fatal(1, "zq_leg: %s: %s[%0d] = %g is not a conductance", path, gkey, k, g[k]);
      scale[k] = g[k] / g24n;
    end
  end

  // I24n(x): the table at x (linear, end segments extended)
  function automatic real current_raw(input real x);
    int k;
    real f;
    k = $rtoi(x / dv);
    if (k < 0) k = 0;
    if (k > npts - 2) k = npts - 2;
    f = x / dv - k;
    current_raw = iv[k] + f * (iv[k+1] - iv[k]);
  endfunction

  // I(c, x): the side's current at code c with x across it
  function automatic real current(input logic [5:0] c, input real x);
    int k;
    real f;
    if ((^c) === 1'bx) $fatal(1, "zq_leg %s: unknown code at %t", SIDE, $realtime);
    k = $rtoi(x / dv);
    if (k < 0) k = 0;
    if (k > npts - 2) k = npts - 2;
    f = x / dv - k;
    current = scale[c] * (iv[k] + f * (iv[k+1] - iv[k]));
  endfunction

  // dI/dx at code c with x across it
  function automatic real slope(input logic [5:0] c, input real x);
    int k;
    k = $rtoi(x / dv);
    if (k < 0) k = 0;
    if (k > npts - 2) k = npts - 2;
    slope = scale[c] * (iv[k+1] - iv[k]) / dv;
  endfunction

endmodule
