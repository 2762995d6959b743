// wr_chan: the write channel of the model: bench/chan3.sp's coupled lines (and, for lanes that stand for
// drivers on a plain load, that load) as convolutions of the pads' currents with step responses measured
// at the corner, loaded at the far end by the DRAM's termination (wr_dram).
//
// Measured by tb/wrmodel_chan.sp (bench/chan3.sp at the corner, its far ends on the DRAM's 40 ohm, its
// near ends open but for a 1 mA current step into line 1 or line 2): Zij(t), the near end of line i, and
// Tij(t), the far end of line i, for the step into the near end of line j (ohm = V per A). lofzq/wr_model.py
// turns each into the kernel of the model's step h, with the current held over each step ((k-1) h, k h]:
//   a[j] = S((j + 1) h) - S(j h),  j = 0 .. L-1            (S the step response, S(0) = 0)
//   a[j] = A r^(j - L),            j >= L                   (the tail: A = (S_dc - S(L h)) (1 - r), so that
//                                                            the kernel sums to the DC value S_dc of .op)
//   v[k] = sum over j of a[j] i[k - j]
// The tail is one state a kernel: tail[k] = r tail[k-1] + A i[k-L]. Names: zn_11, zn_21, zn_31, zn_12,
// zn_22 (near end) and zf_11, zf_21, zf_31, zf_12, zf_22 (far end), each with _tail_a and _tail_r; zn_00
// is the plain load of a lane off the coupled lines (40 ohm and the pad's 200 fF x cfac, computed).
//
// Lanes: lane_line = 1 for a lane on the coupled lines (these lie side by side in lane order), 0 for one
// on its plain load (no far end). On the lines, a lane at either end of the row is chan3's line 1 (or 3),
// every other lane its line 2. For lane l and a lane m at distance d along the row:
//   d = 0: Z11 at an end, Z22 inside;  d = 1: Z12 at an end, Z21 inside;  d = 2: Z31;  d > 2: nothing
// and the same with T at the far end. With three lanes that is chan3 itself; with more, each lane sees its
// two neighbours as chan3's middle line sees lines 1 and 3, and the next two as line 3 sees line 1: the
// couplings that a row of sixteen lines has beyond the three-line structure are left out.
//
// Each step k the drivers (wr_drv) solve v = a0 i + hist at their pads; then advance() takes their
// currents i[k] (i_in, set by wrmodel_top), gives the far ends v_far[k] and the next step's hist. A neighbour's current enters a lane's hist through its kernel's first term a[0] one step late
// (the near-end coupling over one step is a few per cent of a lane's own a[0]).

`timescale 1ps / 1fs

module wr_chan #(
    parameter     PARAM_FILE = "wr_model.txt",
    parameter int NMAX = 16,    // lanes at most
    parameter int LMAX = 1024   // kernel taps at most
) ();

  real i_in[0:NMAX-1];     // A, this step's current into each near end (from wr_drv)
  real a0[0:NMAX-1];       // ohm, each lane's own near-end a[0]
  real hist[0:NMAX-1];     // V, each near end's voltage next step from the currents so far
  real v_far[0:NMAX-1];    // V, each far end (lanes on the lines; 0 for the others)

  localparam int NK = 11;  // kernels: 0..4 zn_11 zn_21 zn_31 zn_12 zn_22, 5 zn_00, 6..10 zf_11 .. zf_22
  localparam int NP = 5 * NMAX;  // (lane, source) pairs at most

  int  n_lanes, n_taps, n_pairs;
  real ker[0:NK-1][0:LMAX-1];
  real tail_a[0:NK-1], tail_r[0:NK-1];
  real ibuf[0:NMAX-1][0:LMAX-1];
  // pair p: lane p_dst reads source p_src through near kernel p_kn and far kernel p_kf (-1: none)
  int  p_dst[0:NP-1], p_src[0:NP-1], p_kn[0:NP-1], p_kf[0:NP-1];
  real tn[0:NP-1], tf[0:NP-1];   // the pairs' tail states (near, far)
  int  step = 0;

  function automatic string kname(input int k);
    case (k)
      0: return "zn_11";
      1: return "zn_21";
      2: return "zn_31";
      3: return "zn_12";
      4: return "zn_22";
      5: return "zn_00";
      6: return "zf_11";
      7: return "zf_21";
      8: return "zf_31";
      9: return "zf_12";
      default: return "zf_22";
    endcase
  endfunction

  initial begin : read_params
    string path;
    int k, j, l, m, n, pos[0:NMAX-1], n_line, d;
    bit on_line[0:NMAX-1], at_end;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    n_lanes = $rtoi(model_param::get("wr_chan", path, "wr_n_lanes"));
    if (n_lanes < 1 || n_lanes > NMAX) $fatal(1, "wr_chan: %s: %0d lanes, 1 to %0d", path, n_lanes, NMAX);
    n_taps = model_param::count("wr_chan", path, "zn_00");
    if (n_taps < 2 || n_taps > LMAX) $fatal(1, "wr_chan: %s: kernels of %0d taps (2 to %0d)", path, n_taps, LMAX);
    for (k = 0; k < NK; k++) begin
      n = model_param::count("wr_chan", path, kname(k));
      if (n != n_taps) $fatal(1, "wr_chan: %s: %s has %0d taps, zn_00 %0d", path, kname(k), n, n_taps);
      for (j = 0; j < n_taps; j++) ker[k][j] = model_param::get("wr_chan", path, kname(k), j);
      tail_a[k] = model_param::get("wr_chan", path, {kname(k), "_tail_a"});
      tail_r[k] = model_param::get("wr_chan", path, {kname(k), "_tail_r"});
      if (tail_r[k] < 0.0 || tail_r[k] >= 1.0)
        $fatal(1, "wr_chan: %s: %s_tail_r = %g is not in 0..1", path, kname(k), tail_r[k]);
    end
    n_line = 0;
    for (l = 0; l < n_lanes; l++) begin
      on_line[l] = model_param::get("wr_chan", path, "lane_line", l) != 0.0;
      pos[l] = on_line[l] ? n_line : -1;
      if (on_line[l]) n_line++;
    end
    n_pairs = 0;
    for (l = 0; l < n_lanes; l++) begin
      if (!on_line[l]) begin
        p_dst[n_pairs] = l; p_src[n_pairs] = l; p_kn[n_pairs] = 5; p_kf[n_pairs] = -1;
        n_pairs++;
        continue;
      end
      at_end = pos[l] == 0 || pos[l] == n_line - 1;
      for (m = 0; m < n_lanes; m++) begin
        if (!on_line[m]) continue;
        d = pos[l] > pos[m] ? pos[l] - pos[m] : pos[m] - pos[l];
        if (d > 2) continue;
        p_dst[n_pairs] = l;
        p_src[n_pairs] = m;
        p_kn[n_pairs] = d == 0 ? (at_end ? 0 : 4) : d == 1 ? (at_end ? 3 : 1) : 2;
        p_kf[n_pairs] = p_kn[n_pairs] + 6;
        n_pairs++;
      end
    end
    for (k = 0; k < n_pairs; k++) begin
      tn[k] = 0.0;
      tf[k] = 0.0;
    end
    for (l = 0; l < NMAX; l++) begin
      for (j = 0; j < LMAX; j++) ibuf[l][j] = 0.0;
      a0[l] = 0.0;
      hist[l] = 0.0;
      v_far[l] = 0.0;
      i_in[l] = 0.0;
    end
    for (k = 0; k < n_pairs; k++) if (p_dst[k] == p_src[k]) a0[p_dst[k]] = ker[p_kn[k]][0];
  end

  function automatic void advance();
    int k, j, l, m, kn, kf, now, next, idx;
    real vf[0:NMAX-1], hn[0:NMAX-1], acc;
    now = step % n_taps;
    next = (step + 1) % n_taps;
    // the far ends' tails take i[k - L], still in the buffer at this step's place
    for (k = 0; k < n_pairs; k++)
      if (p_kf[k] >= 0) tf[k] = tail_r[p_kf[k]] * tf[k] + tail_a[p_kf[k]] * ibuf[p_src[k]][now];
    for (l = 0; l < n_lanes; l++) begin
      ibuf[l][now] = i_in[l];
      vf[l] = 0.0;
      hn[l] = 0.0;
    end
    for (k = 0; k < n_pairs; k++) begin
      l = p_dst[k];
      m = p_src[k];
      kn = p_kn[k];
      kf = p_kf[k];
      // far end at this step: taps 0 .. L-1 over i[k], i[k-1], ...
      if (kf >= 0) begin
        acc = tf[k];
        idx = now;
        for (j = 0; j < n_taps; j++) begin
          acc += ker[kf][j] * ibuf[m][idx];
          idx = idx == 0 ? n_taps - 1 : idx - 1;
        end
        vf[l] += acc;
      end
      // near end next step: taps 1 .. L-1 over i[k], i[k-1], ...; a neighbour's tap 0 over i[k]
      tn[k] = tail_r[kn] * tn[k] + tail_a[kn] * ibuf[m][next];
      acc = tn[k];
      if (m != l) acc += ker[kn][0] * ibuf[m][now];
      idx = now;
      for (j = 1; j < n_taps; j++) begin
        acc += ker[kn][j] * ibuf[m][idx];
        idx = idx == 0 ? n_taps - 1 : idx - 1;
      end
      hn[l] += acc;
    end
    for (l = 0; l < n_lanes; l++) begin
      v_far[l] = vf[l];
      hist[l] = hn[l];
    end
    step++;
  endfunction

endmodule
