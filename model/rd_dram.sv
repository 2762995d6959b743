// rd_dram: the bench DRAM's side of the read and write bursts of one byte, as the controller's pads see
// them (bench only: the DRAM is not IP). Times in ns, UI = 125 ps.
//
// Read (rd_cmd high at a rising clock edge t_rd; t0 = t_rd + L_G, rd_gate's UI 0). DQS_t, the lines'
// differential state as dqs_rx resolves it, for a burst whose first toggling edge is at UI e:
//     released lines         before e - 4 and from e + NE + 4: each UI, with probability noise_p, a
//                            toggle of 0.3 UI (crosstalk on undriven lines, DR-8)
//     static preamble        [e - 4, e), driven low
//     toggling edges         k = 0 .. NE - 1 at t0 + (e + k) UI + j_k, rising for even k
//                            (NE = PRE_TOG + 16 BURST + POST_TOG: 4 UI toggling preamble, burst, 8 UI postamble)
//     static postamble       to e + NE + 4, driven low
// With n_bursts = 2 a second read follows back to back: its own static preamble starts gap_ui UIs of
// released lines after the first's static postamble ends (e2 = e + NE + 8 + gap_ui), with the next
// BURST words of the same source.
// DQ of bit b, edge-aligned with the strobe, skewed by skew_ui[b]: bit i of a burst lies between
//     boundary i at  t0 + (e + PRE_TOG + skew_ui[b] + i) UI + jd_{b,i}
// and boundary i + 1, the line low (terminated) outside the burst; dq[b] is the line's crossing of vref.
// Jitter (stated, not measured): j_k random, DQS_RJ_PS rms, on each strobe edge; jd random, DQ_RJ_PS rms,
// plus DQ_DJ_PS peak-to-peak uniform (intersymbol interference and crosstalk as a bounded spread), on each
// DQ boundary. The burst's bits by rd_mode: 0 the known word KWORD in each word, 1 the bit's PRBS7
// (x^7 + x^6 + 1 as rtl/prbs7.sv, running on from burst to burst), 2 what the last write stored.
//
// Write (wr_cmd high at a rising edge). The DRAM captures bit i of each DQ lane on write-DQS edge i. With
// write DQS launched n = wdq_launch - wdqs_launch UIs early and trimmed by its delay line at code t, the
// capturing edge sits at
//     p = wr_off_ui - n + (path(t) - path(0)) / UI + j / UI        (UI, within DQ's bit i when 0 <= p < 1)
// from the start of bit i, path() the delay line's measured delay per code (the parameter file's path_ps, whose
// steps are the delay line's), wr_off_ui the write-DQS path's lead or lag against DQ at n = 0, t = 0
// (placed by the bench), j random (DQS_RJ_PS rms). With q = floor(p) and f = p - q, the DRAM stores, when
// WR_SU_UI <= f <= 1 - WR_HD_UI (its set-up and hold, stated), the burst shifted by q (bit i of the store is
// burst bit i + q, 0 beyond the burst); otherwise, random bits.

`timescale 1ns / 1ps

module rd_dram #(
    parameter int          NB         = 8,
    parameter int          BURST      = 2,
    parameter int          PRE_TOG    = 4,
    parameter int          POST_TOG   = 8,
    parameter logic [15:0] KWORD      = 16'h3A17,
    parameter real         UI_NS      = 0.125,
    parameter real         DQS_RJ_PS  = 1.5,    // stated: strobe edge jitter, rms
    parameter real         DQ_RJ_PS   = 1.5,    // stated: DQ boundary jitter, rms
    parameter real         DQ_DJ_PS   = 8.0,    // stated: DQ boundary spread, peak to peak
    parameter real         WR_SU_UI   = 0.15,   // stated: the DRAM's write set-up
    parameter real         WR_HD_UI   = 0.15,   // stated: its hold
    parameter string       PARAM_FILE = "rd_model.txt"
) (
    input  logic                clk,
    input  logic                rd_cmd,
    input  logic [1:0]          rd_mode,
    input  real                 t0_ns,       // rd_gate's UI 0 of this read
    input  logic                wr_cmd,
    input  logic [15:0]         wr_word,
    input  logic [2:0]          wdqs_launch,
    input  logic [2:0]          wdq_launch,
    input  logic [5:0]          wdqs_trim,
    output logic                dqs_t,
    output logic [NB-1:0]       dq
);

  localparam int NE = PRE_TOG + 16 * BURST + POST_TOG;
  localparam int NBIT = 16 * BURST;

  // ---- the case, placed by the bench ----
  real e_ui = 60.0;        // first toggling edge, UI from t0
  real skew_ui[NB];        // DQ against DQS per bit
  real noise_p = 0.0;      // toggle probability a UI on released lines
  real wr_off_ui = 0.0;    // write DQS against DQ at launch 0, trim 0
  int  n_bursts = 1;       // reads a command sends: 1, or 2 back to back
  real gap_ui = 0.0;       // released lines between two back-to-back reads

  real path_ps[64];
  logic [NBIT-1:0] burst[NB], burst2[NB];
  logic [NBIT-1:0] wmem[NB];
  logic [6:0]      pstate[NB];
  logic [31:0]     rs = 32'h1B87_3593;   // random bits: xorshift32, fixed seed

  initial begin
    string path;
    path = model_param::path_of(PARAM_FILE, "rd_model");
    for (int c = 0; c < 64; c++) path_ps[c] = model_param::get("rd_dram", path, "path_ps", c);
    for (int b = 0; b < NB; b++) begin
      skew_ui[b] = 0.0;
      wmem[b]    = '0;
      pstate[b]  = 7'h7F ^ 7'(b * 9 + 1);
    end
    dqs_t = 1'b0;
    dq    = '0;
  end

  task automatic rnd(output logic [31:0] r);
    rs = rs ^ (rs << 13);
    rs = rs ^ (rs >> 17);
    rs = rs ^ (rs << 5);
    r  = rs;
  endtask

  task automatic uniform(output real u);   // (0, 1)
    logic [31:0] r;
    rnd(r);
    u = (real'(r[31:8]) + 0.5) / 16777216.0;
  endtask

  task automatic gauss(output real g);     // Box-Muller
    real u1, u2;
    uniform(u1);
    uniform(u2);
    g = $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307 * u2);
  endtask

  function automatic logic [NBIT-1:0] prbs_burst(input int b);
    logic [NBIT-1:0] w;
    for (int k = 0; k < NBIT; k++) begin
      w[k] = pstate[b][6] ^ pstate[b][5];
      pstate[b] = {pstate[b][5:0], w[k]};
    end
    return w;
  endfunction

  // ---- read: schedule the strobe and the data at the command ----
  event go;   // the read's processes read t0_ns 1 ps later, once rd_gate has set it in this time step

  always @(posedge clk) begin
    if (rd_cmd === 1'b1) begin
      for (int b = 0; b < NB; b++)
        case (rd_mode)
          2'd0:    burst[b] = {BURST{KWORD}};
          2'd1:    burst[b] = prbs_burst(b);
          default: burst[b] = wmem[b];
        endcase
      for (int b = 0; b < NB; b++)
        case (rd_mode)
          2'd0:    burst2[b] = {BURST{KWORD}};
          2'd1:    burst2[b] = (n_bursts == 2) ? prbs_burst(b) : '0;
          default: burst2[b] = wmem[b];
        endcase
      -> go;
    end
  end

  // the strobe and the released lines
  task automatic released(input real start, input int from_ui, input int to_ui);
    real u;
    for (int k = from_ui; k < to_ui; k++) begin
      uniform(u);
      if (u < noise_p) begin
        #(start + (k + 0.35) * UI_NS - $realtime) dqs_t = 1'b1;
        #(0.3 * UI_NS) dqs_t = 1'b0;
      end
    end
  endtask

  always @(go) begin : strobe
    real t, g, start, e;
    #0.001;
    start = t0_ns;
    released(start, 0, $rtoi($floor(e_ui)) - 4);
    for (int n = 0; n < n_bursts; n++) begin
      e = e_ui + n * (NE + 8 + gap_ui);
      for (int k = 0; k < NE; k++) begin
        gauss(g);
        t = start + (e + k) * UI_NS + g * DQS_RJ_PS * 1e-3;
        #(t - $realtime) dqs_t = (k % 2 == 0);
      end
      // to the next read's static preamble, or to the end of the gate stream
      released(start, $rtoi($ceil(e)) + NE + 5,
               (n + 1 < n_bursts) ? $rtoi($floor(e + NE + 8 + gap_ui)) - 4 : 256 + 8);
    end
  end

  // DQ of each bit
  for (genvar gb = 0; gb < NB; gb++) begin : g_dq
    always @(go) begin : line
      real t, g, u, start;
      logic v, prev;
      #0.001;
      start = t0_ns;
      prev = 1'b0;
      for (int n = 0; n < n_bursts; n++)
        for (int i = 0; i <= NBIT; i++) begin
          v = (i == NBIT) ? 1'b0 : (n == 0 ? burst[gb][i] : burst2[gb][i]);
          gauss(g);
          uniform(u);
          if (v != prev) begin
            t = start + (e_ui + n * (NE + 8 + gap_ui) + PRE_TOG + skew_ui[gb] + i) * UI_NS +
                (g * DQ_RJ_PS + (u - 0.5) * DQ_DJ_PS) * 1e-3;
            if (t > $realtime) #(t - $realtime);
            dq[gb] = v;
            prev = v;
          end
        end
    end
  end

  // ---- write: what the DRAM stores ----
  always @(posedge clk) begin
    if (wr_cmd === 1'b1) begin : capture
      real p, f, g;
      int q;
      logic [NBIT-1:0] sent;
      logic [31:0] r;
      gauss(g);
      p = wr_off_ui - (int'(wdq_launch) - int'(wdqs_launch)) +
          (path_ps[wdqs_trim] - path_ps[0]) / (UI_NS * 1000.0) + g * DQS_RJ_PS * 1e-3 / UI_NS;
      q = $floor(p);
      f = p - q;
      sent = {BURST{wr_word}};
      for (int b = 0; b < NB; b++) begin
        if (f >= WR_SU_UI && f <= 1.0 - WR_HD_UI) begin
          for (int i = 0; i < NBIT; i++) wmem[b][i] = (i + q >= 0 && i + q < NBIT) ? sent[i + q] : 1'b0;
        end else begin
          rnd(r);
          wmem[b] = NBIT'({r, r});
        end
      end
    end
  end

endmodule
