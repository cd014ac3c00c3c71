// ==============================================================================
// bbpll_monitor_ctrl.sv    TDC monitor calibration, trim and accumulation
// ==============================================================================
`timescale 1ns/1ps

module bbpll_monitor_ctrl #(
  parameter int TIMEOUT      = 32,
  parameter int TRIM_LOW     = 48,
  parameter int TRIM_HIGH    = 76,
  parameter int LOAD0_LOW    = 1,
  parameter int LOAD0_HIGH   = 15,
  parameter int LOAD0_CYCLES = 8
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
  output logic [5:0]         trim_a_found,
  output logic [5:0]         trim_b_found,
  output logic [14:0]        offset,         // 1/256 code
  output logic signed [15:0] result_min,     // 1/256 code
  output logic signed [15:0] result_max,     // 1/256 code
  output logic signed [23:0] result_sum,     // 1/256 code
  output logic [31:0]        result_sumsq    // 1/256 code squared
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
  logic [14:0]        code_sum;
  logic signed [15:0] value_min;
  logic signed [15:0] value_max;
  logic signed [23:0] value_sum;
  logic [31:0]        value_sumsq;
  logic               searching;
  logic [6:0]         load;          // ring B load above ring A, in trim codes plus 63
  logic [3:0]         stride;
  logic               stride_one;
  logic [6:0]         load_code;
  logic [6:0]         prior_code;

  logic signed [15:0] value;
  logic [14:0]        magnitude;
  logic [29:0]        product;
  logic [31:0]        square;
  logic [5:0]         search_a;
  logic [5:0]         search_b;
  logic               too_large;
  logic               load0_bad;
  logic [5:0]         trim_limit;
  logic [3:0]         next_stride;

  assign value        = $signed({1'b0, mon_code, 8'd0}) - $signed({1'b0, offset});
  assign magnitude    = value[15] ? 15'(-value) : value[14:0];
  assign product      = 30'(magnitude) * 30'(magnitude);
  assign square       = 32'(product >> 8);
  assign sample_total = 9'(1) << log2_samples;
  assign search_a     = 6'(7'd63 - (load >> 1));
  assign search_b     = 6'((load + 7'd1) >> 1);
  assign mon_trim_a   = searching ? search_a : trim_a_set;
  assign mon_trim_b   = searching ? search_b : trim_b_set;

  // ============================================================================
  // Trim search
  // ============================================================================
  // The search starts with ring A carrying all of the trim load and moves it
  // to ring B one code at a time, which shrinks the vernier step and raises
  // the calibration code. It keeps the largest load whose code is at most
  // TRIM_HIGH. A conversion that times out (ring B no faster than ring A) or
  // whose code falls (the lap counter wrapped) counts as a code too large.
  // Far below the target the load moves by 8 or 4 codes at once. The ratio
  // of the calibration interval to the step of one trim code, 190 to 230
  // over the corners, keeps such a stride short of a wrap.
  //
  // At load 0 the step is the whole trim range less the ring mismatch, and a
  // good vernier counts 2 to 12 laps there within a few cycles. The search
  // fails on a code outside LOAD0_LOW to LOAD0_HIGH, or when that conversion
  // outlasts LOAD0_CYCLES, which a count that wrapped always does (128 laps
  // of ring B take at least 39 ns). A code of 0 means a calibration interval
  // well short of that step. A ring A faster than ring B can still convert,
  // once its edge walks back into a high half of ring B, but its count then
  // only falls as the load moves, so after a true count of LOAD0_HIGH or
  // less no later code reaches TRIM_LOW.
  //
  // The kept code must also be at most twice the code accepted before it.
  // That holds while the calibration interval spans more than TRIM_HIGH trim
  // codes. With STOP a few picoseconds after START the codes stay at a few
  // laps until the step nears zero or turns negative, and then jump into the
  // window in one load.

  assign too_large  = int'(mon_code) > TRIM_HIGH || mon_code < load_code;
  assign load0_bad  = int'(mon_code) < LOAD0_LOW || int'(mon_code) > LOAD0_HIGH;
  assign trim_limit = (load == 0) ? 6'(LOAD0_CYCLES - 1) : 6'(TIMEOUT - 1);

  always_comb begin
    if (stride_one || mon_code >= 7'd24) next_stride = 4'd1;
    else if (mon_code >= 7'd14)          next_stride = 4'd4;
    else                                 next_stride = 4'd8;
    if (8'(load) + 8'(next_stride) > 8'd126)
      next_stride = 4'(7'd126 - load);
  end

  // ============================================================================
  // Conversions
  // ============================================================================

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

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      mode         <= MODE_CAL;
      mon_arm      <= 1'b0;
      mon_cal      <= 1'b0;
      fail         <= 1'b0;
      trim_found   <= 1'b0;
      trim_a_found <= 6'd35;
      trim_b_found <= 6'd32;
      searching    <= 1'b0;
      load         <= '0;
      stride       <= '0;
      stride_one   <= 1'b0;
      load_code    <= '0;
      prior_code   <= '0;
      timer        <= '0;
      sample_count <= '0;
      code_sum     <= '0;
      offset       <= '0;
      value_min    <= '0;
      value_max    <= '0;
      value_sum    <= '0;
      value_sumsq  <= '0;
      result_min   <= '0;
      result_max   <= '0;
      result_sum   <= '0;
      result_sumsq <= '0;
    end else begin
      fail       <= 1'b0;
      trim_found <= 1'b0;

      case (state)
        IDLE: begin
          mon_arm      <= 1'b0;
          timer        <= '0;
          sample_count <= '0;
          code_sum     <= '0;
          value_min    <= 16'sh7fff;
          value_max    <= -16'sh8000;
          value_sum    <= '0;
          value_sumsq  <= '0;
          if (trim_start) begin
            mode       <= MODE_TRIM;
            mon_cal    <= 1'b1;
            searching  <= 1'b1;
            load       <= '0;
            stride     <= '0;
            stride_one <= 1'b0;
            load_code  <= '0;
            prior_code <= '0;
            state      <= DISARM;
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

        // Hold the front end reset until mon_done has dropped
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
          if (done_sync || (mode == MODE_TRIM && timer == trim_limit)) begin
            timer   <= '0;
            mon_arm <= 1'b0;
            state   <= DISARM;

            case (mode)
              MODE_TRIM: begin
                if (load == 0 && (!done_sync || load0_bad)) begin
                  fail      <= 1'b1;
                  searching <= 1'b0;
                  mon_cal   <= 1'b0;
                  state     <= IDLE;
                end else if (load != 0 && (!done_sync || too_large)) begin
                  if (stride > 4'd1) begin
                    load       <= load - 7'(stride) + 1'b1;
                    stride     <= 4'd1;
                    stride_one <= 1'b1;
                  end else begin
                    finish_trim(load - 1'b1, load_code, prior_code);
                  end
                end else if (load == 7'd126) begin
                  finish_trim(load, mon_code, load_code);
                end else begin
                  prior_code <= load_code;
                  load_code  <= mon_code;
                  stride     <= next_stride;
                  load       <= load + 7'(next_stride);
                end
              end

              MODE_CAL: begin
                if (mon_code == 7'd0 || mon_code == 7'd127) begin
                  fail    <= 1'b1;
                  mon_cal <= 1'b0;
                  state   <= IDLE;
                end else begin
                  code_sum     <= code_sum + 15'(mon_code);
                  sample_count <= sample_count + 1'b1;
                  if (sample_count + 1'b1 == sample_total) begin
                    // The mean keeps eight fraction bits, so the offset is
                    // exact for every sample count.
                    offset    <= 15'(code_sum + 15'(mon_code)) << (4'd8 - log2_samples);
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
                  value_sumsq <= value_sumsq + square;
                  if (sample_count + 1'b1 == sample_total) begin
                    result_min   <= (value < value_min) ? value : value_min;
                    result_max   <= (value > value_max) ? value : value_max;
                    result_sum   <= value_sum + 24'(value);
                    result_sumsq <= value_sumsq + square;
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

  // Keep the trims of the chosen load and calibrate with them, or fail when
  // its code lies outside the window or more than doubles the code before
  task automatic finish_trim(input logic [6:0] chosen, input logic [6:0] code, input logic [6:0] previous);
    load <= chosen;
    if (int'(code) >= TRIM_LOW && int'(code) <= TRIM_HIGH && int'(code) <= 2 * int'(previous)) begin
      trim_found   <= 1'b1;
      trim_a_found <= 6'(7'd63 - (chosen >> 1));
      trim_b_found <= 6'((chosen + 7'd1) >> 1);
      mode         <= MODE_CAL;
    end else begin
      fail      <= 1'b1;
      searching <= 1'b0;
      mon_cal   <= 1'b0;
      state     <= IDLE;
    end
  endtask

endmodule
