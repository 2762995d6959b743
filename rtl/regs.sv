// regs: the slice's register block (map and rules in doc/regs.md), on an APB bus in the word-clock domain
// with zero wait states. It holds the ZQ control, the code staging that hands each byte new driver codes
// only in a clock where that byte drives and terminates nothing, and each byte's trained settings. A
// byte's res_load pulse loads its train's results into its fields, and an APB write in the same clock
// wins for the register it writes.

`timescale 1ns / 1ps

module regs (
    // APB
    input  logic        clk,           // PCLK: 500 MHz word clock
    input  logic        rst_n,         // PRESETn: asynchronous reset, active low
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    // ZQ (zq_top)
    output logic        zq_en,
    input  logic        zq_busy,
    input  logic        zq_done,
    input  logic        zq_open,
    input  logic        zq_short,
    input  logic        zq_rail,
    input  logic        zq_timeout,
    input  logic [5:0]  zq_pd_code,
    input  logic [5:0]  zq_pu_code,
    // code staging, per byte
    input  logic [1:0]  oe_dq,
    input  logic [1:0]  odt_dq,
    input  logic [1:0]  oe_dqs,
    input  logic [1:0]  odt_dqs,
    output logic [1:0]  code_ld,       // the byte's code register loads stg_pd/stg_pu
    output logic [1:0]  code_hold,     // the clock after a load: the byte's oe and odt stay off
    output logic [5:0]  stg_pd,
    output logic [5:0]  stg_pu,
    // training results
    output logic [15:0][5:0] dq_dly,       // read delay code per DQ bit
    output logic [15:0][3:0] dq_uioff,     // whole-UI offset per DQ bit (deser)
    output logic [1:0][5:0]  wdqs_trim,    // write-DQS delay code per byte
    output logic [1:0][2:0]  wdqs_launch,  // write-DQS whole-UI shift per byte (ser16to8)
    output logic [1:0][2:0]  wdq_launch,   // write-DQ whole-UI shift per byte (ser16to8)
    output logic [1:0][7:0]  gate_open,    // read gate's opening per byte, UI from the read command
    output logic [1:0][7:0]  gate_close,   // read gate's closing per byte (first UI off)
    // train's results, per byte
    input  logic [1:0]       res_load,
    input  logic [15:0][5:0] res_dq_dly,
    input  logic [15:0][3:0] res_dq_uioff,
    input  logic [1:0][5:0]  res_wdqs_trim,
    input  logic [1:0][2:0]  res_wdqs_launch,
    input  logic [1:0][2:0]  res_wdq_launch,
    input  logic [1:0][7:0]  res_gate_open,
    input  logic [1:0][7:0]  res_gate_close
);

  localparam logic [5:0] CODE_RST = 6'b011111;

  localparam logic [7:0] A_ZQ_CTRL = 8'h00, A_ZQ_STATUS = 8'h04, A_ZQ_CODES = 8'h08,
                         A_CODE_OVR = 8'h0C, A_CODE_STAGED = 8'h10, A_WDQS0 = 8'h14, A_WDQS1 = 8'h18,
                         A_GATE0 = 8'h1C, A_GATE1 = 8'h20, A_DQ0 = 8'h40;

  // ---- registers ----
  logic       zq_enable;
  logic       zq_start_pend;
  logic [5:0] ovr_pd, ovr_pu;
  logic       ovr_pd_en, ovr_pu_en;
  logic [1:0] code_pend;

  // ---- decode ----
  logic        acc, wr;
  logic        mapped, ro, bad;
  logic [31:0] rd;
  logic        is_dq, unaligned;
  logic [3:0]  dq_i;
  logic [31:0] rd_dq, rd_wdqs0, rd_wdqs1;

  assign acc       = psel && penable;
  assign unaligned = (paddr[1:0] != 2'b00);
  assign is_dq     = (paddr[7:6] == 2'b01);         // 0x40..0x7C
  assign dq_i      = paddr[5:2];
  assign rd_dq     = {20'd0, dq_uioff[dq_i], 2'd0, dq_dly[dq_i]};
  assign rd_wdqs0  = {17'd0, wdq_launch[0], 1'b0, wdqs_launch[0], 2'd0, wdqs_trim[0]};
  assign rd_wdqs1  = {17'd0, wdq_launch[1], 1'b0, wdqs_launch[1], 2'd0, wdqs_trim[1]};

  always_comb begin
    mapped = 1'b1;
    ro     = 1'b0;
    rd     = '0;
    if (unaligned) begin
      mapped = 1'b0;
    end else if (is_dq) begin
      rd = rd_dq;
    end else begin
      case (paddr)
        A_ZQ_CTRL:     rd = {31'd0, zq_enable};
        A_ZQ_STATUS: begin
          ro = 1'b1;
          rd = {22'd0, code_pend, 1'b0, zq_en, zq_timeout, zq_rail, zq_short, zq_open, zq_done, zq_busy};
        end
        A_ZQ_CODES: begin
          ro = 1'b1;
          rd = {18'd0, zq_pu_code, 2'd0, zq_pd_code};
        end
        A_CODE_OVR:    rd = {14'd0, ovr_pu_en, ovr_pd_en, 2'd0, ovr_pu, 2'd0, ovr_pd};
        A_CODE_STAGED: begin
          ro = 1'b1;
          rd = {18'd0, stg_pu, 2'd0, stg_pd};
        end
        A_WDQS0:       rd = rd_wdqs0;
        A_WDQS1:       rd = rd_wdqs1;
        A_GATE0:       rd = {16'd0, gate_close[0], gate_open[0]};
        A_GATE1:       rd = {16'd0, gate_close[1], gate_open[1]};
        default:       mapped = 1'b0;
      endcase
    end
    bad = !mapped || (pwrite && ro);
  end

  assign wr      = acc && pwrite && !bad;
  assign pready  = 1'b1;
  assign pslverr = acc && bad;
  assign prdata  = (acc && !pwrite && !bad) ? rd : 32'd0;

  // ---- ZQ control ----
  logic en_next;
  assign en_next = (wr && paddr == A_ZQ_CTRL) ? pwdata[0] : zq_enable;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      zq_enable     <= 1'b0;
      zq_start_pend <= 1'b0;
      zq_en         <= 1'b0;
    end else begin
      zq_enable <= en_next;
      if (!en_next) begin
        zq_en         <= 1'b0;
        zq_start_pend <= 1'b0;
      end else if (wr && paddr == A_ZQ_CTRL && pwdata[1]) begin
        zq_en         <= 1'b0;   // low for this clock, high the next: a rising edge
        zq_start_pend <= 1'b1;
      end else if (zq_start_pend) begin
        zq_en         <= 1'b1;
        zq_start_pend <= 1'b0;
      end
    end
  end

  // ---- overrides and training results ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ovr_pd    <= CODE_RST;
      ovr_pu    <= CODE_RST;
      ovr_pd_en <= 1'b0;
      ovr_pu_en <= 1'b0;
      for (int b = 0; b < 2; b++) begin
        wdqs_trim[b]   <= '0;
        wdqs_launch[b] <= '0;
        wdq_launch[b]  <= '0;
        gate_open[b]   <= '0;
        gate_close[b]  <= '0;
      end
      for (int i = 0; i < 16; i++) begin
        dq_dly[i]   <= '0;
        dq_uioff[i] <= '0;
      end
    end else begin
      for (int b = 0; b < 2; b++)
        if (res_load[b]) begin
          wdqs_trim[b]   <= res_wdqs_trim[b];
          wdqs_launch[b] <= res_wdqs_launch[b];
          wdq_launch[b]  <= res_wdq_launch[b];
          gate_open[b]   <= res_gate_open[b];
          gate_close[b]  <= res_gate_close[b];
          for (int i = 0; i < 8; i++) begin
            dq_dly[8 * b + i]   <= res_dq_dly[8 * b + i];
            dq_uioff[8 * b + i] <= res_dq_uioff[8 * b + i];
          end
        end

      // a write in the load's clock wins for its register
      if (wr) begin
        if (is_dq) begin
          dq_dly[dq_i]   <= pwdata[5:0];
          dq_uioff[dq_i] <= pwdata[11:8];
        end else begin
          case (paddr)
            A_CODE_OVR: begin
              ovr_pd    <= pwdata[5:0];
              ovr_pu    <= pwdata[13:8];
              ovr_pd_en <= pwdata[16];
              ovr_pu_en <= pwdata[17];
            end
            A_WDQS0: begin
              wdqs_trim[0]   <= pwdata[5:0];
              wdqs_launch[0] <= pwdata[10:8];
              wdq_launch[0]  <= pwdata[14:12];
            end
            A_WDQS1: begin
              wdqs_trim[1]   <= pwdata[5:0];
              wdqs_launch[1] <= pwdata[10:8];
              wdq_launch[1]  <= pwdata[14:12];
            end
            A_GATE0: begin
              gate_open[0]  <= pwdata[7:0];
              gate_close[0] <= pwdata[15:8];
            end
            A_GATE1: begin
              gate_open[1]  <= pwdata[7:0];
              gate_close[1] <= pwdata[15:8];
            end
            default: ;
          endcase
        end
      end
    end
  end

  // ---- code staging (DR-9) ----
  logic [5:0] eff_pd, eff_pu;
  logic       changed;
  logic [1:0] idle;

  assign eff_pd  = ovr_pd_en ? ovr_pd : zq_pd_code;
  assign eff_pu  = ovr_pu_en ? ovr_pu : zq_pu_code;
  assign changed = (eff_pd != stg_pd) || (eff_pu != stg_pu);
  assign idle    = ~(oe_dq | odt_dq | oe_dqs | odt_dqs);
  assign code_ld = code_pend & idle;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stg_pd    <= CODE_RST;
      stg_pu    <= CODE_RST;
      code_pend <= 2'b11;
      code_hold <= 2'b00;
    end else begin
      stg_pd    <= eff_pd;
      stg_pu    <= eff_pu;
      code_hold <= code_ld;
      if (changed) code_pend <= 2'b11;
      else         code_pend <= code_pend & ~code_ld;
    end
  end

endmodule
