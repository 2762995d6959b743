// zq_fsm: the ZQ calibration sequencer in the 500 MHz word-clock domain.
//
// Sequence (architecture section 4, revision 2): on a rising zq_en,
//   reset 1 step (zq_cnt and the comparator held in reset) -> VREF settle 5 steps -> the ZQ loops'
//   steps, each opened by a rising step_clk (tdc_clkgen raises ACT on it) -> codes to the staging
//   registers.
// A step is 4 word clocks (8 ns): the step clock high for 2 (4 ns), low for 2. Each loop step is
// preceded by 0 to 3 more word clocks with the step clock low, drawn from a 7-bit LFSR
// (x^7 + x^6 + 1, advanced once a loop step), so steps last 8 to 14 ns (11 ns on average) and the
// comparator samples the aggressors' bounce of VDDQ at phases that do not repeat with their PRBS7
// (127 UI) or the package's resonance (review case R3-1: with a fixed 8 ns step, 64 UI, every
// decision saw one of two bounce values). The LFSR runs on from one calibration to the next and is
// set only by rst_n, so repeated calibrations draw different steps.
// The loops themselves run in zq_cnt on the comparator's CLK_CN. Only zq_cnt's done toggle
// crosses into this domain, through two flops; the codes and flags that zq_cnt holds from then on
// are read after it. The step clock stops once done is seen (a step that had begun is harmless:
// zq_cnt holds after done).
//
// Step budget (8 ns + 0 to 6 ns), from the block benches (architecture section 5, "ZQ time"):
//   clk rising -> CLK_CN (decision): 0.41 ns ff_cold to 1.11 ns ss_cold for 1 mV (bench zqmodel,
//     tdcmp deck); the step clock stays high 4 ns, above the 1.5 ns that tdcmp asks for.
//   CLK_CN -> new code at the replicas' gates: logic and code buffers, about 0.2 ns.
//   new code -> comparator input settled: at least 8 - 1.11 - 0.2 = 6.7 ns to the next rising edge
//     (more after a drawn gap). The comparator's filters (tau 0.93 to 1.13 ns) settle in that time;
//     the select gate (zq_mux) in front of them adds to the time constant that the zq bench measured
//     at tt (about 2.4 ns for the filtered differential input), which leaves about 0.06 of a
//     one-LSB step 6.7 ns later: a lag of the input toward the previous code that the bang-bang loop
//     carries as a small hysteresis, and that the mean of alternating settled codes does not feel.
//   The clock's falling edge kicks the filter too (about 0.2 mV), 4 ns before the next comparison.
// VREF is given 40 ns (the divider settles within 1 % in about 15 ns at ss).
//
// Staging: on a good end both codes load; on an open RZQ, a ZQ pin shorted to VDDQ, or the
// time-out (950 word clocks = 1.9 us from enable, counted in word clocks because steps vary) the
// previous codes are kept. The longest calibration (zq_cnt: each loop 6 SAR decisions, 1 ramp step,
// 24 straight, 8 re-converging and 24 chopped decisions, a comparator offset of 4 LSB or more) is
// 6 + 63 + 1 + 63 = 133 steps, 1.45 us at the mean step and 1.83 us if every loop step drew the
// longest gap; its 127 loop steps are one whole period of the LFSR, whose gaps sum to 192 word
// clocks a period, so the steps drawn give 1.45 us from any LFSR state. zq_rail reports a code at
// its rail with RZQ present; its codes load. The drivers take the staged codes only while idle
// (DR-9). Flags and codes hold until the next calibration; done stays high until zq_en falls.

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
  localparam int SETTLE_STEPS = 5;     // 40 ns for VREF
  localparam int TIMEOUT_CLKS = 950;   // 1.9 us from enable, in word clocks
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

  // The step clock in the next word clock: high for the first two word clocks of the body.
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
