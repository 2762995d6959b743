// train: the training sequencer of one byte (8 DQ bits and one DQS pair) on the 500 MHz word clock. A
// pulse on start runs four steps: the read gate's opening and closing UIs from the count of strobe edges
// that pass it, each bit's whole-UI deser offset from a known word read at probe codes across the delay
// line, each bit's read delay code at the centre of its PRBS pass window, and write DQS's launch and trim
// by writing the known word and reading it back. While busy the setting ports drive the byte's lane
// (changed only between reads, with the gate closed); when done rises they hold the results.

`timescale 1ns / 1ps

module train #(
    parameter int          NB        = 8,           // DQ bits of the byte
    parameter int          BURST     = 2,           // words per bit in a read or write burst
    parameter int          PRE_TOG   = 4,           // read DQS toggling preamble, UI
    parameter int          POST_TOG  = 8,           // read DQS toggling postamble, UI
    parameter logic [15:0] KWORD     = 16'h3A17,    // known word: no nonzero rotation maps it onto itself
    parameter int          GWORDS    = 16,          // gate stream words a read (UIs 0 .. 16*GWORDS-1)
    parameter int          GA_REPS   = 3,           // reads per position in the coarse gate sweep
    parameter int          GTRIES    = 4,           // coarse runs tried before the gate step fails
    parameter int          GCHK      = 4,           // reads of the final gate check
    parameter int          NSCAN     = 17,          // probe codes of the offset scan (scan_code), 1..17
    parameter int          NW        = 16,          // words compared per delay code (PRBS)
    parameter int          MAXR      = 16,          // reads per delay code at most
    parameter int          NL        = 4,           // write-DQS launches tried: 0 .. NL-1 UI early
    parameter int          WDQ_SHIFT = 3,           // ser16to8 shift of the DQ lanes in write training
    parameter int          WAIT_MAX  = 40,          // clocks after a read's gate stream before it ends
    parameter int          WR_GAP    = 4            // clocks between a write and its read-back
) (
    input  logic                 clk,
    input  logic                 rst_n,            // asynchronous, active low
    input  logic                 start,            // pulse: run the training
    output logic                 busy,
    output logic                 done,             // the training has ended (passed or not)
    output logic                 res_load,         // one clock at the end: results stand on the ports
    output logic [3:0]           step_done,        // 0 gate, 1 offsets, 2 centring, 3 write DQS
    output logic [3:0]           step_fail,
    output logic                 timeout,          // a read had no answer: the step failed, training ended
    output logic [NB-1:0]        off_fail,         // no whole-UI offset found for the bit
    output logic [NB-1:0]        win_flag,         // the bit's read pass window is empty or not one run
    output logic [NB-1:0]        win_edge,         // the bit's window reaches code 0 or 63
    output logic                 wr_edge,          // the write-DQS trim window reaches code 0 or 63
    // read path
    output logic                 rd_cmd,
    output logic [1:0]           rd_mode,          // 0 known word, 1 PRBS7, 2 last write
    output logic [15:0]          gate_word,        // gate enable, 16 UIs a clock, bit 0 first
    input  logic                 gate_edges_valid,
    input  logic [6:0]           gate_edges,       // read-DQS edges that passed the gate in the last read
    input  logic [NB-1:0]        rvalid,           // deser, per bit
    input  logic [NB-1:0][15:0]  rdata,
    output logic [NB-1:0]        chk_seed,         // prbs7 checker of each bit
    input  logic [NB-1:0]        chk_err_valid,
    input  logic [NB-1:0][4:0]   chk_err_word,
    // write path
    output logic                 wr_cmd,
    output logic [15:0]          wr_word,
    // settings in use while busy; results after done
    output logic [7:0]           gate_open,        // UI of the gate's opening, from the read command
    output logic [7:0]           gate_close,       // UI of its closing (first UI off)
    output logic [NB-1:0][5:0]   dq_dly,           // read delay code per bit
    output logic [NB-1:0][3:0]   dq_uioff,         // deser whole-UI offset per bit
    output logic [5:0]           wdqs_trim,        // write-DQS delay code
    output logic [2:0]           wdqs_launch,      // ser16to8 shift of write DQS
    output logic [2:0]           wdq_launch        // ser16to8 shift of the DQ lanes
);

  localparam int NE   = PRE_TOG + 16 * BURST + POST_TOG;  // toggling edges of a read strobe
  localparam int GW   = NE + 4;                           // coarse window length, UI
  localparam int GEND = 16 * GWORDS;                      // first UI after the gate stream
  localparam int BW   = $clog2(BURST + 1);
  localparam int NWW  = $clog2(NW + 1);

  typedef enum logic [3:0] {S_IDLE, S_RD, S_WAIT, S_GAP, S_EVAL, S_SEED, S_WR, S_WRGAP} state_t;
  typedef enum logic [2:0] {P_GA, P_GB, P_GC, P_GD, P_OFF, P_CEN, P_WR} phase_t;

  state_t st;
  phase_t ph;

  // ---- one read ----
  logic [8:0]          w_open, w_close;   // gate window of the read in progress
  logic [3:0]          wk;                // gate stream word
  logic [7:0]          waitc;
  logic                got;               // gate count received
  logic [6:0]          cnt;
  logic [NB-1:0][BW-1:0] wcnt;            // words received this read
  logic [NB-1:0]       wok;               // every word received equals KWORD
  logic [NB-1:0][NWW-1:0] cmpn;           // words compared at this code
  logic [NB-1:0]       cerr;              // an error at this code
  logic [1:0]          gap;

  // ---- gate step ----
  logic [8:0]          ga_g;              // coarse position
  logic [8:0]          run_start, run_end;
  logic [1:0]          run;               // passing positions in a row, saturating at 3
  logic [1:0]          rep;
  logic [2:0]          tries;
  logic [8:0]          gc_c;              // C of phase B
  logic [8:0]          gp;                // position swept in B and C
  logic [6:0]          walk;
  logic [2:0]          chkn;

  // ---- offset and centring steps ----
  logic [4:0]          scan_i;            // probe of the offset scan
  logic [3:0]          off_u;
  logic [NB-1:0]       found;
  logic [NB-1:0][5:0]  anchor;
  logic [NB-1:0][3:0]  offr;              // offset found per bit
  logic [6:0]          code;              // 0..64
  logic [4:0]          rr;
  logic [NB-1:0]       prevp;
  logic [NB-1:0][5:0]  rs;                // start of the run of passes in progress
  logic [NB-1:0]       have;              // a run has ended: lo..hi is the widest so far
  logic [NB-1:0][5:0]  lo, hi;
  logic [NB-1:0][6:0]  olen;              // width of the widest other run
  logic [NB-1:0]       act;               // bits taking part in the data steps

  // ---- write step ----
  logic [2:0]          wn;                // launch, UIs early
  logic [6:0]          wt;                // trim 0..64
  logic                wprev;
  logic [5:0]          wrs;               // start of the current run
  logic                wbest;
  logic [2:0]          wb_n;
  logic [5:0]          wb_lo, wb_hi;

  // ---- combinational views ----
  logic [NB-1:0]       allw;              // bit has all its words this read
  logic                anyw;              // some word arrived this read
  logic                rd_over;           // the read's answers are in
  logic                g_ok;              // gate count equals NE
  logic [NB-1:0]       rpass;             // known-word pass of this read, per bit
  logic [NB-1:0]       cdone;             // bit finished at this code
  logic [NB-1:0]       cpass;             // bit passes at this code
  logic                wpass;             // write read-back passes

  always_comb begin
    for (int b = 0; b < NB; b++) begin
      allw[b]  = (wcnt[b] == BW'(BURST));
      rpass[b] = allw[b] && wok[b];
      cdone[b] = !act[b] || cerr[b] || (cmpn[b] == NWW'(NW));
      cpass[b] = act[b] && !cerr[b] && (cmpn[b] == NWW'(NW));
    end
    anyw    = |wcnt;
    g_ok    = got && (cnt == 7'(NE));
    wpass   = ((rpass & act) == act) && (act != '0);
    rd_over = (ph <= P_GD) ? got : (&allw);
  end

  // gate stream and commands: decoded from the state
  always_comb begin
    gate_word = '0;
    if (st == S_RD) begin
      for (int i = 0; i < 16; i++) begin
        logic [8:0] pos;
        pos = {1'b0, wk, 4'(i)};
        gate_word[i] = (pos >= w_open) && (pos < w_close);
      end
    end
  end
  assign rd_cmd   = (st == S_RD) && (wk == 4'd0);
  assign wr_cmd   = (st == S_WR);
  assign wr_word  = KWORD;
  assign chk_seed = (st == S_SEED) ? act : '0;

  // next positions of the gate sweeps
  logic [8:0] ga_next;
  assign ga_next = ga_g + 9'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      st <= S_IDLE;  ph <= P_GA;
      busy <= 1'b0;  done <= 1'b0;  res_load <= 1'b0;
      step_done <= '0;  step_fail <= '0;  timeout <= 1'b0;
      off_fail <= '0;  win_flag <= '0;  win_edge <= '0;  wr_edge <= 1'b0;
      rd_mode <= 2'd0;
      gate_open <= '0;  gate_close <= '0;
      dq_dly <= '0;  dq_uioff <= '0;
      wdqs_trim <= '0;  wdqs_launch <= '0;  wdq_launch <= '0;
      w_open <= '0;  w_close <= '0;  wk <= '0;  waitc <= '0;  got <= 1'b0;  cnt <= '0;
      wcnt <= '0;  wok <= '0;  cmpn <= '0;  cerr <= '0;  gap <= '0;
      ga_g <= '0;  run_start <= '0;  run_end <= '0;  run <= '0;  rep <= '0;  tries <= '0;
      gc_c <= '0;  gp <= '0;  walk <= '0;  chkn <= '0;
      scan_i <= '0;  off_u <= '0;  found <= '0;  anchor <= '0;  offr <= '0;
      code <= '0;  rr <= '0;  prevp <= '0;  rs <= '0;  have <= '0;  lo <= '0;  hi <= '0;  olen <= '0;
      act <= '0;
      wn <= '0;  wt <= '0;  wprev <= 1'b0;  wrs <= '0;  wbest <= 1'b0;  wb_n <= '0;  wb_lo <= '0;
      wb_hi <= '0;
    end else begin
      res_load <= 1'b0;

      // answers of a read: taken from its first gate word to the end of its gap
      if (st == S_RD || st == S_WAIT || st == S_GAP) begin
        if (gate_edges_valid) begin
          got <= 1'b1;
          cnt <= gate_edges;
        end
        for (int b = 0; b < NB; b++) begin
          if (rvalid[b] && !(st == S_RD && wk == 4'd0)) begin
            if (wcnt[b] != '1) wcnt[b] <= wcnt[b] + BW'(1);
            if (rdata[b] != KWORD) wok[b] <= 1'b0;
          end
          if (ph == P_CEN && chk_err_valid[b]) begin
            if (chk_err_word[b] != '0) cerr[b] <= 1'b1;
            if (cmpn[b] != NWW'(NW)) cmpn[b] <= cmpn[b] + NWW'(1);
          end
        end
      end

      case (st)
        S_IDLE: begin
          if (start) begin
            busy <= 1'b1;  done <= 1'b0;
            step_done <= '0;  step_fail <= '0;  timeout <= 1'b0;
            off_fail <= '0;  win_flag <= '0;  win_edge <= '0;  wr_edge <= 1'b0;
            gate_open <= '0;  gate_close <= '0;  dq_dly <= '0;  dq_uioff <= '0;
            wdqs_trim <= '0;  wdqs_launch <= '0;  wdq_launch <= '0;
            ph <= P_GA;  ga_g <= '0;  run <= '0;  rep <= '0;  tries <= '0;
            rd_mode <= 2'd0;
            w_open <= 9'd0;  w_close <= 9'(GW);
            st <= S_RD;  wk <= '0;
          end
        end

        S_RD: begin
          if (wk == 4'd0) begin
            // a new read: clear its answers (a word in this very clock is not of it)
            got <= 1'b0;  wcnt <= '0;  wok <= '1;
          end
          if (wk == 4'(GWORDS - 1)) begin
            st <= S_WAIT;  waitc <= '0;
          end
          wk <= wk + 4'd1;
        end

        S_WAIT: begin
          waitc <= waitc + 8'd1;
          if (rd_over || waitc == 8'(WAIT_MAX)) begin
            st <= S_GAP;  gap <= '0;
          end
        end

        S_GAP: begin
          // two clocks for the checkers' results, which follow their words by one clock
          gap <= gap + 2'd1;
          if (gap == 2'd1) begin
            if ((ph <= P_GD) ? !got : !anyw) begin
              timeout <= 1'b1;
              step_done[phase_step(ph)] <= 1'b1;
              step_fail[phase_step(ph)] <= 1'b1;
              finish();
            end else begin
              st <= S_EVAL;
            end
          end
        end

        S_SEED: begin
          cmpn <= '0;  cerr <= '0;  rr <= '0;
          st <= S_RD;  wk <= '0;
        end

        S_WR: begin
          st <= S_WRGAP;  waitc <= '0;
        end

        S_WRGAP: begin
          waitc <= waitc + 8'd1;
          if (waitc == 8'(WR_GAP - 1)) begin
            st <= S_RD;  wk <= '0;
          end
        end

        S_EVAL: begin
          st <= S_RD;  wk <= '0;   // the next read unless a branch below says otherwise
          case (ph)
            // ---------------- step 1: read gate ----------------
            // A: windows [g, g + NE + 4) that count NE edges GA_REPS times; the middle of three in a row
            // puts C = m + NE + 4 in the static postamble. B: the opening walks down from C - 1, the
            // lowest of three in a row counting NE. C: the closing walks up from the opening, the third
            // in a row counting NE. D: GCHK reads at [open, close). A failed B, C or D resumes A.
            P_GA: begin
              if (g_ok && rep != 2'(GA_REPS - 1)) begin
                rep <= rep + 2'd1;
              end else begin
                rep <= '0;
                if (g_ok) begin
                  if (run == 2'd0) run_start <= ga_g;
                  run_end <= ga_g;
                  if (run != 2'd3) run <= run + 2'd1;
                end
                if (!g_ok && run == 2'd3) begin
                  start_b(ga_g);
                end else if (ga_next + 9'(GW) > 9'(GEND)) begin
                  // end of the coarse sweep
                  if (g_ok && (run == 2'd2 || run == 2'd3)) start_b(ga_next);
                  else gate_fail();
                end else begin
                  if (!g_ok) run <= '0;
                  ga_g    <= ga_next;
                  w_open  <= ga_next;
                  w_close <= ga_next + 9'(GW);
                end
              end
            end
            P_GB: begin
              if (g_ok && run == 2'd2) begin
                // three in a row counted NE: the lowest of them is the opening
                gate_open <= gp[7:0];
                ph <= P_GC;  run <= '0;
                gp <= gp + 9'd1;
                w_open <= gp;  w_close <= gp + 9'd1;
              end else if (gp == 9'd0 || walk == 7'(NE + 12)) begin
                retry_a();
              end else begin
                run  <= g_ok ? run + 2'd1 : 2'd0;
                walk <= walk + 7'd1;
                gp   <= gp - 9'd1;
                w_open <= gp - 9'd1;
              end
            end
            P_GC: begin
              if (g_ok && run == 2'd2) begin
                gate_close <= gp[7:0];
                ph <= P_GD;  chkn <= '0;
              end else if (gp == 9'(GEND - 1) || gp == {1'b0, gate_open} + 9'(NE + 12)) begin
                retry_a();
              end else begin
                run <= g_ok ? run + 2'd1 : 2'd0;
                gp  <= gp + 9'd1;
                w_close <= gp + 9'd1;
              end
            end
            P_GD: begin
              if (!g_ok) begin
                retry_a();
              end else if (chkn == 3'(GCHK - 1)) begin
                step_done[0] <= 1'b1;
                // step 2 setup: every bit at the first scan code, offset 0, the known word
                ph <= P_OFF;  rd_mode <= 2'd0;
                w_open <= {1'b0, gate_open};  w_close <= {1'b0, gate_close};
                scan_i <= '0;  off_u <= '0;  found <= '0;
                for (int b = 0; b < NB; b++) begin
                  dq_dly[b]   <= scan_code(5'd0);
                  dq_uioff[b] <= '0;
                end
              end else begin
                chkn <= chkn + 3'd1;
              end
            end

            // ---------------- step 2: whole-UI offsets ----------------
            // KWORD differs from its 15 nonzero rotations, so at a wrong offset a word inside the burst
            // fails; a bit takes the first (probe, offset) at which all its words read KWORD
            P_OFF: begin : off_eval
              logic [NB-1:0] nf;
              logic          last;
              nf   = found | rpass;
              last = (off_u == 4'd15) && (scan_i == 5'(NSCAN - 1));
              for (int b = 0; b < NB; b++) begin
                if (!found[b] && rpass[b]) begin
                  offr[b]   <= off_u;
                  anchor[b] <= dq_dly[b];
                end
              end
              found <= nf;
              if (nf == '1 || last) begin
                // step 2 ends: trained offsets in place, step 3 set up
                step_done[1] <= 1'b1;
                step_fail[1] <= (nf != '1);
                off_fail     <= ~nf;
                act          <= nf;
                for (int b = 0; b < NB; b++) begin
                  dq_uioff[b] <= found[b] ? offr[b] : (rpass[b] ? off_u : 4'd0);
                  dq_dly[b]   <= '0;
                end
                if (nf == '0) begin
                  step_done[2] <= 1'b1;  step_fail[2] <= 1'b1;  win_flag <= '1;
                  finish();
                end else begin
                  ph <= P_CEN;  rd_mode <= 2'd1;  code <= '0;
                  prevp <= '0;  rs <= '0;  have <= '0;  lo <= '0;  hi <= '0;  olen <= '0;
                  st <= S_SEED;
                end
              end else begin
                // next offset, after offset 15 the next probe code
                off_u <= off_u + 4'd1;
                if (off_u == 4'd15) scan_i <= scan_i + 5'd1;
                for (int b = 0; b < NB; b++) begin
                  dq_uioff[b] <= off_u + 4'd1;
                  if (off_u == 4'd15) dq_dly[b] <= scan_code(scan_i + 5'd1);
                end
              end
            end

            // ---------------- step 3: read centring and deskew ----------------
            // A code passes with NW words compared and no error. The window is the widest run of passes;
            // another run wider than a quarter of it (a window that wraps, or two windows) flags the bit.
            P_CEN: begin : cen_eval
              logic [NB-1:0]      nhave;
              logic [NB-1:0][5:0] nlo, nhi, nrs;
              logic [NB-1:0][6:0] nol;
              if (!((&cdone) || rr == 5'(MAXR - 1))) begin
                rr <= rr + 5'd1;          // another read at this code
              end else begin
                nhave = have;  nlo = lo;  nhi = hi;  nrs = rs;  nol = olen;
                for (int b = 0; b < NB; b++) begin
                  logic       ends;
                  logic [5:0] r_lo, r_hi;
                  logic [6:0] r_len, b_len;
                  if (cpass[b] && !prevp[b]) nrs[b] = code[5:0];
                  // a run ends at a failing code after a pass, or at code 63 passing
                  ends  = (prevp[b] && !cpass[b]) || (cpass[b] && code == 7'd63);
                  r_lo  = nrs[b];
                  r_hi  = cpass[b] ? code[5:0] : code[5:0] - 6'd1;
                  r_len = 7'(r_hi) - 7'(r_lo) + 7'd1;
                  b_len = 7'(hi[b]) - 7'(lo[b]) + 7'd1;
                  if (ends) begin
                    if (!have[b] || r_len > b_len) begin
                      if (have[b] && b_len > nol[b]) nol[b] = b_len;
                      nhave[b] = 1'b1;  nlo[b] = r_lo;  nhi[b] = r_hi;
                    end else if (r_len > nol[b]) begin
                      nol[b] = r_len;
                    end
                  end
                end
                have <= nhave;  lo <= nlo;  hi <= nhi;  rs <= nrs;  olen <= nol;  prevp <= cpass;
                if (code == 7'd63) begin
                  cen_end(nhave, nlo, nhi, nol);
                end else begin
                  code <= code + 7'd1;
                  for (int b = 0; b < NB; b++) dq_dly[b] <= code[5:0] + 6'd1;
                  st <= S_SEED;
                end
              end
            end

            // ---------------- step 4: write DQS ----------------
            // the widest run of passing trims over all launches (ties: the first found)
            P_WR: begin : wr_eval
              logic       run_ends;
              logic [5:0] re_lo, re_hi;
              run_ends = 1'b0;  re_lo = wrs;  re_hi = wt[5:0];
              if (wpass && !wprev) re_lo = wt[5:0];
              if (wpass && wt == 7'd63) begin
                run_ends = 1'b1;  re_hi = 6'd63;
              end else if (!wpass && wprev) begin
                run_ends = 1'b1;  re_hi = wt[5:0] - 6'd1;
              end
              if (wpass && !wprev) wrs <= wt[5:0];
              if (run_ends && (!wbest || (re_hi - re_lo) > (wb_hi - wb_lo))) begin
                wbest <= 1'b1;  wb_n <= wn;  wb_lo <= re_lo;  wb_hi <= re_hi;
              end
              if (wt == 7'd63) begin
                wprev <= 1'b0;
                if (wn == 3'(NL - 1)) begin
                  wr_done(run_ends && (!wbest || (re_hi - re_lo) > (wb_hi - wb_lo)),
                          wn, re_lo, re_hi);
                end else begin
                  wn <= wn + 3'd1;  wt <= '0;
                  wdqs_launch <= 3'(WDQ_SHIFT) - (wn + 3'd1);  wdqs_trim <= '0;
                  st <= S_WR;
                end
              end else begin
                wprev <= wpass;
                wt <= wt + 7'd1;  wdqs_trim <= wt[5:0] + 6'd1;
                st <= S_WR;
              end
            end

            default: gate_fail();
          endcase

        end

        default: st <= S_IDLE;
      endcase

    end
  end

  // ---- helpers (tasks called inside the clocked block; they only make nonblocking assignments) ----

  // Offset scan probes: 24 and 40 first, then 8 and 56, both ends, and every 8 and 4 codes between. A
  // window found at 24 or 40 is whole at every corner but ff_cold, whose windows are mostly cut, and
  // lies as low as that allows, because the strobe path's VDD sensitivity grows with the code. A bit that
  // reads only in the first or last few codes is found at code 0 or 63 (R4-3).
  function automatic logic [5:0] scan_code(input logic [4:0] i);
    case (i)
      5'd0:    return 6'd24;
      5'd1:    return 6'd40;
      5'd2:    return 6'd8;
      5'd3:    return 6'd56;
      5'd4:    return 6'd0;
      5'd5:    return 6'd63;
      5'd6:    return 6'd16;
      5'd7:    return 6'd32;
      5'd8:    return 6'd48;
      default: return 6'(8 * (32'(i) - 9) + 4);   // 4, 12, .. 60
    endcase
  endfunction

  function automatic int phase_step(input phase_t p);
    case (p)
      P_GA, P_GB, P_GC, P_GD: return 0;
      P_OFF:                  return 1;
      P_CEN:                  return 2;
      default:                return 3;
    endcase
  endfunction

  // the training ends
  task automatic finish();
    st <= S_IDLE;  busy <= 1'b0;  done <= 1'b1;  res_load <= 1'b1;
  endtask

  task automatic gate_fail();
    step_done[0] <= 1'b1;  step_fail[0] <= 1'b1;
    gate_open <= '0;  gate_close <= '0;
    finish();
  endtask

  // phase B from a coarse run ending at `resume - 1`; A resumes at `resume` if B, C or D fails
  task automatic start_b(input logic [8:0] resume);
    logic [8:0] m, c;
    m = 9'((10'(run_start) + 10'(g_ok ? ga_g : run_end)) >> 1);
    c = m + 9'(GW);
    ga_g <= resume;
    if (c > 9'(GEND) || c == 9'd0) begin
      retry_from(resume);
    end else begin
      ph <= P_GB;  gc_c <= c;  gp <= c - 9'd1;  walk <= '0;  run <= '0;
      w_open <= c - 9'd1;  w_close <= c;
    end
  endtask

  task automatic retry_a();
    retry_from(ga_g);
  endtask

  task automatic retry_from(input logic [8:0] g);
    if (tries == 3'(GTRIES - 1) || g + 9'(GW) > 9'(GEND)) begin
      gate_fail();
    end else begin
      tries <= tries + 3'd1;
      ph <= P_GA;  run <= '0;  rep <= '0;
      ga_g <= g;  w_open <= g;  w_close <= g + 9'(GW);
    end
  endtask

  // end of step 3, from the widest runs and the other runs' widths that include the last code
  task automatic cen_end(input logic [NB-1:0] nhave, input logic [NB-1:0][5:0] nlo, input logic [NB-1:0][5:0] nhi,
                         input logic [NB-1:0][6:0] nol);
    logic [NB-1:0]      fl, ed, ok;
    logic [NB-1:0][6:0] len;
    logic [9:0]         wsum;
    logic [3:0]         wcount;
    logic [6:0]         wmax, whole, weff, half;
    wsum = '0;  wcount = '0;  wmax = '0;
    for (int b = 0; b < NB; b++) begin
      // flagged: no window, or another run wider than a quarter of it
      len[b] = 7'(nhi[b]) - 7'(nlo[b]) + 7'd1;
      fl[b]  = !act[b] || !nhave[b] || ({nol[b], 2'b00} > 9'(len[b]));
      ed[b]  = !fl[b] && (nlo[b] == 6'd0 || nhi[b] == 6'd63);
      ok[b]  = !fl[b];
      if (ok[b] && !ed[b]) begin
        wsum   = wsum + 10'(len[b]);
        wcount = wcount + 4'd1;
      end
      if (ok[b] && len[b] > wmax) wmax = len[b];
    end
    // A window cut by code 0 or 63 is placed half a whole window inside its inner edge (R4-12). The
    // whole width is the mean of the byte's uncut windows, or the widest part seen if every one is cut,
    // and never less than the part this bit shows.
    whole = (wcount != '0) ? 7'(wsum / 10'(wcount)) : wmax;
    for (int b = 0; b < NB; b++) begin
      weff = (len[b] > whole) ? len[b] : whole;
      half = (weff - 7'd1) >> 1;
      if (!ok[b])
        dq_dly[b] <= act[b] ? anchor[b] : 6'd0;
      else if (nlo[b] == 6'd0 && nhi[b] != 6'd63)
        dq_dly[b] <= (7'(nhi[b]) >= half) ? 6'(7'(nhi[b]) - half) : 6'd0;
      else if (nhi[b] == 6'd63 && nlo[b] != 6'd0)
        dq_dly[b] <= (7'(nlo[b]) + half <= 7'd63) ? 6'(7'(nlo[b]) + half) : 6'd63;
      else
        dq_dly[b] <= 6'((7'(nlo[b]) + 7'(nhi[b])) >> 1);
    end
    win_flag <= fl;  win_edge <= ed;
    step_done[2] <= 1'b1;  step_fail[2] <= (fl != '0);
    code <= '0;
    if (ok == '0) begin
      finish();
    end else begin
      act <= ok;
      ph <= P_WR;  rd_mode <= 2'd2;
      wn <= '0;  wt <= '0;  wprev <= 1'b0;  wbest <= 1'b0;  wb_n <= '0;  wb_lo <= '0;  wb_hi <= '0;
      wdq_launch <= 3'(WDQ_SHIFT);  wdqs_launch <= 3'(WDQ_SHIFT);  wdqs_trim <= '0;
      st <= S_WR;
    end
  endtask

  // end of step 4: `last_wins` says the run ending at the very last evaluation beats the best so far
  task automatic wr_done(input logic last_wins, input logic [2:0] ln, input logic [5:0] llo,
                         input logic [5:0] lhi);
    logic       any;
    logic [2:0] n;
    logic [5:0] l, h;
    any = wbest || last_wins;
    n = last_wins ? ln : wb_n;
    l = last_wins ? llo : wb_lo;
    h = last_wins ? lhi : wb_hi;
    step_done[3] <= 1'b1;
    step_fail[3] <= !any;
    if (any) begin
      wdqs_launch <= 3'(WDQ_SHIFT) - n;
      wdqs_trim   <= 6'((7'(l) + 7'(h)) >> 1);
      wr_edge     <= (l == 6'd0 || h == 6'd63);
    end else begin
      wdqs_launch <= 3'(WDQ_SHIFT);
      wdqs_trim   <= '0;
    end
    finish();
  endtask

endmodule
