// ==============================================================================
// bbpll_regs.sv    bbpll register block and divider decode
// ==============================================================================
`timescale 1ns/1ps

module bbpll_regs (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               reg_we,
  input  logic [3:0]         reg_addr,
  input  logic [15:0]        reg_wdata,
  output logic [15:0]        reg_rdata,

  // Configuration
  output logic               manual_band,
  output logic               hold_acq,
  output logic [3:0]         div_p,
  output logic               div_ext,
  output logic [4:0]         modulus,
  input  logic [1:0]         modulus_shift,     // N + 1 or N - 1 for the band model's pair
  output logic [3:0]         beta_acq,
  output logic [7:0]         alpha_acq,
  output logic [3:0]         beta_trk,
  output logic [7:0]         alpha_trk,
  output logic [3:0]         track_start,
  output logic [4:0]         preset_band,
  output logic [7:0]         preset_fine,
  output logic               preset_track,
  output logic               preset_settled,
  output logic               preset_align,
  output logic               preset_armed,
  output logic [1:0]         mon_samples,
  output logic [5:0]         trim_a,
  output logic [5:0]         trim_b,

  // Commands
  output logic               start_cmd,
  output logic               restart_cmd,
  output logic               divn_cmd,
  output logic               trim_cmd,
  output logic               cal_cmd,
  output logic               run_cmd,
  output logic               loss_clear,
  output logic               band_step_load,
  output logic [7:0]         band_step_data,

  // Flags kept here
  output logic               err,
  output logic               cal_fail,
  output logic               ref_stop,
  output logic               mon_abort,

  // Status for reads
  input  logic               lock,
  input  logic               loss_of_lock,
  input  logic               band_fail,
  input  logic [4:0]         band,
  input  logic [7:0]         fine,
  input  logic [3:0]         track,
  input  logic [3:0]         seq_state,
  input  logic [3:0]         restarts,
  input  logic [7:0]         band_step,
  input  logic               ref_lost,
  input  logic               monitor_fail,
  input  logic               monitor_abort,
  input  logic               trim_found,
  input  logic [5:0]         trim_a_found,
  input  logic [5:0]         trim_b_found,
  input  logic [14:0]        monitor_offset,
  input  logic signed [15:0] monitor_min,
  input  logic signed [15:0] monitor_max,
  input  logic signed [23:0] monitor_sum,
  input  logic [31:0]        monitor_sumsq
);

  // ============================================================================
  // Register map
  // ============================================================================

  localparam logic [3:0] ADDR_CTRL         = 4'h0;
  localparam logic [3:0] ADDR_DIVN         = 4'h1;
  localparam logic [3:0] ADDR_GEAR_ACQ     = 4'h2;
  localparam logic [3:0] ADDR_GEAR_TRK     = 4'h3;
  localparam logic [3:0] ADDR_PRESET       = 4'h4;
  localparam logic [3:0] ADDR_MON_CTRL     = 4'h5;
  localparam logic [3:0] ADDR_STATUS       = 4'h6;
  localparam logic [3:0] ADDR_CODES        = 4'h7;
  localparam logic [3:0] ADDR_MON_MIN      = 4'h8;
  localparam logic [3:0] ADDR_MON_MAX      = 4'h9;
  localparam logic [3:0] ADDR_MON_SUM      = 4'ha;
  localparam logic [3:0] ADDR_MON_SUMSQ    = 4'hb;
  localparam logic [3:0] ADDR_MON_OFS      = 4'hc;
  localparam logic [3:0] ADDR_SEQ          = 4'hd;
  localparam logic [3:0] ADDR_MON_SUM_HI   = 4'he;
  localparam logic [3:0] ADDR_MON_SUMSQ_HI = 4'hf;

  logic write_ctrl;
  logic write_divn;
  logic write_mon;
  logic write_status;
  logic divn_valid;
  logic manual_reg;
  logic hold_reg;
  logic [4:0] divn;
  logic [4:0] divn_applied;

  assign write_ctrl   = reg_we && reg_addr == ADDR_CTRL;
  assign write_divn   = reg_we && reg_addr == ADDR_DIVN;
  assign write_mon    = reg_we && reg_addr == ADDR_MON_CTRL;
  assign write_status = reg_we && reg_addr == ADDR_STATUS;
  assign divn_valid   = reg_wdata >= 16'd13 && reg_wdata <= 16'd26;

  assign start_cmd   = write_ctrl && reg_wdata[0];
  assign restart_cmd = write_ctrl && reg_wdata[1];
  assign trim_cmd    = write_ctrl && reg_wdata[3];
  assign divn_cmd    = write_divn && divn_valid;
  assign cal_cmd     = write_mon && reg_wdata[0];
  assign run_cmd     = write_mon && reg_wdata[1];
  assign loss_clear  = write_status && reg_wdata[1];

  // SEQ write of the band step, checked and held in the band model
  assign band_step_load = reg_we && reg_addr == ADDR_SEQ;
  assign band_step_data = reg_wdata[7:0];

  // A start in the same write sees the mode bits written with it
  assign manual_band = write_ctrl ? reg_wdata[2] : manual_reg;
  assign hold_acq    = write_ctrl ? reg_wdata[4] : hold_reg;

  // ============================================================================
  // Writes
  // ============================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      manual_reg   <= 1'b0;
      hold_reg     <= 1'b0;
      divn         <= 5'd26;
      beta_acq     <= 4'd2;
      alpha_acq    <= 8'd32;
      beta_trk     <= 4'd1;
      alpha_trk    <= 8'd4;
      track_start  <= 4'd8;
      preset_band  <= 5'd16;
      preset_fine  <= 8'd128;
      preset_track   <= 1'b0;
      preset_settled <= 1'b0;
      preset_align <= 1'b0;
      mon_samples  <= 2'd1;
      trim_a       <= 6'd35;
      trim_b       <= 6'd32;
      err          <= 1'b0;
      cal_fail     <= 1'b0;
      ref_stop     <= 1'b0;
      mon_abort    <= 1'b0;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL:     {hold_reg, manual_reg} <= {reg_wdata[4], reg_wdata[2]};
          ADDR_GEAR_ACQ: {alpha_acq, beta_acq} <= reg_wdata[11:0];
          ADDR_GEAR_TRK: {track_start, alpha_trk, beta_trk} <= reg_wdata;
          ADDR_PRESET:   {preset_settled, preset_align, preset_track, preset_fine, preset_band} <= reg_wdata;
          ADDR_MON_CTRL: {trim_b, trim_a, mon_samples} <= reg_wdata[15:2];
          default: ;
        endcase
      end

      if (divn_cmd)
        divn <= reg_wdata[4:0];

      if (write_divn && !divn_valid)
        err <= 1'b1;
      else if ((write_status && reg_wdata[4]) || divn_cmd)
        err <= 1'b0;

      if (monitor_fail)
        cal_fail <= 1'b1;
      else if ((write_status && reg_wdata[3]) || cal_cmd || run_cmd)
        cal_fail <= 1'b0;

      if (ref_lost)
        ref_stop <= 1'b1;
      else if (write_status && reg_wdata[14])
        ref_stop <= 1'b0;

      if (monitor_abort)
        mon_abort <= 1'b1;
      else if ((write_status && reg_wdata[15]) || cal_cmd || run_cmd)
        mon_abort <= 1'b0;

      if (trim_found) begin
        trim_a <= trim_a_found;
        trim_b <= trim_b_found;
      end
    end
  end

  // PRESET arms the next start only
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n)
      preset_armed <= 1'b0;
    else if (reg_we && reg_addr == ADDR_PRESET)
      preset_armed <= 1'b1;
    else if (start_cmd || restart_cmd)
      preset_armed <= 1'b0;
  end

  // ============================================================================
  // Divider modulus
  // ============================================================================

  // The divider takes a new modulus one cycle after the write, once the
  // sequencer has gated the output.
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) divn_applied <= 5'd26;
    else        divn_applied <= divn;
  end

  assign modulus = divn_applied;

  always_comb begin
    logic [4:0] divided;
    case (modulus_shift)
      2'd1:    divided = divn_applied + 5'd1;
      2'd2:    divided = divn_applied - 5'd1;
      default: divided = divn_applied;
    endcase
    if (divided >= 5'd16) begin
      div_ext = 1'b0;
      div_p   = 4'(divided - 5'd16);
    end else begin
      div_ext = 1'b1;
      div_p   = {1'b0, 3'(divided - 5'd8)};
    end
  end

  // ============================================================================
  // Read data
  // ============================================================================

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:         reg_rdata = {11'd0, hold_reg, 1'b0, manual_reg, 2'd0};
      ADDR_DIVN:         reg_rdata = {11'd0, divn};
      ADDR_GEAR_ACQ:     reg_rdata = {4'd0, alpha_acq, beta_acq};
      ADDR_GEAR_TRK:     reg_rdata = {track_start, alpha_trk, beta_trk};
      ADDR_PRESET:       reg_rdata = {preset_settled, preset_align, preset_track, preset_fine, preset_band};
      ADDR_MON_CTRL:     reg_rdata = {trim_b, trim_a, mon_samples, 2'd0};
      ADDR_STATUS:       reg_rdata = {mon_abort, ref_stop, track, band, err, cal_fail, band_fail, loss_of_lock, lock};
      ADDR_CODES:        reg_rdata = {3'd0, band, fine};
      ADDR_MON_MIN:      reg_rdata = monitor_min;
      ADDR_MON_MAX:      reg_rdata = monitor_max;
      ADDR_MON_SUM:      reg_rdata = monitor_sum[15:0];
      ADDR_MON_SUMSQ:    reg_rdata = monitor_sumsq[15:0];
      ADDR_MON_OFS:      reg_rdata = {1'b0, monitor_offset};
      ADDR_SEQ:          reg_rdata = {seq_state, restarts, band_step};
      ADDR_MON_SUM_HI:   reg_rdata = {{8{monitor_sum[23]}}, monitor_sum[23:16]};
      ADDR_MON_SUMSQ_HI: reg_rdata = monitor_sumsq[31:16];
      default:           reg_rdata = '0;
    endcase
  end

endmodule
