// train: the training sequencer of one byte (8 DQ bits and one DQS pair) on the 500 MHz word clock. A pulse
// on start finds the read gate's UIs from the strobe edges that pass it, then takes the DQ bits one at a
// time through one window tracker for each bit's whole-UI offset and the read delay code at the centre of
// its PRBS pass window, and last trains write DQS by writing a known word and reading it back. A window cut
// by code 0 or 63 is centred on the eye's whole width, which comes from the byte's whole windows or, when
// every window is cut, from the same eye seen at the neighbouring offset. While busy the setting ports drive
// the byte's lane (changed only between reads, with the gate closed), and when done rises they hold the
// results.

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
  localparam int RW   = ($clog2(MAXR) > 4) ? $clog2(MAXR) : 4;
  localparam int CW   = $clog2(WAIT_MAX + WR_GAP + 1);
  localparam int IW   = (NB > 1) ? $clog2(NB) : 1;        // bit index
  localparam int IX   = IW + 1;                           // bit index or NB
  localparam int SW   = $clog2(64 * NB);                  // width sum of the byte's whole windows
  localparam int KW   = $clog2(NB + 1);                   // their count

  typedef enum logic [3:0] {S_IDLE, S_RD, S_WAIT, S_GAP, S_EVAL, S_SEED, S_WR, S_WRGAP, S_NEXT, S_HALF,
                            S_END, S_DIV} state_t;
  typedef enum logic [3:0] {P_GA, P_GB, P_GC, P_GD, P_OFF, P_CEN, P_NBR, P_FIN, P_WR} phase_t;

  // Registers in two groups: the state and the result ports, reset; and the working registers, which
  // are always written before they are read, so they go without reset. The next values come from one
  // combinational block.
  typedef struct packed {
    state_t     st;
    phase_t     ph;
    logic       busy, done, res_load, timeout, wr_edge;
    logic [3:0] step_done, step_fail;
    logic [1:0] rd_mode;
    logic [7:0] gate_open, gate_close;
    logic [5:0] wdqs_trim;
    logic [2:0] wdqs_launch, wdq_launch;
  } ctl_t;

  typedef struct packed {
    // one read
    logic [8:0]    w_open, w_close;   // gate window of the read in progress
    logic [3:0]    wk;                // gate stream word
    logic [CW-1:0] waitc;
    logic          gap;
    // gate step
    logic [8:0]    ga_g;              // coarse position
    logic [8:0]    run_start;         // first position of the run of passes
    logic [1:0]    run;               // passing positions in a row, saturating at 3
    logic [1:0]    rep;
    logic [2:0]    tries;
    logic [8:0]    gp;                // position swept in B and C
    logic [6:0]    walk;              // steps of B or C
    logic [2:0]    chkn;
    // the bits, one at a time
    logic [IX-1:0] bi;                // bit in hand, NB once a pass over the byte is through
    logic [5:0]    code;              // delay code or write trim swept; probe of the offset scan; divider step
    logic [RW-1:0] rr;                // reads at this code; offset tried in the scan
    logic [5:0]    keep;              // the bit's anchor code, then its cut window's inner edge
    logic          stepped;           // the cut bit was swept at its neighbouring offset
    logic [5:0]    half;              // (whole width - 1) / 2 of the cut bit's eye
    // window tracker
    logic [6:0]    rl;                // passes in a row up to this code
    logic [6:0]    bl;                // widest run so far (0: none), ending at code bh
    logic [5:0]    bh;
    logic [6:0]    olen;              // widest of the other runs
    logic [2:0]    bn;                // write launch of the widest run
    logic [2:0]    wn;                // write launch, UIs early
    // the byte's windows
    logic [SW-1:0] wsum;              // widths of the whole windows, then their mean
    logic [KW-1:0] wcount;
    logic [KW-1:0] rem;               // divider remainder
    logic [6:0]    wmax;              // widest window
  } core_t;

  ctl_t  s, sn;
  core_t r, rn;

  // per bit, outside the groups: results (reset), cut marks (not reset) and a read's answers
  logic [NB-1:0]          cut;        // window cut at code 0 or 63: its code is still to place
  logic [NB-1:0]          cut_hi;     // cut at 63
  logic                   got;        // gate count received
  logic                   gate_ok;    // and it was NE
  logic [NB-1:0][BW-1:0]  wcnt;       // words received this read
  logic [NB-1:0]          wok;        // every word received equals KWORD
  logic [NWW-1:0]         cmpn;       // words the checker compared at this code
  logic                   cerr;       // and found an error in

  // one write port onto the per-bit registers; clr clears every bit
  logic          clr;
  logic [IW-1:0] wb;
  logic          we_dly, we_off, we_of, we_wf, we_we, we_cut;
  logic [5:0]    v_dly;
  logic [3:0]    v_off;
  logic          v_of, v_wf, v_we, v_cut, v_ch;

  // state and the bit in hand, which the benches read as well
  state_t        st;
  phase_t        ph;
  logic [IW-1:0] bsel;                // bit in hand
  assign st   = s.st;
  assign ph   = s.ph;
  assign bsel = r.bi[IW-1:0];

  // ---- combinational views ----
  // The combinational blocks are always @(*) rather than always_comb: Icarus warns at each field of a
  // struct read in an always_comb, and makes the block sensitive to the whole struct all the same.
  logic [NB-1:0] allw;                // bit has all its words this read
  logic [NB-1:0] rpass;               // known-word pass of this read, per bit
  logic          anyw, g_ok, rd_over, wpass, cpass, vpass, code_end;

  always @(*) begin
    for (int b = 0; b < NB; b++) begin
      allw[b]  = (wcnt[b] == BW'(BURST));
      rpass[b] = allw[b] && wok[b];
    end
    anyw  = |wcnt;
    g_ok  = got && gate_ok;
    // the write passes when every bit with a trained read window reads it back
    wpass = ((rpass | win_flag) == '1) && (win_flag != '1);
    cpass = !cerr && (cmpn == NWW'(NW));
    vpass = (s.ph == P_WR) ? wpass : cpass;
    code_end = (s.ph == P_WR) || cerr || (cmpn == NWW'(NW)) || (r.rr == RW'(MAXR - 1));
    if (s.ph <= P_GD)      rd_over = got;
    else if (s.ph == P_WR) rd_over = &allw;
    else                   rd_over = allw[bsel];
  end

  // gate stream and commands, decoded from the state
  assign gate_word = (s.st == S_RD) ? (from_pos(r.wk, r.w_open) & ~from_pos(r.wk, r.w_close)) : '0;
  assign rd_cmd    = (s.st == S_RD) && (r.wk == 4'd0);
  assign wr_cmd    = (s.st == S_WR);
  assign wr_word   = KWORD;
  assign chk_seed  = {NB{s.st == S_SEED}};

  assign busy        = s.busy;
  assign done        = s.done;
  assign res_load    = s.res_load;
  assign step_done   = s.step_done;
  assign step_fail   = s.step_fail;
  assign timeout     = s.timeout;
  assign wr_edge     = s.wr_edge;
  assign rd_mode     = s.rd_mode;
  assign gate_open   = s.gate_open;
  assign gate_close  = s.gate_close;
  assign wdqs_trim   = s.wdqs_trim;
  assign wdqs_launch = s.wdqs_launch;
  assign wdq_launch  = s.wdq_launch;

  // ---- next state ----
  always @(*) begin : next
    logic          do_finish, do_gate_fail, do_retry, do_start_b, do_cen_done;
    logic [8:0]    retry_pos, b_resume;
    logic [8:0]    ga_next;
    logic [IX-1:0] nb;
    logic [NB-1:0] mask;
    // tracker
    logic [6:0]    run_len;
    logic          run_ends;
    logic [5:0]    run_hi;
    // the tracked window
    logic [5:0]    w_lo, w_mid;
    logic          w_flag;
    // a cut window, turned so that its cut lies at code 0
    logic          turn;
    logic [5:0]    e_in, b_lo, b_hi, x;
    logic [6:0]    part_a, part_b;
    logic [7:0]    whole, weff, xa;
    logic          two, other;

    sn = s;
    rn = r;
    sn.res_load = 1'b0;
    clr = 1'b0;  wb = bsel;
    we_dly = 1'b0;  we_off = 1'b0;  we_of = 1'b0;  we_wf = 1'b0;  we_we = 1'b0;  we_cut = 1'b0;
    v_dly = '0;  v_off = '0;  v_of = 1'b0;  v_wf = 1'b0;  v_we = 1'b0;  v_cut = 1'b0;  v_ch = 1'b0;
    do_finish = 1'b0;  do_gate_fail = 1'b0;  do_retry = 1'b0;  do_start_b = 1'b0;  do_cen_done = 1'b0;
    retry_pos = r.ga_g;  b_resume = r.ga_g;
    ga_next = r.ga_g + 9'd1;

    nb = '0;
    case (s.ph)
      P_CEN:          mask = ~off_fail;
      P_NBR, P_FIN:   mask = cut;
      default:        mask = '1;
    endcase

    // tracker: the run of passes that ends at this code, if one does
    run_len  = vpass ? r.rl + 7'd1 : r.rl;
    run_ends = vpass ? (r.code == 6'd63) : (r.rl != '0);
    run_hi   = vpass ? r.code : r.code - 6'd1;

    // the widest run: flagged when empty or when another run is wider than a quarter of it
    w_lo   = r.bh - 6'(r.bl) + 6'd1;
    w_mid  = w_lo + 6'((r.bl - 7'd1) >> 1);
    w_flag = (r.bl == '0) || ({r.olen, 2'b00} > {2'b00, r.bl});

    // A cut bit, turned when cut at 63 so that its cut lies at code 0: its inner edge, and the run at
    // the neighbouring offset (the eye's other part, cut at the far end when b_hi is 63). Its code lies
    // half the whole width inside the inner edge; when that falls below code 0, the other part's
    // offset holds it, as far inside the other part's inner edge. The width is worked out in S_HALF
    // and the code in S_END, a clock each.
    turn   = cut_hi[bsel];
    e_in   = turn ? ~r.keep : r.keep;
    b_lo   = turn ? ~r.bh : w_lo;
    b_hi   = turn ? ~w_lo : r.bh;
    part_a = 7'(e_in) + 7'd1;
    part_b = 7'd64 - 7'(b_lo);
    two    = (s.ph == P_NBR) && (r.bl != '0) && (b_hi == 6'd63) && (b_lo != 6'd0);
    if (s.ph == P_FIN)             whole = 8'(r.wsum[6:0]);
    else if (two && part_a > part_b) whole = 8'(part_a) + 8'(part_b >> 1);
    else if (two)                  whole = 8'(part_b) + 8'(part_a >> 1);
    else                           whole = 8'(r.wmax);
    weff   = (8'(part_a) > whole) ? 8'(part_a) : whole;
    xa     = 8'(e_in) - 8'(r.half);
    other  = two && xa[7];
    x      = xa[7] ? (two ? b_lo + r.half : 6'd0) : xa[5:0];

    case (s.st)
      S_IDLE: begin
        if (start) begin
          sn.busy = 1'b1;  sn.done = 1'b0;
          sn.step_done = '0;  sn.step_fail = '0;  sn.timeout = 1'b0;  sn.wr_edge = 1'b0;
          sn.gate_open = '0;  sn.gate_close = '0;
          sn.wdqs_trim = '0;  sn.wdqs_launch = '0;  sn.wdq_launch = '0;
          clr = 1'b1;
          sn.ph = P_GA;  rn.ga_g = '0;  rn.run = '0;  rn.rep = '0;  rn.tries = '0;
          sn.rd_mode = 2'd0;
          rn.w_open = 9'd0;  rn.w_close = 9'(GW);
          sn.st = S_RD;  rn.wk = '0;
        end
      end

      S_RD: begin
        if (r.wk == 4'(GWORDS - 1)) begin
          sn.st = S_WAIT;  rn.waitc = '0;
        end
        rn.wk = r.wk + 4'd1;
      end

      S_WAIT: begin
        rn.waitc = r.waitc + CW'(1);
        if (rd_over || r.waitc == CW'(WAIT_MAX)) begin
          sn.st = S_GAP;  rn.gap = 1'b0;
        end
      end

      S_GAP: begin
        // two clocks for the checkers' results, which follow their words by one clock
        rn.gap = 1'b1;
        if (r.gap) begin
          if ((s.ph <= P_GD) ? !got : !anyw) begin
            sn.timeout = 1'b1;
            sn.step_done = s.step_done | (4'b0001 << phase_step(s.ph));
            sn.step_fail = s.step_fail | (4'b0001 << phase_step(s.ph));
            do_finish = 1'b1;
          end else begin
            sn.st = S_EVAL;
          end
        end
      end

      S_SEED: begin
        rn.rr = '0;
        sn.st = S_RD;  rn.wk = '0;
      end

      S_WR: begin
        sn.st = S_WRGAP;  rn.waitc = '0;
      end

      S_WRGAP: begin
        rn.waitc = r.waitc + CW'(1);
        if (r.waitc == CW'(WR_GAP - 1)) begin
          sn.st = S_RD;  rn.wk = '0;
        end
      end

      S_EVAL: begin
        sn.st = S_RD;  rn.wk = '0;   // the next read unless a branch below says otherwise
        case (s.ph)
          // ---------------- step 1: read gate ----------------
          // A: windows [g, g + NE + 4) that count NE edges GA_REPS times; the middle of three in a row
          // puts C = m + NE + 4 in the static postamble. B: the opening walks down from C - 1, the
          // lowest of three in a row counting NE. C: the closing walks up from the opening, the third
          // in a row counting NE. D: GCHK reads at [open, close). A failed B, C or D resumes A.
          P_GA: begin
            if (g_ok && r.rep != 2'(GA_REPS - 1)) begin
              rn.rep = r.rep + 2'd1;
            end else begin
              rn.rep = '0;
              if (g_ok) begin
                if (r.run == 2'd0) rn.run_start = r.ga_g;
                if (r.run != 2'd3) rn.run = r.run + 2'd1;
              end
              if (!g_ok && r.run == 2'd3) begin
                do_start_b = 1'b1;  b_resume = r.ga_g;
              end else if (ga_next > 9'(GEND - GW)) begin
                // end of the coarse sweep
                if (g_ok && (r.run == 2'd2 || r.run == 2'd3)) begin
                  do_start_b = 1'b1;  b_resume = ga_next;
                end else begin
                  do_gate_fail = 1'b1;
                end
              end else begin
                if (!g_ok) rn.run = '0;
                rn.ga_g    = ga_next;
                rn.w_open  = ga_next;
                rn.w_close = ga_next + 9'(GW);
              end
            end
          end
          P_GB: begin
            if (g_ok && r.run == 2'd2) begin
              // three in a row counted NE: the lowest of them is the opening
              sn.gate_open = r.gp[7:0];
              sn.ph = P_GC;  rn.run = '0;  rn.walk = '0;
              rn.gp = r.gp + 9'd1;
              rn.w_open = r.gp;  rn.w_close = r.gp + 9'd1;
            end else if (r.gp == 9'd0 || r.walk == 7'(NE + 12)) begin
              do_retry = 1'b1;
            end else begin
              rn.run  = g_ok ? r.run + 2'd1 : 2'd0;
              rn.walk = r.walk + 7'd1;
              rn.gp   = r.gp - 9'd1;
              rn.w_open = r.gp - 9'd1;
            end
          end
          P_GC: begin
            if (g_ok && r.run == 2'd2) begin
              sn.gate_close = r.gp[7:0];
              sn.ph = P_GD;  rn.chkn = '0;
            end else if (r.gp == 9'(GEND - 1) || r.walk == 7'(NE + 11)) begin
              // the closing NE + 12 UIs after the opening, or the stream's end
              do_retry = 1'b1;
            end else begin
              rn.run  = g_ok ? r.run + 2'd1 : 2'd0;
              rn.walk = r.walk + 7'd1;
              rn.gp   = r.gp + 9'd1;
              rn.w_close = r.gp + 9'd1;
            end
          end
          P_GD: begin
            if (!g_ok) begin
              do_retry = 1'b1;
            end else if (r.chkn == 3'(GCHK - 1)) begin
              sn.step_done[0] = 1'b1;
              sn.ph = P_OFF;  sn.rd_mode = 2'd0;
              rn.w_open = {1'b0, s.gate_open};  rn.w_close = {1'b0, s.gate_close};
              rn.bi = '0;  sn.st = S_NEXT;
            end else begin
              rn.chkn = r.chkn + 3'd1;
            end
          end

          // ---------------- step 2: whole-UI offsets, a bit at a time ----------------
          // KWORD differs from its 15 nonzero rotations, so at a wrong offset a word inside the burst
          // fails; the bit takes the first (probe, offset) at which all its words read KWORD
          P_OFF: begin
            if (rpass[bsel]) begin
              rn.bi = r.bi + IX'(1);  sn.st = S_NEXT;
            end else if (r.rr == RW'(15) && r.code[4:0] == 5'(NSCAN - 1)) begin
              we_of = 1'b1;  v_of = 1'b1;  we_wf = 1'b1;  v_wf = 1'b1;
              we_dly = 1'b1;  we_off = 1'b1;
              rn.bi = r.bi + IX'(1);  sn.st = S_NEXT;
            end else begin
              // next offset, after offset 15 the next probe code
              rn.rr = r.rr + RW'(1);
              we_off = 1'b1;  v_off = 4'(r.rr + RW'(1));
              if (r.rr == RW'(15)) begin
                rn.code[4:0] = r.code[4:0] + 5'd1;
                we_dly = 1'b1;  v_dly = scan_code(r.code[4:0] + 5'd1);
              end
            end
          end

          // ---------------- step 3: read centring, a bit at a time ----------------
          // A code passes with NW words compared and no error. The window is the widest run of passes;
          // another run wider than a quarter of it (a window that wraps, or two windows) flags the bit.
          P_CEN, P_NBR, P_WR: begin
            if (!code_end) begin
              rn.rr = r.rr + RW'(1);          // another read at this code
            end else begin
              rn.rl = vpass ? run_len : '0;
              if (run_ends) begin
                if (run_len > r.bl) begin
                  if (r.bl > r.olen) rn.olen = r.bl;
                  rn.bl = run_len;  rn.bh = run_hi;  rn.bn = r.wn;
                end else if (run_len > r.olen) begin
                  rn.olen = run_len;
                end
              end
              if (s.ph != P_WR) begin
                // The DRAM's PRBS runs on from read to read, so after a pass the checker stays in step
                // and counts the next code's first word; after a fail it is seeded again.
                if (r.code == 6'd63) begin
                  if (s.ph == P_NBR) sn.st = S_HALF;
                  else               sn.st = S_END;
                end else begin
                  rn.code = r.code + 6'd1;  rn.rr = '0;
                  we_dly = 1'b1;  v_dly = r.code + 6'd1;
                  if (!vpass) sn.st = S_SEED;
                end
              // ---------------- step 4: write DQS ----------------
              // the widest run of passing trims over all launches (ties: the first found)
              end else if (r.code == 6'd63) begin
                if (r.wn == 3'(NL - 1)) begin
                  sn.st = S_END;
                end else begin
                  rn.wn = r.wn + 3'd1;  rn.code = '0;  rn.rl = '0;
                  sn.wdqs_launch = 3'(WDQ_SHIFT) - (r.wn + 3'd1);  sn.wdqs_trim = '0;
                  sn.st = S_WR;
                end
              end else begin
                rn.code = r.code + 6'd1;  sn.wdqs_trim = r.code + 6'd1;
                sn.st = S_WR;
              end
            end
          end

          default: do_gate_fail = 1'b1;
        endcase
      end

      // the next bit of the pass over the byte, or the end of the pass
      S_NEXT: begin
        nb = first_from(mask, r.bi);
        rn.bi = nb;  wb = nb[IW-1:0];
        rn.code = '0;  rn.rl = '0;  rn.bl = '0;  rn.olen = '0;
        rn.keep = dq_dly[wb];
        if (nb == IX'(NB)) begin
          case (s.ph)
            P_OFF: begin
              sn.step_done[1] = 1'b1;
              sn.step_fail[1] = (off_fail != '0);
              if (off_fail == '1) begin
                sn.step_done[2] = 1'b1;  sn.step_fail[2] = 1'b1;
                do_finish = 1'b1;
              end else begin
                sn.ph = P_CEN;  sn.rd_mode = 2'd1;  rn.bi = '0;
                rn.wsum = '0;  rn.wcount = '0;  rn.wmax = '0;
              end
            end
            P_CEN: begin
              if (cut == '0) begin
                do_cen_done = 1'b1;
              end else if (r.wcount != '0) begin
                sn.st = S_DIV;  rn.rem = '0;
              end else begin
                sn.ph = P_NBR;  rn.bi = '0;
              end
            end
            default: do_cen_done = 1'b1;
          endcase
        end else begin
          case (s.ph)
            P_OFF: begin
              rn.code[4:0] = '0;  rn.rr = '0;
              we_dly = 1'b1;  v_dly = scan_code(5'd0);  we_off = 1'b1;
              sn.st = S_RD;  rn.wk = '0;
            end
            P_CEN: begin
              we_dly = 1'b1;
              sn.st = S_SEED;
            end
            P_NBR: begin
              // the eye's other part lies one UI on: at offset - 1 for a window cut at 0, + 1 at 63
              rn.stepped = cut_hi[wb] ? (dq_uioff[wb] != 4'd15) : (dq_uioff[wb] != 4'd0);
              if (rn.stepped) begin
                we_off = 1'b1;  v_off = cut_hi[wb] ? dq_uioff[wb] + 4'd1 : dq_uioff[wb] - 4'd1;
                we_dly = 1'b1;
                sn.st = S_SEED;
              end else begin
                sn.st = S_HALF;
              end
            end
            default: sn.st = S_HALF;
          endcase
        end
      end

      // the whole width of a cut bit's eye
      S_HALF: begin
        rn.half = 6'((weff - 8'd1) >> 1);
        sn.st = S_END;
      end

      // the bit's results
      S_END: begin
        rn.bi = r.bi + IX'(1);  sn.st = S_NEXT;
        case (s.ph)
          P_CEN: begin
            we_dly = 1'b1;
            if (w_flag) begin
              we_wf = 1'b1;  v_wf = 1'b1;  v_dly = r.keep;
            end else begin
              if (r.bl > r.wmax) rn.wmax = r.bl;
              if (w_lo != 6'd0 && r.bh != 6'd63) begin
                v_dly = w_mid;
                rn.wsum = r.wsum + SW'(r.bl);
                rn.wcount = r.wcount + KW'(1);
              end else begin
                // cut: keep the inner edge until the whole width is known
                we_we = 1'b1;  v_we = 1'b1;
                if (w_lo == 6'd0 && r.bh == 6'd63) begin
                  v_dly = w_mid;
                end else begin
                  we_cut = 1'b1;  v_cut = 1'b1;  v_ch = (r.bh == 6'd63);
                  v_dly = (r.bh == 6'd63) ? w_lo : r.bh;
                end
              end
            end
          end

          // Every window of the byte is cut. The run at the neighbouring offset is the same eye one UI
          // on. Whole and wider than the part at the bit's offset, it takes the bit (a narrower run is a
          // lucky draw of a PRBS that the wrong offset only shifts by a bit). Cut at the far end, the
          // eye's width lies between the wider part (the eye ends at the cut) and the two parts together
          // (the line spans exactly one UI), and we take the middle. Neither, the widest window seen
          // stands for the width.
          P_NBR: begin
            we_dly = 1'b1;
            if (r.bl > 7'(e_in) && b_lo != 6'd0 && b_hi != 6'd63) begin
              v_dly = w_mid;
              we_we = 1'b1;  v_we = 1'b0;
            end else begin
              we_off = r.stepped && !other;
              v_off = turn ? dq_uioff[bsel] - 4'd1 : dq_uioff[bsel] + 4'd1;
              v_dly = turn ? ~x : x;
            end
          end

          // A cut window is placed half the whole width inside its inner edge, the whole width being
          // the mean of the byte's whole windows and never less than the part this bit shows.
          P_FIN: begin
            we_dly = 1'b1;  v_dly = turn ? ~x : x;
          end

          // step 4's results
          default: begin
            sn.step_done[3] = 1'b1;
            sn.step_fail[3] = (r.bl == '0);
            if (r.bl != '0) begin
              sn.wdqs_launch = 3'(WDQ_SHIFT) - r.bn;
              sn.wdqs_trim   = w_mid;
              sn.wr_edge     = (w_lo == 6'd0 || r.bh == 6'd63);
            end else begin
              sn.wdqs_launch = 3'(WDQ_SHIFT);
              sn.wdqs_trim   = '0;
            end
            do_finish = 1'b1;
          end
        endcase
      end

      // mean of the whole windows: a restoring divider, one quotient bit a clock
      S_DIV: begin : divide
        logic [KW:0] t;
        logic        q;
        t = {r.rem, r.wsum[SW-1]};
        q = (t >= {1'b0, r.wcount});
        rn.rem  = q ? KW'(t - {1'b0, r.wcount}) : t[KW-1:0];
        rn.wsum = {r.wsum[SW-2:0], q};
        rn.code = r.code + 6'd1;
        if (r.code == 6'(SW - 1)) begin
          sn.ph = P_FIN;  rn.bi = '0;  sn.st = S_NEXT;
        end
      end

      default: sn.st = S_IDLE;
    endcase

    // phase B from a coarse run ending at b_resume - 1 (the position before this one, unless this one
    // passed); A resumes at b_resume if B, C or D fails
    if (do_start_b) begin : start_b
      logic [8:0] m, c;
      m = 9'((10'(r.run_start) + 10'(r.ga_g) - 10'(!g_ok)) >> 1);
      c = m + 9'(GW);
      rn.ga_g = b_resume;
      if (m > 9'(GEND - GW)) begin
        do_retry = 1'b1;  retry_pos = b_resume;
      end else begin
        sn.ph = P_GB;  rn.gp = c - 9'd1;  rn.walk = '0;  rn.run = '0;
        rn.w_open = c - 9'd1;  rn.w_close = c;
      end
    end
    if (do_retry) begin
      if (r.tries == 3'(GTRIES - 1) || retry_pos > 9'(GEND - GW)) begin
        do_gate_fail = 1'b1;
      end else begin
        rn.tries = r.tries + 3'd1;
        sn.ph = P_GA;  rn.run = '0;  rn.rep = '0;
        rn.ga_g = retry_pos;  rn.w_open = retry_pos;  rn.w_close = retry_pos + 9'(GW);
      end
    end
    if (do_gate_fail) begin
      sn.step_done[0] = 1'b1;  sn.step_fail[0] = 1'b1;
      sn.gate_open = '0;  sn.gate_close = '0;
      do_finish = 1'b1;
    end

    // step 3 ends: step 4 set up unless no bit has a window
    if (do_cen_done) begin
      sn.step_done[2] = 1'b1;
      sn.step_fail[2] = (win_flag != '0);
      if (win_flag == '1) begin
        do_finish = 1'b1;
      end else begin
        sn.ph = P_WR;  sn.rd_mode = 2'd2;
        rn.wn = '0;  rn.code = '0;  rn.rl = '0;  rn.bl = '0;  rn.bn = '0;
        sn.wdq_launch = 3'(WDQ_SHIFT);  sn.wdqs_launch = 3'(WDQ_SHIFT);  sn.wdqs_trim = '0;
        sn.st = S_WR;
      end
    end

    if (do_finish) begin
      sn.st = S_IDLE;  sn.busy = 1'b0;  sn.done = 1'b1;  sn.res_load = 1'b1;
    end

    if (clr) begin
      v_dly = '0;  v_off = '0;  v_of = 1'b0;  v_wf = 1'b0;  v_we = 1'b0;  v_cut = 1'b0;  v_ch = 1'b0;
    end
  end

  // ---- registers ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      s        <= '0;
      dq_dly   <= '0;
      dq_uioff <= '0;
      off_fail <= '0;
      win_flag <= '0;
      win_edge <= '0;
    end else begin
      s <= sn;
      for (int b = 0; b < NB; b++) begin
        if (clr || (wb == IW'(b))) begin
          if (clr || we_dly) dq_dly[b]   <= v_dly;
          if (clr || we_off) dq_uioff[b] <= v_off;
          if (clr || we_of)  off_fail[b] <= v_of;
          if (clr || we_wf)  win_flag[b] <= v_wf;
          if (clr || we_we)  win_edge[b] <= v_we;
        end
      end
    end
  end

  always_ff @(posedge clk) begin
    r <= rn;
    for (int b = 0; b < NB; b++)
      if (clr || (we_cut && wb == IW'(b))) begin
        cut[b]    <= v_cut;
        cut_hi[b] <= v_ch;
      end
  end

  // a read's answers: taken from its first gate word to the end of its gap
  always_ff @(posedge clk) begin : answers
    logic listen;
    listen = (s.st == S_RD || s.st == S_WAIT || s.st == S_GAP);
    if (s.st == S_RD && r.wk == 4'd0) begin
      // a new read: clear its answers (a word in this very clock is not of it)
      got  <= 1'b0;
      wcnt <= '0;
      wok  <= '1;
    end else if (listen) begin
      if (gate_edges_valid) begin
        got     <= 1'b1;
        gate_ok <= (gate_edges == 7'(NE));
      end
      for (int b = 0; b < NB; b++)
        if (rvalid[b]) begin
          if (wcnt[b] != '1) wcnt[b] <= wcnt[b] + BW'(1);
          if (rdata[b] != KWORD) wok[b] <= 1'b0;
        end
    end
    if (s.st == S_SEED || (s.st == S_EVAL && code_end)) begin
      cmpn <= '0;
      cerr <= 1'b0;
    end else if (listen && (s.ph == P_CEN || s.ph == P_NBR) && chk_err_valid[bsel]) begin
      if (chk_err_word[bsel] != '0) cerr <= 1'b1;
      if (cmpn != NWW'(NW)) cmpn <= cmpn + NWW'(1);
    end
  end

  // ---- helpers ----

  // Offset scan probes: 24 and 40 first, then 8 and 56, both ends, and every 8 and 4 codes between. A
  // window found at 24 or 40 is whole at every corner but ff_cold, whose windows are mostly cut, and
  // lies as low as that allows, because the strobe path's VDD sensitivity grows with the code. A bit that
  // reads only in the first or last few codes is found at code 0 or 63.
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
      P_WR:                   return 3;
      default:                return 2;
    endcase
  endfunction

  // the UIs of gate stream word k at or after position p
  function automatic logic [15:0] from_pos(input logic [3:0] k, input logic [8:0] p);
    if ({1'b0, k} > p[8:4]) return '1;
    if ({1'b0, k} < p[8:4]) return '0;
    return 16'hFFFF << p[3:0];
  endfunction

  // the lowest bit of mask at or above from, NB if none
  function automatic logic [IX-1:0] first_from(input logic [NB-1:0] mask, input logic [IX-1:0] from);
    first_from = IX'(NB);
    for (int b = NB - 1; b >= 0; b--)
      if (mask[b] && IX'(b) >= from) first_from = IX'(b);
  endfunction

endmodule
