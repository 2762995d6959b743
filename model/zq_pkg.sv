// zq_pkg: the I/O supply of bench/pkg.sp as a discrete-time RLC, loaded by the aggressor drivers.
//
// Circuit (the board's VDDQ Vb and ground are quiet sources):
//   Vb  --Lq--Rl-- vq                 lead and bond of VDDQ: L = pkg_l_h (0.25 nH), Rl = pkg_r_ohm (20 mohm)
//   gnd --Ls--Rl-- vs                 lead and bond of VSSQ: the same
//   vq --Cd--Rd-- vs                  on-die decap: Cd = pkg_cdie_f (8 nF x cfac), Rd = pkg_rdie_ohm (0.25 ohm x rfac)
//   vq --Iu--> vp --Id--> vs          N aggressor drivers in phase, each aggr_legs (6) legs of drv_leg at the
//   vp --GL-- gnd, vp --Cp-- vs       codes aggr_code_pu / aggr_code_pd (zq_leg: the corner's G per code and
//                                     code-24 I-V), each into Rload at its far end (to the board's ground)
//                                     with its pad's capacitance to the die's VSSQ: GL = N / Rload,
//                                     Cp = N Cpad
//   Iq drawn from vq, Is given into vs   the replicas and references (zq_pad), from the previous step
// with N = aggr_n (15), Rload = aggr_rload_ohm (40), Cpad = aggr_cpad_f (200 fF x cfac), and the legs'
// currents scaled by the drivers' pull-up share s (zq_aggr):
//   Iu = N legs s Ipu(vp),        Ipu(v): the leg's pull-up current with its pad at v (gate at VDD against
//                                 the board's ground, so the pull-up follows its source, the pad: as swept)
//   Id = N legs (1 - s) Ipd(vp - vs)
// Both are linearised at the last step (chords Iu', Id'), as a Newton step that the next step corrects.
// Backward Euler, step h = FINE_PS (5 ps), unknowns vq, vs, vp at the new step (states iLq, iLs, vC,
// w = vp - vs from the last):
//   iLq = (L/h iLq' + Vb - vq) / A,  iLs = (L/h iLs' - vs) / A,  A = L/h + Rl
//   id  = gd (vq - vs - vC'),        gd = 1 / (Rd + h/Cd),        vC = vC' + h id / Cd
//   ic  = cp (vp - vs - w'),         cp = Cp / h
//   vq:  iLq - id - Iu - Iq = 0
//   vs:  iLs + id + Id + ic + Is = 0
//   vp:  Iu - Id - ic - GL vp = 0
// The third equation gives vp from vs; the other two are a 2 x 2 system, solved in closed form. The
// aggressors' supply current is i_aggr = Iu.
//
// Periodic steady state: the drivers repeat their pattern (zq_aggr: P bits) and the package, a passive circuit
// damped below Q = 1, settles onto it, so the rails repeat with the pattern's period (15.875 ns for PRBS7). At
// time 0, and whenever aggr_on or aggr_phase_ui changes, the block starts from the DC solution at the
// pattern's mean share (the same equations with L/h, the decap and the pad capacitance left out, 20
// Newton steps) and steps whole periods until one period repeats the last to 1 uV at every step (within
// SETTLE_PS: 60 periods of PRBS7, as many more of a shorter pattern as fill that time); that
// period, averaged over each analog tick (DT_PS), is the table that the tick reads:
//   vq(t) = VQ[t mod period] - Rl Iq,   vs(t) = VS[t mod period] + Rl Is
// The replicas' and references' 2 to 3 mA enter as the leads' resistive drop only: they change by some
// 20 uA a code step, below 0.01 mV on the package's 0.32 ohm peak. A change of a knob takes effect at
// the next tick, in the new steady state, without the transient between.
// Against the transistor aggressor (tb/zq.sp's package, one leg and 89 copies of its supply currents,
// hand run of 48 ns at tt): VDDQ - VSSQ 51.7 mV pk-pk here against 34.4 mV there, VDDQ against the board's
// ground 909 against 648 mV; through the comparator's 2.38 ns input pole 3.6 against 3.4 mV and 10.3
// against 6.2 mV (doc/failures.md): the model errs toward more bounce.
// bounce_pp_mv and droop_pp_mv: peak-to-peak of vq - vs and of vq over the period at the fine step.

`timescale 1ns / 1ps

module zq_pkg #(
    parameter      PARAM_FILE = "zq_model.txt",
    parameter real DT_PS      = 25.0,  // the analog tick
    parameter real FINE_PS    = 5.0    // the package's own step
) (
    input  logic tick,           // the analog blocks' time step
    input  bit   aggr_on,        // the aggressors send their pattern (0: all pull down)
    input  real  aggr_phase_ui,  // their pattern's position at time 0, UI
    input  real  iq_ext,         // A drawn from the die's VDDQ by the replicas and references
    input  real  is_ext,         // A given into the die's VSSQ by them
    output real  vq,             // the die's VDDQ against the board's ground
    output real  vs,             // the die's VSSQ against the board's ground
    output real  i_aggr          // the aggressors' current from the die's VDDQ
);

  localparam int NFINE = 8192, NTICK = 8192;  // table sizes, at most

  zq_aggr #(.PARAM_FILE(PARAM_FILE)) u_aggr ();
  zq_leg #(.SIDE("pu"), .PARAM_FILE(PARAM_FILE)) u_lpu ();
  zq_leg #(.SIDE("pd"), .PARAM_FILE(PARAM_FILE)) u_lpd ();

  real vb, l_h, rl, cd, rd, n_drv, n_legs, r_load, c_pad;
  logic [5:0] code_pu, code_pd;
  real h, lh, a, gd, cp, gl;
  real ilq, ils, vc, vp, w, nq, ns, ia;    // circuit state, ia the aggressors' supply current
  real s_tab[0:NFINE-1];                   // the aggressors' share over one period, fine steps
  real vq_tab[0:NTICK-1], vs_tab[0:NTICK-1], ia_tab[0:NTICK-1];  // one period, per tick
  int  n_fine, n_tick, per_tick, j;
  bit  on_now;
  real phase_now, bounce_pp_mv, droop_pp_mv;
  int  periods;                            // periods stepped to reach the steady state
  localparam real SETTLE_PS = 60 * 127 * 125.0;  // a burst of 2 UI settles over the same time as PRBS7

  initial begin : read_params
    string path;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    vb = model_param::get("zq_pkg", path, "vddq");
    l_h = model_param::get("zq_pkg", path, "pkg_l_h");
    rl = model_param::get("zq_pkg", path, "pkg_r_ohm");
    cd = model_param::get("zq_pkg", path, "pkg_cdie_f");
    rd = model_param::get("zq_pkg", path, "pkg_rdie_ohm");
    n_drv = model_param::get("zq_pkg", path, "aggr_n");
    n_legs = model_param::get("zq_pkg", path, "aggr_legs");
    code_pu = $rtoi(model_param::get("zq_pkg", path, "aggr_code_pu"));
    code_pd = $rtoi(model_param::get("zq_pkg", path, "aggr_code_pd"));
    r_load = model_param::get("zq_pkg", path, "aggr_rload_ohm");
    c_pad = model_param::get("zq_pkg", path, "aggr_cpad_f");
    if (vb <= 0.0 || l_h <= 0.0 || rl <= 0.0 || cd <= 0.0 || rd < 0.0 || n_drv < 0.0 || n_legs < 0.0 ||
        r_load <= 0.0 || c_pad < 0.0)
      $fatal(1, "zq_pkg: %s: a package or aggressor value is out of range", path);
    h = FINE_PS * 1e-12;
    lh = l_h / h;
    a = lh + rl;
    gd = 1.0 / (rd + h / cd);
    cp = n_drv * c_pad / h;
    gl = n_drv / r_load;
    #0;  // zq_aggr has read its pattern, zq_afe its plusargs
    n_fine = $rtoi(u_aggr.period_ps() / FINE_PS + 0.5);
    n_tick = $rtoi(u_aggr.period_ps() / DT_PS + 0.5);
    per_tick = $rtoi(DT_PS / FINE_PS + 0.5);
    if (n_fine * FINE_PS != u_aggr.period_ps() || n_tick * DT_PS != u_aggr.period_ps() || n_fine > NFINE ||
        n_tick > NTICK || per_tick * n_tick != n_fine)
      $fatal(1, "zq_pkg: the pattern's period %g ps is not whole steps of %g ps and ticks of %g ps (or too many)",
             u_aggr.period_ps(), FINE_PS, DT_PS);
    steady(aggr_on, aggr_phase_ui);
    j = 0;
    vq = vq_tab[n_tick - 1]; vs = vs_tab[n_tick - 1]; i_aggr = ia_tab[n_tick - 1];
  end

  // One backward-Euler step with the aggressors' share sh; lhx, gdx, cpx are L/h, the decap's and the
  // pad's conductances (all 0 for the DC solution).
  task automatic step(input real sh, input real lhx, input real gdx, input real cpx);
    real ax, k, iu0, gu, id0, gdd, x0, b, a22, a33, r1, r2, r3, m11, m12, m21, m22, q1, q2, det, id;
    ax = lhx + rl;
    k = n_drv * n_legs;
    // the legs at the last step: Iu = iu0 + gu (vp - vp'), Id = id0 + gdd (vp - vs - x0)
    iu0 = k * sh * u_lpu.current(code_pu, vb - vp);
    gu = -k * sh * u_lpu.slope(code_pu, vb - vp);
    x0 = vp - ns;
    id0 = k * (1.0 - sh) * u_lpd.current(code_pd, x0);
    gdd = k * (1.0 - sh) * u_lpd.slope(code_pd, x0);
    b = gdd + cpx;
    a22 = 1.0 / ax + gdx + b;
    a33 = -gu + b + gl;
    r1 = (lhx * ilq + vb) / ax + gdx * vc - iu0 + gu * vp;
    r2 = lhx * ils / ax - gdx * vc + id0 - gdd * x0 - cpx * w;
    r3 = iu0 - gu * vp - id0 + gdd * x0 + cpx * w;
    // vp = (r3 + b vs) / a33 into the first two equations
    m11 = 1.0 / ax + gdx;
    m12 = -gdx + gu * b / a33;
    m21 = -gdx;
    m22 = a22 - b * b / a33;
    q1 = r1 - gu * r3 / a33;
    q2 = r2 + b * r3 / a33;
    det = m11 * m22 - m12 * m21;
    nq = (q1 * m22 - m12 * q2) / det;
    ns = (m11 * q2 - m21 * q1) / det;
    ia = iu0 + gu * ((r3 + b * ns) / a33 - vp);
    vp = (r3 + b * ns) / a33;
    ilq = (lhx * ilq + vb - nq) / ax;
    ils = (lhx * ils - ns) / ax;
    id = gdx * (nq - ns - vc);
    vc = vc + h * id / cd;
    w = vp - ns;
  endtask

  // The periodic steady state for the knobs on and phase: fills the tables.
  task automatic steady(input bit on, input real phase);
    real mean, last[0:NFINE-1], change, sq, ss, si, bmax, bmin, dmax, dmin;
    int i, k;
    mean = 0.0;
    for (i = 0; i < n_fine; i++) begin
      s_tab[i] = on ? u_aggr.share((i + 1) * FINE_PS, phase) : 0.0;
      mean += s_tab[i];
    end
    mean = mean / n_fine;
    // DC at the mean share: Newton steps from an idle die
    ilq = 0.0; ils = 0.0; vc = 0.0; w = 0.0; vp = 0.0; ns = 0.0;
    for (i = 0; i < 20; i++) step(mean, 0.0, 0.0, 0.0);
    ilq = (vb - nq) / rl;
    ils = -ns / rl;
    vc = nq - ns;
    w = vp - ns;
    for (i = 0; i < n_fine; i++) last[i] = 1e9;
    periods = 0;
    change = 1.0;
    while (change > 1e-6) begin
      if (periods * u_aggr.period_ps() >= SETTLE_PS)
        $fatal(1, "zq_pkg: no periodic steady state after %0d periods (change %g V)", periods, change);
      change = 0.0;
      for (i = 0; i < n_fine; i++) begin
        step(s_tab[i], lh, gd, cp);
        if ($abs(nq - last[i]) > change) change = $abs(nq - last[i]);
        last[i] = nq;
      end
      periods++;
    end
    // one more period into the tables
    bmax = -1e9; bmin = 1e9; dmax = -1e9; dmin = 1e9;
    for (k = 0; k < n_tick; k++) begin
      sq = 0.0; ss = 0.0; si = 0.0;
      for (i = 0; i < per_tick; i++) begin
        step(s_tab[k * per_tick + i], lh, gd, cp);
        sq += nq; ss += ns;
        si += ia;
        if (nq - ns > bmax) bmax = nq - ns;
        if (nq - ns < bmin) bmin = nq - ns;
        if (nq > dmax) dmax = nq;
        if (nq < dmin) dmin = nq;
      end
      vq_tab[k] = sq / per_tick;
      vs_tab[k] = ss / per_tick;
      ia_tab[k] = si / per_tick;
    end
    bounce_pp_mv = 1e3 * (bmax - bmin);
    droop_pp_mv = 1e3 * (dmax - dmin);
    on_now = on;
    phase_now = phase;
  endtask

  always @(posedge tick) begin
    if (aggr_on != on_now || aggr_phase_ui != phase_now) steady(aggr_on, aggr_phase_ui);
    // entry j holds the tick that ends now: ((j) DT, (j + 1) DT] within the period
    vq <= vq_tab[j] - rl * iq_ext;
    vs <= vs_tab[j] + rl * is_ext;
    i_aggr <= ia_tab[j];
    j = (j + 1 == n_tick) ? 0 : j + 1;
  end

endmodule
