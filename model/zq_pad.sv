// zq_pad: the ZQ pad network: RZQ and the pad against the PD replica, the PU replica over a PD replica
// (mid), vref's taps of the die's rails, and zq_mux's selects. Voltages u, m and w_k are taken from the
// die's VSSQ (vs); vq - vs = D.
//
// Pad (spice/zq_replica.sp, tb/zq.sp): RZQ from the board's quiet VDDQ Vb to the pad, Cz = pad_c_f
// (200 fF x cfac) from the pad to vs, the PD replica (zq_leg, PD code) from the pad to vs; the
// comparator's filter draws i_p from the pad while it is selected. Backward Euler with the replica's
// current linearised at the last step (slope g, a chord taken when the code changes):
//   Cz/h (u - u') = Gz (Vb - vs - u) - I(u') - g (u - u') - i_p,   Gz = 1/RZQ (0 when the pin is open)
//   u = (Cz/h u' + Gz (Vb - vs) - I(u') + g u' - i_p) / (Cz/h + Gz + g)
// A pin shorted to the board's VDDQ holds u = Vb - vs.
// Mid: the PU replica (PU code) from vq to mid over a PD replica (PD code) from mid to vs, no capacitance
// of its own: one chord-Newton step on Ipu(D - m) - Ipd(m) - i_p = 0 each time step, from the last m (the
// legs are nearly linear; a code step settles within a few steps, far inside the filter's time).
// References (spice/vref.sp): four resistors R = vref_r_ohm (2.5 kohm x rfac) from vs to vq with taps
// w1 (VDDQ/4), w2 (VDDQ/2), w3 (3 VDDQ/4), each with C = vref_c_f (0.5 pF x cfac) to vs; the selected
// tap is loaded by the comparator's filter (i_n). Forward Euler (h = 25 ps is 1/50 of R C or less):
//   C (w_k - w_k')/h = (w_{k+1}' - 2 w_k' + w_{k-1}') / R - i_n [k selected],  w_0 = 0, w_4 = D
// Selects (spice/zq_mux.sp): vinp from the pad (sel_mid = 0) or mid; vinn from w2, or w1 (sel_lo) or
// w3 (sel_hi); an unknown select counts as low. The select gates' resistance is in the comparator's
// filter (zq_cmp), whose R was measured through them; the gates switch at once.
// To the package: iq = Ipu(mid) + (D - w3)/R from vq, is = I_pd(pad) + Ipd(mid) + w1/R into vs (the
// pad's and taps' capacitor currents are left out: microamps against the replicas' milliamps).
// While a code is unknown (before the logic's reset) the pad and mid hold their last values.

`timescale 1ns / 1ps

module zq_pad #(
    parameter      PARAM_FILE = "zq_model.txt",
    parameter real DT_PS      = 25.0
) (
    input  logic       tick,     // the analog blocks' time step
    input  real        vq,       // the die's VDDQ and VSSQ (zq_pkg)
    input  real        vs,
    input  logic [5:0] rep_pd,   // PD code: the pad's replica and mid's PD replica
    input  logic [5:0] rep_pu,   // PU code: mid's PU replica
    input  logic       sel_mid,
    input  logic       sel_lo,
    input  logic       sel_hi,
    input  real        i_p,      // A drawn by the comparator from vinp's source
    input  real        i_n,      // A drawn by the comparator from vinn's source
    input  real        rzq_ohm,  // RZQ knob of zq_afe: 0 takes the corner's value
    input  int         zq_pin,   // 0 RZQ fitted, 1 open, 2 shorted to the board's VDDQ
    output real        v_zq,     // the pad against the board's ground
    output real        v_mid,    // mid against the board's ground
    output real        v_src_p,  // the selected vinp source (ahead of the select gate)
    output real        v_src_n,  // the selected vinn source
    output real        iq_ext,   // to the package: A drawn from vq
    output real        is_ext    // A given into vs
);

  zq_leg #(.SIDE("pu"), .PARAM_FILE(PARAM_FILE)) u_pu ();
  zq_leg #(.SIDE("pd"), .PARAM_FILE(PARAM_FILE)) u_pd ();

  real vb, rzq, cz, rv, cv, h, chz, kv;
  real u, m, w1, w2, w3;

  initial begin : read_params
    string path;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    vb = model_param::get("zq_pad", path, "vddq");
    rzq = model_param::get("zq_pad", path, "rzq");
    cz = model_param::get("zq_pad", path, "pad_c_f");
    rv = model_param::get("zq_pad", path, "vref_r_ohm");
    cv = model_param::get("zq_pad", path, "vref_c_f");
    if (vb <= 0.0 || rzq <= 0.0 || cz <= 0.0 || rv <= 0.0 || cv <= 0.0)
      $fatal(1, "zq_pad: %s: a pad or reference value is out of range", path);
    h = DT_PS * 1e-12;
    chz = cz / h;
    kv = h / (rv * cv);
    u = 0.5 * vb; m = 0.5 * vb;
    w1 = 0.25 * vb; w2 = 0.5 * vb; w3 = 0.75 * vb;
    v_zq = u; v_mid = m; v_src_p = u; v_src_n = w2; iq_ext = 0.0; is_ext = 0.0;
  end

  // the legs' slopes, taken again whenever a code changes (between changes the Newton and implicit steps
  // use them as chords: the legs are nearly linear over the millivolts that the nodes move)
  logic [5:0] pd_last = 6'bx, pu_last = 6'bx;
  real g_pad, g_pu, g_pd;

  always @(posedge tick) begin : step
    real d, gz, i0, ipad, ipu, ipd, ip_pad, ip_mid, in1, in2, in3, n1, n2, n3;
    bit sm, sl, sh, codes_known;
    sm = (sel_mid === 1'b1);
    sl = (sel_lo === 1'b1);
    sh = (sel_hi === 1'b1) && !sl;
    codes_known = ((^{rep_pd, rep_pu}) !== 1'bx);  // an unknown or floating bit makes the XOR unknown
    d = vq - vs;
    ip_pad = sm ? 0.0 : i_p;
    ip_mid = sm ? i_p : 0.0;
    ipad = 0.0; ipu = 0.0; ipd = 0.0;
    // pad and mid: held while the codes are unknown (before the logic's reset)
    if (codes_known) begin
      if (rep_pd !== pd_last || rep_pu !== pu_last) begin
        g_pad = u_pd.slope(rep_pd, u);
        g_pu = u_pu.slope(rep_pu, d - m);
        g_pd = u_pd.slope(rep_pd, m);
        pd_last = rep_pd;
        pu_last = rep_pu;
      end
      i0 = u_pd.current(rep_pd, u);
      if (zq_pin == 2) begin
        ipad = i0;
        u = vb - vs;
      end else begin
        gz = (zq_pin == 1) ? 0.0 : 1.0 / ((rzq_ohm > 0.0) ? rzq_ohm : rzq);
        n1 = (chz * u + gz * (vb - vs) - i0 + g_pad * u - ip_pad) / (chz + gz + g_pad);
        ipad = i0 + g_pad * (n1 - u);
        u = n1;
      end
      // mid: one Newton step
      ipu = u_pu.current(rep_pu, d - m);
      ipd = u_pd.current(rep_pd, m);
      m = m + (ipu - ipd - ip_mid) / (g_pu + g_pd);
    end
    // references
    in1 = sl ? i_n : 0.0;
    in3 = sh ? i_n : 0.0;
    in2 = (!sl && !sh) ? i_n : 0.0;
    n1 = w1 + kv * (w2 - 2.0 * w1) - h * in1 / cv;
    n2 = w2 + kv * (w3 - 2.0 * w2 + w1) - h * in2 / cv;
    n3 = w3 + kv * (d - 2.0 * w3 + w2) - h * in3 / cv;
    w1 = n1; w2 = n2; w3 = n3;
    // outputs
    v_zq <= vs + u;
    v_mid <= vs + m;
    v_src_p <= vs + (sm ? m : u);
    v_src_n <= vs + (sl ? w1 : (sh ? w3 : w2));
    iq_ext <= ipu + (d - w3) / rv;
    is_ext <= ipad + ipd + w1 / rv;
  end

endmodule
