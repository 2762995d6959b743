// wr_pkg: the I/O supply of bench/pkg.sp as a discrete-time RLC for the write model, loaded by the
// write drivers' supply currents (wr_drv) step by step.
//
// Circuit (the board's VDDQ Vb and ground are quiet sources):
//   Vb  --Lq--Rl-- vq        lead and bond of VDDQ: L = pkg_l_h (0.25 nH), Rl = pkg_r_ohm (20 mohm)
//   gnd --Ls--Rl-- vs        lead and bond of VSSQ: the same
//   vq --Cd--Rd-- vs         on-die decap: Cd = pkg_cdie_f (8 nF x cfac), Rd = pkg_rdie_ohm (0.25 ohm x rfac)
//   Iq drawn from vq         the drivers' pull-up currents (each lane's weighted by its count of drivers)
//   Is given into vs         the drivers' pull-down currents
// The drivers' currents leave through their pads into the channels, which return to the board's ground.
// The values are bench/pkg.sp's design values, scaled by the corner's cfac and rfac; the bench writes
// them into the parameter file (lofzq/wr_model.py). The core supply (VDD, VSS) is not modelled: the
// drivers' gates sit at the corner's VDD.
//
// Backward Euler at the model's step h (wr_step_ps), with iLq the current from the board into vq, iLs
// the current from the board's ground into vs and vC the decap's voltage, all from the last step ('):
//   iLq = (L/h iLq' + Vb - vq) / A,   iLs = (L/h iLs' - vs) / A,   A = L/h + Rl
//   id  = gd (vq - vs - vC'),         gd = 1 / (Rd + h/Cd),          vC = vC' + h id / Cd
//   vq:  iLq - id - Iq = 0
//   vs:  iLs + id + Is = 0
// a 2 x 2 linear system in vq, vs, solved in closed form:
//   (1/A + gd) vq - gd vs = (L/h iLq' + Vb) / A + gd vC' - Iq
//   -gd vq + (1/A + gd) vs = L/h iLs' / A - gd vC' + Is
// The drivers' currents depend on vs (their pull-downs), and at one step of 5 ps the leads alone are
// L/h = 50 ohm: a package that took the drivers' currents a step late would ring up and diverge. So the
// drivers and the package are solved together: wr_drv gives its currents linearised in vs,
//   Iq = iq0 + gq (vs - vs0),   Is = is0 + gs (vs - vs0)
// trial() solves the system above with them (without keeping anything), the drivers are solved again at
// that vs, until vs moves by less than 0.1 uV (wrmodel_top); commit() then takes the step with the final
// currents. The first step is the DC solution at its currents (vq = Vb - Rl Iq, vs = Rl Is).
// bounce_pp_mv, droop_pp_mv: peak-to-peak of vq - vs and of vq from the step wr_rec_step on.

`timescale 1ps / 1fs

module wr_pkg #(
    parameter PARAM_FILE = "wr_model.txt"
) ();

  real vb, l_h, rl, cd, rd, h;
  real lh, a, gd, ilq, ils, vc;
  real vq, vs;              // the die's VDDQ and VSSQ against the board's ground, after the last commit()
  bit  started = 1'b0;
  int  step = 0, rec_step;
  real bmax = -1e9, bmin = 1e9, dmax = -1e9, dmin = 1e9;
  real bounce_pp_mv = 0.0, droop_pp_mv = 0.0;

  initial begin : read_params
    string path;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    vb = model_param::get("wr_pkg", path, "vddq");
    l_h = model_param::get("wr_pkg", path, "pkg_l_h");
    rl = model_param::get("wr_pkg", path, "pkg_r_ohm");
    cd = model_param::get("wr_pkg", path, "pkg_cdie_f");
    rd = model_param::get("wr_pkg", path, "pkg_rdie_ohm");
    h = 1e-12 * model_param::get("wr_pkg", path, "wr_step_ps");
    rec_step = $rtoi(model_param::get("wr_pkg", path, "wr_rec_step"));
    if (vb <= 0.0 || l_h <= 0.0 || rl <= 0.0 || cd <= 0.0 || rd < 0.0 || h <= 0.0)
      $fatal(1, "wr_pkg: %s: a package value or the step is out of range", path);
    lh = l_h / h;
    a = lh + rl;
    gd = 1.0 / (rd + h / cd);
    vq = vb;
    vs = 0.0;
  end

  // this step's vq, vs with the currents linearised in vs about vs0; nothing is kept
  task automatic trial(input real iq0, input real gq, input real is0, input real gs, input real vs0,
                       output real nq, output real ns);
    real m11, m12, m21, m22, q1, q2, det;
    if (!started) begin
      ns = rl * (is0 - gs * vs0) / (1.0 - rl * gs);
      nq = vb - rl * (iq0 + gq * (ns - vs0));
      return;
    end
    m11 = 1.0 / a + gd;
    m12 = -gd + gq;
    m21 = -gd;
    m22 = 1.0 / a + gd - gs;
    q1 = (lh * ilq + vb) / a + gd * vc - iq0 + gq * vs0;
    q2 = lh * ils / a - gd * vc + is0 - gs * vs0;
    det = m11 * m22 - m12 * m21;
    nq = (q1 * m22 - m12 * q2) / det;
    ns = (m11 * q2 - m21 * q1) / det;
  endtask

  // take the step with the final currents
  task automatic commit(input real iq, input real is_);
    real nq, ns;
    trial(iq, 0.0, is_, 0.0, 0.0, nq, ns);
    if (!started) begin
      ilq = iq;
      ils = -is_;
      vc = nq - ns;
      started = 1'b1;
    end else begin
      ilq = (lh * ilq + vb - nq) / a;
      ils = (lh * ils - ns) / a;
      vc = vc + h * gd * (nq - ns - vc) / cd;
    end
    vq = nq;
    vs = ns;
    if (step >= rec_step) begin
      if (vq - vs > bmax) bmax = vq - vs;
      if (vq - vs < bmin) bmin = vq - vs;
      if (vq > dmax) dmax = vq;
      if (vq < dmin) dmin = vq;
      bounce_pp_mv = 1e3 * (bmax - bmin);
      droop_pp_mv = 1e3 * (dmax - dmin);
    end
    step++;
  endtask

endmodule
