// wrmodel_top: one run of the write model (model/wr_*.sv) for the benches blocks and lane, through
// lofzq/wr_model.py, which writes the parameter file and compiles this top with the model:
//
//   compiled by Verilator (--binary --timing --top-module wrmodel_top) from model/model_param.sv,
//   model/zq_leg.sv, model/wr_*.sv and this file; run as Vwrmodel_top +zq_model=wr_model.txt
//
// Each block reads its parameters at time 0; at 1 ps this top runs wr_n_steps steps of h (wr_step_ps),
// step k standing for the time k h. In each step the drivers (wr_drv) and the package (wr_pkg) are solved
// together: the drivers at the die's VSSQ of the last trial, the package with their currents linearised in
// it, until it moves by less than 0.1 uV (at most 30 trials, else the run stops); then the package takes
// the step, the channel (wr_chan) takes the drivers' currents and gives the far ends and the next step's
// history, and the DRAM's pads (wr_dram) are written to wr_far.txt. At the end it prints, one
// 'name = number' a line:
//   steps, lanes            steps run and lanes in the model
//   rows                    rows written to wr_far.txt
//   trials                  the most trials that a step took
//   bounce_mv, droop_mv     peak-to-peak of the die's VDDQ - VSSQ and of its VDDQ, from wr_rec_step on
//   model_done              1: the last line; a run without it did not end normally

`timescale 1ps / 1fs

module wrmodel_top;

  localparam int NMAX = 16;
  localparam PARAM_FILE = "wr_model.txt";

  wr_drv #(.PARAM_FILE(PARAM_FILE), .NMAX(NMAX)) u_drv ();
  wr_chan #(.PARAM_FILE(PARAM_FILE), .NMAX(NMAX)) u_chan ();
  wr_pkg #(.PARAM_FILE(PARAM_FILE)) u_pkg ();
  wr_dram #(.PARAM_FILE(PARAM_FILE), .NMAX(NMAX)) u_dram ();

  initial begin : run
    string path;
    int n_steps, n_lanes, rows, k, l, it, most;
    real h, vs0, nq, ns;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    n_steps = $rtoi(model_param::get("wrmodel_top", path, "wr_n_steps"));
    n_lanes = $rtoi(model_param::get("wrmodel_top", path, "wr_n_lanes"));
    h = model_param::get("wrmodel_top", path, "wr_step_ps");
    if (n_steps < 1 || h <= 0.0) $fatal(1, "wrmodel_top: %s: %0d steps of %g ps", path, n_steps, h);
    #1;  // every block has read its parameters
    most = 0;
    for (k = 0; k < n_steps; k++) begin
      for (l = 0; l < n_lanes; l++) begin
        u_drv.a0[l] = u_chan.a0[l];
        u_drv.hist[l] = u_chan.hist[l];
      end
      vs0 = u_pkg.vs;
      for (it = 1; it <= 31; it++) begin
        if (it == 31) $fatal(1, "wrmodel_top: step %0d: the drivers and the package found no common VSSQ", k);
        u_drv.drive(k, vs0);
        u_pkg.trial(u_drv.iq, u_drv.gq, u_drv.is_, u_drv.gs, vs0, nq, ns);
        if (ns - vs0 < 1e-7 && ns - vs0 > -1e-7) break;
        vs0 = ns;
      end
      if (it > most) most = it;
      u_pkg.commit(u_drv.iq, u_drv.is_);
      for (l = 0; l < n_lanes; l++) u_chan.i_in[l] = u_drv.i_pad[l];
      u_chan.advance();
      for (l = 0; l < n_lanes; l++) u_dram.v[l] = u_chan.v_far[l];
      u_dram.record(k, u_pkg.vq, u_pkg.vs);
    end
    rows = u_dram.close();
    $display("steps = %0d", n_steps);
    $display("lanes = %0d", n_lanes);
    $display("rows = %0d", rows);
    $display("trials = %0d", most);
    $display("bounce_mv = %.6g", u_pkg.bounce_pp_mv);
    $display("droop_mv = %.6g", u_pkg.droop_pp_mv);
    $display("model_done = 1");
    $finish;
  end

endmodule
