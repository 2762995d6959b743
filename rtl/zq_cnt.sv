// zq_cnt: the ZQ loops in the comparator's counter-clock domain (CLK_CN from tdc_clkgen).
//
// One CLK_CN edge per ZQ step, raised by tdc_clkgen after the mutex of tdc_pd has resolved. The
// decision is taken once, on that edge, and the code moves on the same edge (DR-1): there is no
// second flop between the comparator and the counter. Every flop here has the asynchronous reset
// cn_rst_n, which zq_fsm holds low for the reset step, while no CLK_CN can come.
//
// Pull-down loop (sel_mid = 0): the comparator sees the ZQ pad against VDDQ/2. The pad is high
// when the pull-down replica is weaker than RZQ, so 'pad above' counts the PD code up.
// Pull-up loop (sel_mid = 1): the comparator sees the replica's mid node against VDDQ/2. Mid is
// high when the pull-up replica is stronger than the pull-down replica, so 'mid above' counts the
// PU code down.
//
// Each loop (architecture section 4, revision 2, with the successive-approximation start and 24 + 24
// settled decisions; review cases R3-1 and R3-3):
//   SAR       from 011111 (R4-5), 6 decisions MSB first, each settling one bit: every trial has the
//             bit under test low and the bits below it high, the bit is set on a decision for a higher
//             code ('up') and left low otherwise, and the next bit down is cleared for the next trial
//             (the sixth decision only sets or leaves bit 0). An ideal comparator leaves the smallest
//             code above the threshold;
//   RAMP      from there by one code a step until the first reversal, so a SAR decision that the
//             bounce tipped is walked back; the reversing decision is the first settled one (an ideal
//             comparator: one step down, then the reversal);
//   STRAIGHT  24 settled decisions with the comparator's inputs straight, each code compared summed;
//   RECONV    chop = 1 (the inputs swapped ahead of the filter capacitors; outp ^ chop undoes it),
//             then the loop steps on, not counted, until its next reversal, at most 8 decisions: the
//             chop moves the threshold by twice the offset, and the loop must reach it before counting;
//   CHOPPED   24 settled decisions chopped, summed;
//   the loop's code is the mean of the 48 codes, rounded half up: floor((sum + 24) / 48). Equal
//   counts straight and chopped cancel the comparator's offset; 48 decisions at steps whose start the
//   LFSR of zq_fsm spreads average the bounce of VDDQ (the PD loop's comparator input carries about
//   0.8 mV rms of it at ss_hot on the model, about half a code; 24 decisions left 2 LSB of dither
//   there, doc/failures.md). A noiseless loop alternates n and n + 1, so the mean carries nothing
//   finer than 1 LSB (the quantisation that revision 2 budgets).
// Length (the selects' discarded decisions and the 6 reset and settle steps of zq_fsm included), for
// a comparator without bounce: a loop is 6 SAR + 1 ramp + 24 straight + at most 8 re-converging + 24
// chopped = 63 decisions at most (the re-convergence takes 8 only for an offset of about 4 LSB or more;
// 1 without offset). The worst calibration is 6 + 63 + 1 + 63 = 133 steps: 1.45 us at the mean step
// (11 ns) and 1.83 us if every loop step drew the longest (14 ns), below zq_fsm's 1.9 us time-out.
// Its 127 loop steps are one whole period of zq_fsm's 7-bit LFSR, whose gaps over a period sum to
// exactly 192 word clocks, so the drawn steps give 1.45 us whatever the LFSR's state; every code that
// a tipped SAR decision leaves between the SAR's end and the threshold adds one ramp step (on the
// real-number model with 6 mV of offset and the aggressors at ss_hot, bench zqmodel: 113 to 128
// decisions, the longest calibration 1.461 us). A rail ends a loop sooner (6 SAR + 4 outward +
// discard + check), and an open or shorted pin the calibration after 12 decisions.
// DISCARD: after every change of the comparator's input select (the pull-up loop's start, the rail
// check's select and the return from it) one decision is taken and thrown away, so the settling of a
// select never decides a code.
//
// Rails (DR-4): four outward decisions in a row at code 0 or 63 end the ramp (the SAR's decisions do
// not count; an ideal comparator leaves the SAR at 0 or 63 when the threshold lies beyond that rail).
// In the pull-down loop the selects then compare the pad with VDDQ/4 (at code 0, sel_lo) or
// 3 VDDQ/4 (at code 63, sel_hi), one decision is discarded, and the next one checks: a pad below
// VDDQ/4 is an open RZQ, a pad above 3 VDDQ/4 a ZQ pin shorted to VDDQ; both end the calibration
// and zq_fsm keeps the previous codes. Otherwise the code stays at its rail, rail_pd is raised, and
// the pull-up loop follows. The pull-up loop has no external part to test, so four outward decisions
// at a rail raise rail_pu and end it at the rail.
//
// When the calibration ends, done_tgl toggles once; it is the only signal that zq_fsm
// synchronises. From then on every register holds (a late CLK_CN changes nothing), so zq_fsm reads
// the codes and flags after the toggle without a handshake.

`timescale 1ns / 1ps

module zq_cnt (
    input  logic       clk_cn,     // tdc_clkgen's counter clock: rises once a step, after the decision
    input  logic       cn_rst_n,   // asynchronous reset of every flop here, active low, from zq_fsm
    input  logic       outp,       // tdc_pd's decision: vinp above vinn (inverted while chop = 1)
    output logic [5:0] pd_code,    // pull-down code, to both PD replicas and (staged) the drivers
    output logic [5:0] pu_code,    // pull-up code, to the PU replica and (staged) the drivers
    output logic       chop,       // swaps the comparator's inputs for re-convergence and the chopped decisions
    output logic       sel_mid,    // comparator vinp from the replica mid node (pull-up loop)
    output logic       sel_lo,     // comparator vinn from VDDQ/4 (open check)
    output logic       sel_hi,     // comparator vinn from 3 VDDQ/4 (short check)
    output logic       open_flag,  // ZQ pad below VDDQ/4 at PD code 0: RZQ open
    output logic       short_flag, // ZQ pad above 3 VDDQ/4 at PD code 63: ZQ shorted to VDDQ
    output logic       rail_pd,    // PD code at a rail with RZQ present
    output logic       rail_pu,    // PU code at a rail
    output logic       done_tgl    // toggles once when the calibration ends
);

  localparam logic [5:0] START = 6'b011111;  // the SAR's first trial: MSB low, the rest high
  localparam logic [5:0] MSB = 6'b100000;    // the first bit under test
  localparam int SETTLED = 24;               // settled decisions straight, and again chopped
  localparam int RECONV_MAX = 8;             // uncounted decisions after the chop, at most
  localparam int OUTWARD = 4;                // outward decisions at a rail before the check

  typedef enum logic [2:0] {SAR, RAMP, STRAIGHT, RECONV, CHOPPED, DISCARD, CHECK, DONE} phase_t;

  phase_t      phase;
  logic [5:0]  sar_bit;     // the bit under test, one-hot (MSB first)
  logic        prev_up;     // the last decision's direction (valid once first_step is low)
  logic        first_step;  // no decision taken yet in this ramp or re-convergence
  logic [5:0]  n_set;       // settled decisions counted in this loop, 0..48
  logic [3:0]  n_rc;        // uncounted decisions since the chop, 0..8
  logic [11:0] sum;         // sum of the settled codes, at most 48 x 63 = 3024
  logic [2:0]  n_out;       // outward decisions in a row at a rail

  // The decision with the chop undone: the selected input is above the selected reference.
  logic above;
  assign above = outp ^ chop;

  // The code of the running loop, and its direction: PD counts up on 'above', PU counts down.
  logic [5:0] code;
  logic       up;
  assign code = sel_mid ? pu_code : pd_code;
  assign up   = sel_mid ? ~above : above;

  logic [5:0] stepped;  // the code moved one step, held at the rails
  assign stepped = up ? ((code == 6'd63) ? code : code + 6'd1)
                      : ((code == 6'd0)  ? code : code - 6'd1);

  // The SAR's next code: the bit under test set ('up') or left low, the next bit down cleared for its
  // trial (the bits below it are still high).
  logic [5:0] sar_next;
  assign sar_next = (up ? (code | sar_bit) : code) & ~(sar_bit >> 1);

  logic at_rail_outward;  // this decision asks for a code beyond a rail
  assign at_rail_outward = (up && code == 6'd63) || (!up && code == 6'd0);

  // The sum with this decision's code, and the rounded-half-up mean of all 48: floor((total + 24) / 48).
  logic [11:0] total;
  logic [5:0]  mean;
  assign total = sum + {6'd0, code};
  assign mean  = 6'((total + 12'd24) / 12'd48);

  always_ff @(posedge clk_cn or negedge cn_rst_n) begin
    if (!cn_rst_n) begin
      pd_code    <= START;
      pu_code    <= START;
      chop       <= 1'b0;
      sel_mid    <= 1'b0;
      sel_lo     <= 1'b0;
      sel_hi     <= 1'b0;
      open_flag  <= 1'b0;
      short_flag <= 1'b0;
      rail_pd    <= 1'b0;
      rail_pu    <= 1'b0;
      done_tgl   <= 1'b0;
      phase      <= SAR;
      sar_bit    <= MSB;
      prev_up    <= 1'b0;
      first_step <= 1'b1;
      n_set      <= 6'd0;
      n_rc       <= 4'd0;
      sum        <= 12'd0;
      n_out      <= 3'd0;
    end else begin
      case (phase)
        SAR: begin
          // One bit settled a decision; after bit 0 the ramp starts from the SAR's code.
          set_code(sar_next);
          sar_bit <= sar_bit >> 1;
          if (sar_bit[0]) begin
            phase      <= RAMP;
            first_step <= 1'b1;
            n_out      <= 3'd0;
          end
        end

        RAMP: begin
          first_step <= 1'b0;
          prev_up    <= up;
          if (!first_step && up != prev_up) begin
            // First reversal: this decision is the first settled one.
            phase <= STRAIGHT;
            count_settled();
            set_code(stepped);
          end else if (at_rail_outward) begin
            if (n_out == 3'(OUTWARD - 1)) begin
              n_out <= 3'd0;
              if (!sel_mid) begin
                // Pull-down loop: select VDDQ/4 or 3 VDDQ/4, discard one decision, then check.
                phase  <= DISCARD;
                sel_lo <= (code == 6'd0);
                sel_hi <= (code == 6'd63);
              end else begin
                rail_pu <= 1'b1;
                end_calibration();
              end
            end else begin
              n_out <= n_out + 3'd1;
            end
          end else begin
            n_out <= 3'd0;
            set_code(stepped);
          end
        end

        STRAIGHT: begin
          count_settled();
          set_code(stepped);
          if (n_set == 6'(SETTLED - 1)) begin
            // The 24th straight decision: chop from the next one on, and re-converge.
            chop       <= 1'b1;
            phase      <= RECONV;
            first_step <= 1'b1;
            n_rc       <= 4'd0;
          end
        end

        RECONV: begin
          first_step <= 1'b0;
          prev_up    <= up;
          if ((!first_step && up != prev_up) || n_rc == 4'(RECONV_MAX)) begin
            // Re-converged (or the limit reached): this decision is the first chopped settled one.
            phase <= CHOPPED;
            count_settled();
          end else begin
            n_rc <= n_rc + 4'd1;
          end
          set_code(stepped);
        end

        CHOPPED: begin
          if (n_set == 6'(2 * SETTLED - 1)) begin
            // The 48th settled decision: the loop's code is the rounded mean.
            set_code(mean);
            chop <= 1'b0;
            end_loop();
          end else begin
            count_settled();
            set_code(stepped);
          end
        end

        DISCARD: begin
          // A select has just changed: this decision is thrown away.
          // (the pull-up loop's start: its SAR from START)
          if (sel_lo || sel_hi) phase <= CHECK;
          else                 phase <= SAR;
        end

        CHECK: begin
          sel_lo <= 1'b0;
          sel_hi <= 1'b0;
          if (sel_lo && !above) begin
            open_flag <= 1'b1;
            end_calibration();
          end else if (sel_hi && above) begin
            short_flag <= 1'b1;
            end_calibration();
          end else begin
            rail_pd <= 1'b1;
            end_loop();
          end
        end

        DONE: ;  // hold everything until the next reset

        default: phase <= DONE;
      endcase
    end
  end

  // Count this decision's code as a settled one.
  task automatic count_settled();
    sum   <= total;
    n_set <= n_set + 6'd1;
  endtask

  // Write the running loop's code.
  task automatic set_code(input logic [5:0] value);
    if (sel_mid) pu_code <= value;
    else         pd_code <= value;
  endtask

  // End the running loop: the pull-down loop hands over to the pull-up loop, whose code is still at
  // START (its reset value) and whose first decision is discarded (sel_mid changes) before its SAR;
  // the pull-up loop ends the calibration.
  task automatic end_loop();
    if (!sel_mid) begin
      sel_mid    <= 1'b1;
      phase      <= DISCARD;
      sar_bit    <= MSB;
      first_step <= 1'b1;
      n_set      <= 6'd0;
      sum        <= 12'd0;
      n_out      <= 3'd0;
    end else begin
      end_calibration();
    end
  endtask

  task automatic end_calibration();
    phase    <= DONE;
    chop     <= 1'b0;
    done_tgl <= ~done_tgl;
  endtask

endmodule
