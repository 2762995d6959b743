// wr_dram: the DRAM's pads at the far end of the write model's channel (bench/dram.sp while it writes
// nothing: each line's 40 ohm ODT to the DRAM's ground, the board's). The termination sits inside the
// channel's measured responses (wr_chan: tb/wrmodel_chan.sp loads every far end with this 40 ohm, the
// DRAM's calibrated ODT, not spread by the corner), so the pad's voltage is wr_chan's v_far, against the
// board's ground; the DRAM's 200 fF of pad and ESD are chan3's far-end pads. The receiver compares it with
// VDDQ/4 of the DRAM's quiet VDDQ (lofzq/wr_model.py measures the eye at that threshold).
//
// This block writes the pads' waves, from step wr_rec_step on, into the file FAR_FILE in the run's folder
// in ngspice's wrdata form (lofzq.waves.read_wrdata reads it): a header 'time far0 far1 ... vq vs', then
// one row a step: the time (s), each lane's far-end voltage (V; 0 for a lane off the coupled lines), and
// the die's VDDQ and VSSQ against the board's ground (V): record(k, vq, vs) writes step k at time k h, with
// the far ends in v (set by wrmodel_top from wr_chan).

`timescale 1ps / 1fs

module wr_dram #(
    parameter     PARAM_FILE = "wr_model.txt",
    parameter     FAR_FILE = "wr_far.txt",
    parameter int NMAX = 16
) ();

  real v[0:NMAX-1];   // V, each lane's far end this step

  int  fd = 0, n_lanes, rec_step, rows = 0;
  real h;

  initial begin : read_params
    string path;
    path = model_param::path_of(PARAM_FILE, "zq_model");
    n_lanes = $rtoi(model_param::get("wr_dram", path, "wr_n_lanes"));
    h = model_param::get("wr_dram", path, "wr_step_ps");
    rec_step = $rtoi(model_param::get("wr_dram", path, "wr_rec_step"));
    fd = $fopen(FAR_FILE, "w");
    if (fd == 0) $fatal(1, "wr_dram: cannot write %s", FAR_FILE);
    $fwrite(fd, "time");
    for (int l = 0; l < n_lanes; l++) $fwrite(fd, " far%0d", l);
    $fwrite(fd, " vq vs\n");
  end

  function automatic void record(input int k, input real vq, input real vs);
    if (k < rec_step) return;
    $fwrite(fd, "%.6e", k * h * 1e-12);
    for (int l = 0; l < n_lanes; l++) $fwrite(fd, " %.9e", v[l]);
    $fwrite(fd, " %.9e %.9e\n", vq, vs);
    rows++;
  endfunction

  function automatic int close();
    $fclose(fd);
    return rows;
  endfunction

endmodule
