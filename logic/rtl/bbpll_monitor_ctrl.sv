// ==============================================================================
// bbpll_monitor_ctrl.sv    TDC monitor calibration, trim and accumulation
// ==============================================================================
`timescale 1ns/1ps

module bbpll_monitor_ctrl #(
  parameter int TIMEOUT     = 32,
  parameter int CODE_TARGET = 64,
  parameter int CODE_LOW    = 48,
  parameter int CODE_HIGH   = 80
) (
  input  logic               ref_clk,
  input  logic               rst_n,
  input  logic               cal_start,
  input  logic               run_start,
  input  logic               trim_start,
  input  logic [3:0]         log2_samples,
  input  logic [5:0]         trim_a_set,
  input  logic [5:0]         trim_b_set,
  input  logic               mon_done,
  input  logic [6:0]         mon_code,
  output logic               mon_arm,
  output logic               mon_cal,
  output logic [5:0]         mon_trim_a,
  output logic [5:0]         mon_trim_b,
  output logic               fail,
  output logic               trim_found,
  output logic [5:0]         trim_b_found,
  output logic [6:0]         offset,
  output logic signed [15:0] result_min,
  output logic signed [15:0] result_max,
  output logic signed [15:0] result_sum,
  output logic [15:0]        result_sumsq
);

  typedef enum logic [1:0] {IDLE, ARM, DISARM} state_t;
  typedef enum logic [1:0] {MODE_CAL, MODE_RUN, MODE_TRIM} mode_t;

  state_t state;
  mode_t  mode;

  logic               done_meta;
  logic               done_sync;
  logic [5:0]         timer;
  logic [8:0]         sample_count;
  logic [8:0]         sample_total;
  logic [15:0]        code_sum;
  logic signed [8:0]  value_min;
  logic signed [8:0]  value_max;
  logic signed [23:0] value_sum;
  logic [31:0]        value_sumsq;
  logic [2:0]         trim_step;
  logic [5:0]         trim_b_search;
  logic               searching;

  logic signed [8:0]  value;
  logic [17:0]        square;

  assign value        = $signed({2'b00, mon_code}) - $signed({2'b00, offset});
  assign square       = 18'(value * value);
  assign sample_total = 9'(1) << log2_samples;
  assign mon_trim_a   = trim_a_set;
  assign mon_trim_b   = searching ? trim_b_search : trim_b_set;

  // mon_done synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      done_meta <= 1'b0;
      done_sync <= 1'b0;
    end else begin
      done_meta <= mon_done;
      done_sync <= done_meta;
    end
  end

  // Conversion sequencer
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      mode          <= MODE_CAL;
      mon_arm       <= 1'b0;
      mon_cal       <= 1'b0;
      fail          <= 1'b0;
      trim_found    <= 1'b0;
      trim_b_found  <= 6'd32;
      trim_b_search <= 6'd32;
      trim_step     <= '0;
      searching     <= 1'b0;
      timer         <= '0;
      sample_count  <= '0;
      code_sum      <= '0;
      offset        <= '0;
      value_min     <= '0;
      value_max     <= '0;
      value_sum     <= '0;
      value_sumsq   <= '0;
      result_min    <= '0;
      result_max    <= '0;
      result_sum    <= '0;
      result_sumsq  <= '0;
    end else begin
      fail       <= 1'b0;
      trim_found <= 1'b0;

      case (state)
        IDLE: begin
          mon_arm      <= 1'b0;
          timer        <= '0;
          sample_count <= '0;
          code_sum     <= '0;
          value_min    <= 9'sd255;
          value_max    <= -9'sd256;
          value_sum    <= '0;
          value_sumsq  <= '0;
          if (trim_start) begin
            mode          <= MODE_TRIM;
            mon_cal       <= 1'b1;
            searching     <= 1'b1;
            trim_step     <= '0;
            trim_b_search <= 6'd32;
            state         <= DISARM;
          end else if (cal_start) begin
            mode    <= MODE_CAL;
            mon_cal <= 1'b1;
            state   <= DISARM;
          end else if (run_start) begin
            mode    <= MODE_RUN;
            mon_cal <= 1'b0;
            state   <= DISARM;
          end
        end

        // Hold the front end reset until mon_done has dropped.
        DISARM: begin
          mon_arm <= 1'b0;
          timer   <= timer + 1'b1;
          if (!done_sync && timer >= 6'd1) begin
            timer   <= '0;
            mon_arm <= 1'b1;
            state   <= ARM;
          end else if (timer == 6'(TIMEOUT - 1)) begin
            fail      <= 1'b1;
            searching <= 1'b0;
            mon_cal   <= 1'b0;
            state     <= IDLE;
          end
        end

        ARM: begin
          timer <= timer + 1'b1;
          if (done_sync) begin
            timer   <= '0;
            mon_arm <= 1'b0;
            state   <= DISARM;

            case (mode)
              MODE_TRIM: begin
                if (trim_step < 3'd6) begin
                  // A larger ring B load makes the vernier step smaller and the code larger.
                  if (int'(mon_code) > CODE_TARGET)
                    trim_b_search[3'd5 - trim_step] <= 1'b0;
                  if (trim_step < 3'd5)
                    trim_b_search[3'd4 - trim_step] <= 1'b1;
                  trim_step <= trim_step + 1'b1;
                end else if (int'(mon_code) >= CODE_LOW && int'(mon_code) <= CODE_HIGH) begin
                  trim_found   <= 1'b1;
                  trim_b_found <= trim_b_search;
                  mode         <= MODE_CAL;
                end else begin
                  fail      <= 1'b1;
                  searching <= 1'b0;
                  mon_cal   <= 1'b0;
                  state     <= IDLE;
                end
              end

              MODE_CAL: begin
                if (mon_code == 7'd0 || mon_code == 7'd127) begin
                  fail    <= 1'b1;
                  mon_cal <= 1'b0;
                  state   <= IDLE;
                end else begin
                  code_sum     <= code_sum + 16'(mon_code);
                  sample_count <= sample_count + 1'b1;
                  if (sample_count + 1'b1 == sample_total) begin
                    offset    <= 7'((code_sum + 16'(mon_code) + (16'(sample_total) >> 1)) >> log2_samples);
                    searching <= 1'b0;
                    mon_cal   <= 1'b0;
                    state     <= IDLE;
                  end
                end
              end

              default: begin
                if (mon_code == 7'd0 || mon_code == 7'd127) begin
                  fail  <= 1'b1;
                  state <= IDLE;
                end else begin
                  sample_count <= sample_count + 1'b1;
                  if (value < value_min) value_min <= value;
                  if (value > value_max) value_max <= value;
                  value_sum   <= value_sum + 24'(value);
                  value_sumsq <= value_sumsq + 32'(square);
                  if (sample_count + 1'b1 == sample_total) begin
                    result_min   <= 16'(value < value_min ? value : value_min);
                    result_max   <= 16'(value > value_max ? value : value_max);
                    result_sum   <= saturate_signed(value_sum + 24'(value));
                    result_sumsq <= saturate_unsigned(value_sumsq + 32'(square));
                    state        <= IDLE;
                  end
                end
              end
            endcase
          end else if (timer == 6'(TIMEOUT - 1)) begin
            fail      <= 1'b1;
            searching <= 1'b0;
            mon_arm   <= 1'b0;
            mon_cal   <= 1'b0;
            state     <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  function automatic logic signed [15:0] saturate_signed(input logic signed [23:0] wide);
    if (wide > 24'sd32767)       return 16'sd32767;
    else if (wide < -24'sd32768) return -16'sd32768;
    else                         return wide[15:0];
  endfunction

  function automatic logic [15:0] saturate_unsigned(input logic [31:0] wide);
    return (wide > 32'd65535) ? 16'hffff : wide[15:0];
  endfunction

endmodule
