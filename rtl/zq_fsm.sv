// zq_fsm: the ZQ calibration sequencer in the 500 MHz word-clock domain. A rising zq_en starts a
// calibration of one reset step, five steps for VREF to settle, and then step clocks for zq_cnt's
// loops until zq_cnt's done toggle is seen through two flops. Each loop step is 8 ns plus 0 to 3 word
// clocks drawn from a 7-bit LFSR, so the comparator samples the aggressors' bounce at phases that do
// not repeat with PRBS7 or the package resonance (R3-1). The codes load into the staging registers on
// a good end and are kept on an open RZQ, a shorted pin or the time-out.

`timescale 1ns / 1ps

module zq_fsm (
    input  logic       clk,          // 500 MHz word clock
    input  logic       rst_n,        // asynchronous reset of this domain, active low
    input  logic       zq_en,        // a rising edge starts a calibration (word-clock domain)
    input  logic       done_tgl,     // from zq_cnt (CLK_CN domain): toggles at the end
    input  logic [5:0] cnt_pd_code,  // zq_cnt's codes, stable once done_tgl has toggled
    input  logic [5:0] cnt_pu_code,
    input  logic       cnt_open,
    input  logic       cnt_short,
    input  logic       cnt_rail_pd,
    input  logic       cnt_rail_pu,
    output logic       step_clk,     // ZQ step clock to tdcmp's clk: steps of 8 to 14 ns while the loops run
    output logic       cmp_rst_n,    // tdcmp's rstb: low for the reset step
    output logic       cn_rst_n,     // zq_cnt's asynchronous reset: low while idle and for the reset step
    output logic       busy,         // a calibration is running
    output logic       done,         // the calibration has ended: codes and flags are valid
    output logic [5:0] pd_code,      // staging registers, to the drivers' code inputs
    output logic [5:0] pu_code,
    output logic       zq_open,
    output logic       zq_short,
    output logic       zq_rail,
    output logic       zq_timeout
);

  localparam logic [5:0] START = 6'b011111;  // the staged codes' reset value, as zq_cnt's first trial
  localparam int RESET_STEPS = 1;
  localparam int SETTLE_STEPS = 5;     // 40 ns for VREF (it settles within 1 % in about 15 ns at ss)

  // The longest calibration, 133 steps with zq_cnt's re-convergence at its limit in both loops, takes
  // 1.45 us at the mean step and 1.83 us if every step drew the longest gap. The time-out is counted in
  // word clocks because the steps vary.
  localparam int TIMEOUT_CLKS = 950;   // 1.9 us from enable

  // Set only by rst_n, so repeated calibrations draw different steps.
  localparam logic [6:0] LFSR_SEED = 7'b1011010;  // any non-zero state

  typedef enum logic [2:0] {IDLE, RESET, SETTLE, RUN, STAGE, DONE} state_t;

  state_t     state;
  logic       en_q;        // zq_en one clock ago, for its rising edge
  logic [1:0] gap;         // extra word clocks before this step's body (loop steps: 0..3 from the LFSR)
  logic [2:0] pos;         // word clock within this step: 0 .. gap + 3
  logic [2:0] n_pre;       // reset and settle steps taken
  logic [9:0] n_clk;       // word clocks since enable, for the time-out
  logic [6:0] lfsr;        // draws each loop step's gap
  logic [2:0] tgl_sync;    // done_tgl: two synchronising flops and the last value seen

  // This word clock ends the step; the next step's position and gap.
  logic       step_end;
  logic [2:0] pos_next;
  logic [1:0] gap_next;
  assign step_end = (pos == 3'({1'b0, gap}) + 3'd3);
  assign pos_next = step_end ? 3'd0 : pos + 3'd1;
  // The settle steps end with this word clock: the loops begin with the next step.
  logic next_is_run;
  assign next_is_run = (state == SETTLE) && step_end && n_pre == 3'(RESET_STEPS + SETTLE_STEPS - 1);
  // Loop steps draw their gap; reset and settle steps have none.
  assign gap_next = !step_end ? gap : (state == RUN || next_is_run) ? lfsr[1:0] : 2'd0;

  // The step clock in the next word clock: high for the first two word clocks of the body. The 4 ns
  // high time is well above the 1.11 ns that tdcmp takes to decide 1 mV at ss_cold, and the
  // comparator's input then has at least 6.7 ns to settle on the new code before the next rising edge.
  logic high_next;
  assign high_next = (pos_next >= 3'({1'b0, gap_next})) && (pos_next < 3'({1'b0, gap_next}) + 3'd2);

  logic done_seen;
  assign done_seen = tgl_sync[1] ^ tgl_sync[2];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tgl_sync <= 3'b000;
    end else begin
      tgl_sync <= {tgl_sync[1:0], done_tgl};
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      en_q       <= 1'b0;
      gap        <= 2'd0;
      pos        <= 3'd0;
      n_pre      <= 3'd0;
      n_clk      <= 10'd0;
      lfsr       <= LFSR_SEED;
      step_clk   <= 1'b0;
      cmp_rst_n  <= 1'b0;
      cn_rst_n   <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      pd_code    <= START;
      pu_code    <= START;
      zq_open    <= 1'b0;
      zq_short   <= 1'b0;
      zq_rail    <= 1'b0;
      zq_timeout <= 1'b0;
    end else begin
      en_q <= zq_en;
      if (busy) begin
        pos   <= pos_next;
        gap   <= gap_next;
        n_clk <= n_clk + 10'd1;
        if (step_end && (state == RESET || state == SETTLE)) n_pre <= n_pre + 3'd1;
        // one LFSR step for each gap drawn
        if (step_end && (state == RUN || next_is_run)) lfsr <= {lfsr[5:0], lfsr[6] ^ lfsr[5]};
      end

      case (state)
        IDLE: begin
          step_clk <= 1'b0;
          if (zq_en && !en_q) begin
            state      <= RESET;
            gap        <= 2'd0;
            pos        <= 3'd0;
            n_pre      <= 3'd0;
            n_clk      <= 10'd0;
            busy       <= 1'b1;
            done       <= 1'b0;
            cmp_rst_n  <= 1'b0;
            cn_rst_n   <= 1'b0;
            zq_open    <= 1'b0;
            zq_short   <= 1'b0;
            zq_rail    <= 1'b0;
            zq_timeout <= 1'b0;
          end
        end

        RESET: if (step_end && n_pre == 3'(RESET_STEPS - 1)) begin
          state     <= SETTLE;
          cmp_rst_n <= 1'b1;
          cn_rst_n  <= 1'b1;
        end

        SETTLE: if (next_is_run) begin
          state    <= RUN;
          step_clk <= high_next;  // the first loop step begins with the next clock, after its gap
        end

        RUN: begin
          // A step already begun when done is seen is harmless: zq_cnt holds after its toggle.
          if (done_seen) begin
            state    <= STAGE;
            step_clk <= 1'b0;
          end else if (n_clk == 10'(TIMEOUT_CLKS - 1)) begin
            // Time-out: the previous codes are kept.
            state      <= DONE;
            step_clk   <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b1;
            zq_timeout <= 1'b1;
          end else begin
            step_clk <= high_next;
          end
        end

        STAGE: begin
          // zq_cnt holds since its toggle: its codes and flags are stable here.
          if (!cnt_open && !cnt_short) begin
            pd_code <= cnt_pd_code;
            pu_code <= cnt_pu_code;
          end
          zq_open  <= cnt_open;
          zq_short <= cnt_short;
          zq_rail  <= cnt_rail_pd | cnt_rail_pu;
          busy     <= 1'b0;
          done     <= 1'b1;
          state    <= DONE;
        end

        DONE: begin
          step_clk <= 1'b0;
          if (!zq_en) begin
            state    <= IDLE;
            done     <= 1'b0;
            cn_rst_n <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
