// zq_cnt: the two ZQ loops, clocked by the comparator's CLK_CN once a decision. Each loop settles its
// code by successive approximation from 011111, steps one code at a time to the first reversal, and
// takes the rounded mean of 24 settled decisions with the comparator's inputs straight and 24 chopped,
// so the comparator's offset cancels. A code driven to a rail is checked against VDDQ/4 or 3 VDDQ/4 to
// tell an open or shorted ZQ pin from a real rail. When the calibration ends done_tgl toggles once and
// every register holds, so zq_fsm reads the codes after it without a handshake.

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

  // The running loop's code and direction. The pad above VDDQ/2 means the PD replica is weaker than
  // RZQ, so PD counts up; mid above VDDQ/2 means the PU replica is stronger than the PD one, so PU
  // counts down.
  logic [5:0] code;
  logic       up;
  assign code = sel_mid ? pu_code : pd_code;
  assign up   = sel_mid ? ~above : above;

  logic [5:0] stepped;  // the code moved one step, held at the rails
  assign stepped = up ? ((code == 6'd63) ? code : code + 6'd1)
                      : ((code == 6'd0)  ? code : code - 6'd1);

  // The SAR's next code: the bit under test set ('up') or left low, the next bit down cleared for its
  // trial (the bits below it are still high). An ideal comparator leaves the SAR on the smallest code
  // above its threshold; the ramp then walks back a decision that the bounce tipped.
  logic [5:0] sar_next;
  assign sar_next = (up ? (code | sar_bit) : code) & ~(sar_bit >> 1);

  logic at_rail_outward;  // this decision asks for a code beyond a rail
  assign at_rail_outward = (up && code == 6'd63) || (!up && code == 6'd0);

  // The sum with this decision's code, and the rounded-half-up mean of all 48: floor((total + 24) / 48).
  // A noiseless loop alternates n and n + 1, so the mean is good to 1 LSB.
  logic [11:0] total;
  logic [5:0]  mean;
  assign total = sum + {6'd0, code};
  assign mean  = 6'((total + 12'd24) / 12'd48);

  // The code moves on the same edge that brings its decision. A second flop here would act on the
  // previous step's decision and overshoot (DR-1). zq_fsm holds cn_rst_n low through its reset step,
  // when no CLK_CN can come.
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
            // Four outward decisions at a rail end the ramp (DR-4).
            if (n_out == 3'(OUTWARD - 1)) begin
              n_out <= 3'd0;
              if (!sel_mid) begin
                // Pull-down loop: select VDDQ/4 or 3 VDDQ/4, discard one decision, then check. A pad
                // below VDDQ/4 is an open RZQ, above 3 VDDQ/4 a pin shorted to VDDQ.
                phase  <= DISCARD;
                sel_lo <= (code == 6'd0);
                sel_hi <= (code == 6'd63);
              end else begin
                // The pull-up loop has nothing external to check.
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
            // The 24th straight decision: chop from the next one on, and re-converge. The chop moves
            // the threshold by twice the offset, so the loop walks to it before counting again.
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
          // A select has just changed: this decision is thrown away, so the select's settling
          // decides no code (the pull-up loop's start, the rail check and the return from it).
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
