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
  input  logic               locked,
  input  logic               mon_done,
  input  logic [6:0]         mon_code,
  output logic               mon_arm,
  output logic               mon_cal,
  output logic [5:0]         mon_trim_a,
  output logic [5:0]         mon_trim_b,
  output logic               fail,
  output logic               abort,
  output logic               trim_found,
  output logic [5:0]         trim_a_found,
  output logic [5:0]         trim_b_found,
  output logic [14:0]        offset,         // 1/256 code
  output logic signed [15:0] result_min,     // 1/256 code
  output logic signed [15:0] result_max,     // 1/256 code
  output logic signed [23:0] result_sum,     // 1/256 code
  output logic [31:0]        result_sumsq    // 1/256 code squared
);

  typedef enum logic [1:0] {IDLE, ARM, DISARM, SQUARE} state_t;
  typedef enum logic [1:0] {MODE_CAL, MODE_RUN, MODE_TRIM} mode_t;

  state_t state;
  mode_t  mode;

  logic               done_sync;
  logic [5:0]         timer;
  logic [8:0]         sample_count;
  logic [8:0]         sample_total;
  logic [14:0]        code_sum;
  logic [21:0]        code_sumsq;
  logic [6:0]         code_min;
  logic [6:0]         code_max;
  logic [7:0]         sumsq_low;     // fraction bits of the sum of squares
  logic               searching;
  logic [5:0]         search_a;      // trims on trial
  logic [5:0]         search_b;
  logic [5:0]         keep_a;        // trims of the last code accepted
  logic [5:0]         keep_b;
  logic               swapped;       // trial moves the other ring after an overshoot
  logic [3:0]         stride;
  logic               stride_one;
  logic [6:0]         load_code;
  logic [6:0]         prior_code;
  logic               run_locked;    // the run started in lock

  logic [14:0]        code_total;
  logic [21:0]        code_sumsq_total;
  logic [6:0]         low_code;
  logic [6:0]         high_code;
  logic [23:0]        offset_total;
  logic [39:0]        square_step;
  logic               at_start;
  logic               too_large;
  logic               load0_bad;
  logic [5:0]         trim_limit;
  logic [3:0]         next_stride;
  logic [12:0]        next_trial;    // {possible, trim_a, trim_b} after an accepted code
  logic [12:0]        usual_trial;   // single steps from the kept trims
  logic [12:0]        other_trial;
  logic               trial_even;    // total load of the trial trims is even
  logic               keep_even;

  assign sample_total = 9'(1) << log2_samples;
  assign mon_trim_a   = searching ? search_a : trim_a_set;
  assign mon_trim_b   = searching ? search_b : trim_b_set;

  // ============================================================================
  // Trim search
  // ============================================================================
  // The search starts with ring A carrying all of the trim load and moves it
  // to ring B, which shrinks the vernier step and raises the calibration
  // code. It keeps the largest code at most TRIM_HIGH. A conversion that
  // times out (ring B no faster than ring A) or whose code falls (the lap
  // counter wrapped) counts as a code too large. Below code 6 each trial
  // moves 4 codes off ring A and 4 onto ring B, and below code 12 two and
  // two. From code 12 on a trial moves one ring by one code, ring B when the
  // total load (63 - trim_a + trim_b) is even and ring A when it is odd.
  //
  // The binary trims do not add up evenly under mismatch. At the carry from
  // 32 to 31 one ring can move by three codes' worth, which doubled the code
  // of a die at tt in the monitor bench and left it below TRIM_LOW. So when a
  // one-code trial reads too large, the other ring's one-code move from the
  // kept trims is tried before the search ends.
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

  assign at_start   = search_a == 6'd63 && search_b == 6'd0;
  assign too_large  = int'(mon_code) > TRIM_HIGH || mon_code < load_code;
  assign load0_bad  = int'(mon_code) < LOAD0_LOW || int'(mon_code) > LOAD0_HIGH;
  assign trim_limit = at_start ? 6'(LOAD0_CYCLES - 1) : 6'(TIMEOUT - 1);

  assign trial_even = search_a[0] ^ search_b[0];
  assign keep_even  = keep_a[0] ^ keep_b[0];

  // one ring moved by one code, {possible, trim_a, trim_b}
  function automatic logic [12:0] single_step(input logic [5:0] a, input logic [5:0] b, input logic move_b);
    if (move_b && b != 6'd63) return {1'b1, a, 6'(b + 6'd1)};
    if (!move_b && a != 6'd0) return {1'b1, 6'(a - 6'd1), b};
    return {1'b0, a, b};
  endfunction

  always_comb begin
    if (stride_one || mon_code >= 7'd12) next_stride = 4'd1;
    else if (mon_code >= 7'd6)           next_stride = 4'd4;
    else                                 next_stride = 4'd8;
    if (next_stride > 4'd1 && (search_a < 6'(next_stride >> 1) || search_b > 6'd63 - 6'(next_stride >> 1)))
      next_stride = 4'd1;
    if (next_stride > 4'd1)
      next_trial = {1'b1, 6'(search_a - 6'(next_stride >> 1)), 6'(search_b + 6'(next_stride >> 1))};
    else
      next_trial = single_step(search_a, search_b, trial_even);
    usual_trial = single_step(keep_a, keep_b, keep_even);
    other_trial = single_step(keep_a, keep_b, !keep_even);
  end

  // ============================================================================
  // Accumulation
  // ============================================================================
  // A run keeps the codes, not the values: their smallest, largest, sum and
  // sum of squares. A value is v = 256 c - offset, so with n samples
  //
  //   sum v   = 256 sum c - n offset
  //   sum v^2 = 65536 sum c^2 + offset (n offset - 512 sum c)
  //
  // The square of a code is 7 bits by 7. The product with the offset takes
  // 15 ref cycles after the last conversion, one offset bit a cycle from the
  // top, and MON_SUMSQ is the sum of squares over 256 rounded down.

  assign code_total       = code_sum + 15'(mon_code);
  assign code_sumsq_total = code_sumsq + 22'(14'(mon_code) * 14'(mon_code));
  assign low_code         = (mon_code < code_min) ? mon_code : code_min;
  assign high_code        = (mon_code > code_max) ? mon_code : code_max;
  assign offset_total     = 24'(offset) << log2_samples;
  assign square_step      = offset[4'd14 - timer[3:0]] ? 40'(offset_total) - 40'({code_sum, 9'd0}) : '0;

  // ============================================================================
  // Conversions
  // ============================================================================

  bbpll_sync done_crossing (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (mon_done),
    .q     (done_sync)
  );

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= IDLE;
      mode         <= MODE_CAL;
      mon_arm      <= 1'b0;
      mon_cal      <= 1'b0;
      fail         <= 1'b0;
      abort        <= 1'b0;
      run_locked   <= 1'b0;
      trim_found   <= 1'b0;
      trim_a_found <= 6'd35;
      trim_b_found <= 6'd32;
      searching    <= 1'b0;
      search_a     <= 6'd63;
      search_b     <= '0;
      keep_a       <= 6'd63;
      keep_b       <= '0;
      swapped      <= 1'b0;
      stride       <= '0;
      stride_one   <= 1'b0;
      load_code    <= '0;
      prior_code   <= '0;
      timer        <= '0;
      sample_count <= '0;
      code_sum     <= '0;
      code_sumsq   <= '0;
      code_min     <= '0;
      code_max     <= '0;
      sumsq_low    <= '0;
      offset       <= '0;
      result_min   <= '0;
      result_max   <= '0;
      result_sum   <= '0;
      result_sumsq <= '0;
    end else begin
      fail       <= 1'b0;
      abort      <= 1'b0;
      trim_found <= 1'b0;

      case (state)
        IDLE: begin
          mon_arm      <= 1'b0;
          timer        <= '0;
          sample_count <= '0;
          code_sum     <= '0;
          code_sumsq   <= '0;
          code_min     <= 7'h7f;
          code_max     <= '0;
          if (trim_start) begin
            mode       <= MODE_TRIM;
            mon_cal    <= 1'b1;
            searching  <= 1'b1;
            search_a   <= 6'd63;
            search_b   <= '0;
            keep_a     <= 6'd63;
            keep_b     <= '0;
            swapped    <= 1'b0;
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
            mode       <= MODE_RUN;
            mon_cal    <= 1'b0;
            run_locked <= locked;
            state      <= DISARM;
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
                if (at_start && (!done_sync || load0_bad)) begin
                  fail      <= 1'b1;
                  searching <= 1'b0;
                  mon_cal   <= 1'b0;
                  state     <= IDLE;
                end else if (!at_start && (!done_sync || too_large)) begin
                  // back to the kept trims: a one-code step after a long
                  // stride, the other ring after a one-code step, else done
                  if (stride > 4'd1 && usual_trial[12]) begin
                    {search_a, search_b} <= usual_trial[11:0];
                    stride     <= 4'd1;
                    stride_one <= 1'b1;
                  end else if (stride > 4'd1 || swapped || !other_trial[12]) begin
                    finish_trim(keep_a, keep_b, load_code, prior_code);
                  end else begin
                    {search_a, search_b} <= other_trial[11:0];
                    swapped <= 1'b1;
                  end
                end else if (!next_trial[12]) begin
                  finish_trim(search_a, search_b, mon_code, load_code);
                end else begin
                  prior_code <= load_code;
                  load_code  <= mon_code;
                  keep_a     <= search_a;
                  keep_b     <= search_b;
                  swapped    <= 1'b0;
                  stride     <= next_stride;
                  {search_a, search_b} <= next_trial[11:0];
                end
              end

              MODE_CAL: begin
                if (mon_code == 7'd0 || mon_code == 7'd127) begin
                  fail      <= 1'b1;
                  searching <= 1'b0;
                  mon_cal   <= 1'b0;
                  state     <= IDLE;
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
                  code_sum     <= code_total;
                  code_sumsq   <= code_sumsq_total;
                  code_min     <= low_code;
                  code_max     <= high_code;
                  if (sample_count + 1'b1 == sample_total) begin
                    result_min <= $signed({1'b0, low_code, 8'd0}) - $signed({1'b0, offset});
                    result_max <= $signed({1'b0, high_code, 8'd0}) - $signed({1'b0, offset});
                    result_sum <= 24'({code_total, 8'd0}) - offset_total;
                    // 65536 sum c^2, shifted 15 times on the way
                    {result_sumsq, sumsq_low} <= 40'({code_sumsq_total, 1'b0});
                    state      <= SQUARE;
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

        // sum v^2 = 65536 sum c^2 + offset (n offset - 512 sum c)
        SQUARE: begin
          timer <= timer + 1'b1;
          {result_sumsq, sumsq_low} <= {result_sumsq[30:0], sumsq_low, 1'b0} + square_step;
          if (timer == 6'd14) begin
            timer <= '0;
            state <= IDLE;
          end
        end

        default: state <= IDLE;
      endcase

      // A run that started in lock and loses it stops, and its results are
      // marked with a minimum above the maximum, which no run produces.
      if (mode == MODE_RUN && run_locked && !locked && (state == DISARM || state == ARM)) begin
        abort      <= 1'b1;
        fail       <= 1'b1;
        mon_arm    <= 1'b0;
        run_locked <= 1'b0;
        timer      <= '0;
        result_min <= 16'sh7fff;
        result_max <= -16'sh8000;
        state      <= IDLE;
      end
    end
  end

  // Keep the chosen trims and calibrate with them, or fail when their code
  // lies outside the window or more than doubles the code before
  task automatic finish_trim(input logic [5:0] chosen_a, input logic [5:0] chosen_b, input logic [6:0] code,
                             input logic [6:0] previous);
    search_a <= chosen_a;
    search_b <= chosen_b;
    if (int'(code) >= TRIM_LOW && int'(code) <= TRIM_HIGH && int'(code) <= 2 * int'(previous)) begin
      trim_found   <= 1'b1;
      trim_a_found <= chosen_a;
      trim_b_found <= chosen_b;
      mode         <= MODE_CAL;
    end else begin
      fail      <= 1'b1;
      searching <= 1'b0;
      mon_cal   <= 1'b0;
      state     <= IDLE;
    end
  endtask

endmodule
