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
// Each loop starts at 011111 and ramps by one code a step until the first reversal. The reversal
// step is the first of 12 tracking steps; the first 6 compare straight, the last 6 chopped (chop = 1
// swaps the comparator's inputs ahead of its filter capacitors, and outp ^ chop undoes it). The
// loop's code is the rounded mean of the 12 codes compared, so the comparator's offset cancels and
// the bounce of VDDQ is averaged (DR-3). The reference's stop rule (end after the second flip of
// the comparator output, in its section 2.4) is not used.
//
// Rails (DR-4): four outward decisions in a row at code 0 or 63 end the ramp. In the pull-down
// loop one more step compares the pad with VDDQ/4 (at code 0, sel_lo) or 3 VDDQ/4 (at code 63,
// sel_hi): a pad below VDDQ/4 is an open RZQ, a pad above 3 VDDQ/4 a ZQ pin shorted to VDDQ; both
// end the calibration and the previous codes are kept by zq_fsm. Otherwise the code stays at its
// rail, rail_pd is raised, and the pull-up loop follows. The pull-up loop has no external part to
// test, so four outward decisions at a rail raise rail_pu and end it at the rail.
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
    output logic       chop,       // swaps the comparator's inputs for the last 6 tracking steps
    output logic       sel_mid,    // comparator vinp from the replica mid node (pull-up loop)
    output logic       sel_lo,     // comparator vinn from VDDQ/4 (open check)
    output logic       sel_hi,     // comparator vinn from 3 VDDQ/4 (short check)
    output logic       open_flag,  // ZQ pad below VDDQ/4 at PD code 0: RZQ open
    output logic       short_flag, // ZQ pad above 3 VDDQ/4 at PD code 63: ZQ shorted to VDDQ
    output logic       rail_pd,    // PD code at a rail with RZQ present
    output logic       rail_pu,    // PU code at a rail
    output logic       done_tgl    // toggles once when the calibration ends
);

  localparam logic [5:0] START = 6'b011111;  // MSB low, the rest high
  localparam int TRACK = 12;                 // tracking steps: 6 straight, 6 chopped
  localparam int OUTWARD = 4;                // outward decisions at a rail before the check

  typedef enum logic [1:0] {RAMP, TRACKING, CHECK, DONE} phase_t;

  phase_t     phase;
  logic       prev_up;     // the last ramp decision (valid once first_step is low)
  logic       first_step;  // no decision taken yet in this loop
  logic [3:0] n_track;     // tracking steps taken
  logic [9:0] sum;         // sum of the tracked codes, at most 12 x 63 = 756
  logic [2:0] n_out;       // outward decisions in a row at a rail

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

  logic at_rail_outward;  // this decision asks for a code beyond a rail
  assign at_rail_outward = (up && code == 6'd63) || (!up && code == 6'd0);

  // Rounded mean of the 12 tracked codes, this step's code included: floor((sum + code + 6) / 12).
  logic [9:0] total;
  logic [5:0] mean;
  assign total = sum + {4'd0, code};
  assign mean  = 6'((total + 10'd6) / 10'd12);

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
      phase      <= RAMP;
      prev_up    <= 1'b0;
      first_step <= 1'b1;
      n_track    <= 4'd0;
      sum        <= 10'd0;
      n_out      <= 3'd0;
    end else begin
      case (phase)
        RAMP: begin
          first_step <= 1'b0;
          prev_up    <= up;
          if (!first_step && up != prev_up) begin
            // First reversal: this step is the first tracking step.
            phase   <= TRACKING;
            n_track <= 4'd1;
            sum     <= {4'd0, code};
            n_out   <= 3'd0;
            set_code(stepped);
          end else if (at_rail_outward) begin
            if (n_out == 3'(OUTWARD - 1)) begin
              n_out <= 3'd0;
              if (!sel_mid) begin
                // Pull-down loop: one step against VDDQ/4 or 3 VDDQ/4.
                phase  <= CHECK;
                sel_lo <= (code == 6'd0);
                sel_hi <= (code == 6'd63);
              end else begin
                rail_pu  <= 1'b1;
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

        TRACKING: begin
          if (n_track == 4'(TRACK - 1)) begin
            // The 12th tracking decision: the loop's code is the rounded mean.
            set_code(mean);
            chop <= 1'b0;
            end_loop();
          end else begin
            sum     <= total;
            n_track <= n_track + 4'd1;
            chop    <= (n_track + 4'd1 >= 4'(TRACK / 2));
            set_code(stepped);
          end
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

  // Write the running loop's code.
  task automatic set_code(input logic [5:0] value);
    if (sel_mid) pu_code <= value;
    else         pd_code <= value;
  endtask

  // End the running loop: the pull-down loop hands over to the pull-up loop at START.
  task automatic end_loop();
    if (!sel_mid) begin
      sel_mid    <= 1'b1;
      phase      <= RAMP;
      first_step <= 1'b1;
      n_track    <= 4'd0;
      sum        <= 10'd0;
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
