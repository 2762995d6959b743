// zq_fsm: the ZQ calibration sequencer in the 500 MHz word-clock domain.
//
// One ZQ step is 6 word clocks (12 ns, step clock 83.3 MHz = 500 MHz / 6), the step clock high for
// the first 6 ns. On a rising zq_en:
//   reset 1 step (zq_cnt and the comparator held in reset) -> VREF settle 4 steps (48 ns) -> steps
//   of the ZQ loops, each opened by a rising step_clk (tdc_clkgen raises ACT on it) -> codes to the
//   staging registers.
// The loops themselves run in zq_cnt on the comparator's CLK_CN. Only zq_cnt's done toggle
// crosses into this domain, through two flops; the codes and flags that zq_cnt holds from then on
// are read after it. The step clock stops once done is seen (a step that had begun is harmless:
// zq_cnt holds after done).
//
// Step budget (12 ns), worst corner of each term:
//   clk rising -> CLK_CN (decision): 0.61 ns tt, 1.11 ns ss_cold (tdcmp blocks bench, +-1 mV); the
//     step clock stays high 6 ns, above the 1.5 ns that tdcmp asks for.
//   CLK_CN -> new code at the replicas' gates: logic and code buffers, about 0.2 ns.
//   new code -> comparator input settled: the pad itself settles in tens of ps (120 ohm into its
//     0.2 pF), but the filtered input that the rings see sits behind the select gate (zq_mux, about
//     1.8 kohm tt) and the ring's 1.2 kohm into 0.68 pF. Measured in the zq bench at tt (ramp steps
//     of 2.6 mV at the pad): the filtered differential input is within 1/8 LSB (0.3 mV) of its value
//     at the next comparison 6.2 to 6.4 ns after the code change (tau about 2.4 ns); scaled by the
//     select gate's and filter's spread (2.6 kohm at ss_cold, rfac 1.15, cfac 1.1) tau is about
//     3.5 ns at ss, and ln(8) tau = 7.3 ns.
//   Available from the latest code change (1.11 + 0.2 ns) to the next rising edge: 10.7 ns, 1.5
//     times the 7.3 ns needed at ss (3 tau: a residue of 1/24 LSB). An 8 ns step would leave 6.7 ns,
//     short of 7.3 ns at ss; 16 ns would double the simulated time of the zq bench for a residue
//     already below 1/20 LSB.
//   The clock's falling edge kicks the filter too (about 0.2 mV); it comes 4.7 ns or more after the
//     code change and 6 ns before the next comparison.
// VREF is given 48 ns (the divider settles within 1 % in about 15 ns at ss).
//
// Staging: on a good end both codes load; on an open RZQ, a ZQ pin shorted to VDDQ, or the
// time-out (100 steps = 1.2 us from enable, reset and settle steps included; the longest
// calibration is 5 + 2 x (32 + 12) = 93 steps = 1.116 us) the previous codes are kept. zq_rail
// reports a code at its rail with RZQ present; its codes load. The drivers take the staged codes
// only while idle (DR-9). Flags and codes hold until the next calibration; done stays high until
// zq_en falls.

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
    output logic       step_clk,     // ZQ step clock to tdcmp's clk, 83.3 MHz while the loops run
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

  localparam logic [5:0] START = 6'b011111;
  localparam int STEP_CLKS = 6;       // word clocks per ZQ step (12 ns, see the step budget)
  localparam int RESET_STEPS = 1;
  localparam int SETTLE_STEPS = 4;     // 48 ns for VREF
  localparam int TIMEOUT_STEPS = 100; // from enable, reset and settle steps included (worst 93)

  typedef enum logic [2:0] {IDLE, RESET, SETTLE, RUN, STAGE, DONE} state_t;

  state_t     state;
  logic       en_q;        // zq_en one clock ago, for its rising edge
  logic [3:0] clk_div;     // word clock within the step, 0..9
  logic [6:0] n_step;      // steps since enable
  logic [2:0] tgl_sync;    // done_tgl: two synchronising flops and the last value seen

  logic step_end;
  assign step_end = (clk_div == 4'(STEP_CLKS - 1));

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
      clk_div    <= 4'd0;
      n_step     <= 7'd0;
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
      // Step timing: a step is STEP_CLKS word clocks; the step clock is high for the first half.
      clk_div <= step_end ? 4'd0 : clk_div + 4'd1;
      if (step_end && busy) n_step <= n_step + 7'd1;

      case (state)
        IDLE: begin
          step_clk <= 1'b0;
          if (zq_en && !en_q) begin
            state      <= RESET;
            clk_div    <= 4'd0;
            n_step     <= 7'd0;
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

        RESET: if (step_end && n_step == 7'(RESET_STEPS - 1)) begin
          state     <= SETTLE;
          cmp_rst_n <= 1'b1;
          cn_rst_n  <= 1'b1;
        end

        SETTLE: if (step_end && n_step == 7'(RESET_STEPS + SETTLE_STEPS - 1)) begin
          state    <= RUN;
          step_clk <= 1'b1;  // the first loop step begins with the next clock
        end

        RUN: begin
          if (done_seen) begin
            state    <= STAGE;
            step_clk <= 1'b0;
          end else if (step_end && n_step == 7'(TIMEOUT_STEPS - 1)) begin
            // Time-out: the previous codes are kept.
            state      <= DONE;
            step_clk   <= 1'b0;
            busy       <= 1'b0;
            done       <= 1'b1;
            zq_timeout <= 1'b1;
          end else begin
            // High for the first half of each step's word clocks, low for the second.
            step_clk <= step_end || (clk_div < 4'(STEP_CLKS / 2 - 1));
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
