// ==============================================================================
// bbpll_ctrl.sv    bbpll sequencer, PI filter, lock detect and registers
// ==============================================================================
`timescale 1ns/1ps

module bbpll_ctrl #(
  parameter int LOCK_WINDOW    = 64,
  parameter int LOCK_SUM_MAX   = 16,
  parameter int LOCK_RUN_MAX   = 16,
  parameter int LOSS_RUN       = 32,
  parameter int PIN_CYCLES     = 32,
  parameter int FINE_LOW       = 32,
  parameter int FINE_HIGH      = 223,
  parameter int COARSE_WAIT    = 4,
  parameter int FINE_WAIT      = 32,
  parameter int NEIGHBOUR_WAIT = 16,
  parameter int BAND_SETTLE    = 4,
  parameter int BAND_STEP_INIT = 112,
  parameter int STEP_HOLDOFF   = 64,
  parameter int GEAR_SETTLE    = 255
) (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        late,
  input  logic        div_clk,
  input  logic        mon_done,
  input  logic [6:0]  mon_code,
  input  logic        reg_we,
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [4:0]  band,
  output logic [7:0]  fine,
  output logic [3:0]  div_p,
  output logic        div_ext,
  output logic        div_restart,
  output logic        out_en,
  output logic        mon_arm,
  output logic        mon_cal,
  output logic [5:0]  mon_trim_a,
  output logic [5:0]  mon_trim_b,
  output logic        lock,
  output logic        loss_of_lock,
  output logic        band_fail,
  output logic        cal_fail,
  output logic        err,
  output logic [3:0]  seq_state
);

  // ============================================================================
  // Register map
  // ============================================================================

  localparam logic [3:0] ADDR_CTRL      = 4'h0;
  localparam logic [3:0] ADDR_DIVN      = 4'h1;
  localparam logic [3:0] ADDR_GEAR_ACQ  = 4'h2;
  localparam logic [3:0] ADDR_GEAR_TRK  = 4'h3;
  localparam logic [3:0] ADDR_PRESET    = 4'h4;
  localparam logic [3:0] ADDR_MON_CTRL  = 4'h5;
  localparam logic [3:0] ADDR_STATUS    = 4'h6;
  localparam logic [3:0] ADDR_CODES     = 4'h7;
  localparam logic [3:0] ADDR_MON_MIN   = 4'h8;
  localparam logic [3:0] ADDR_MON_MAX   = 4'h9;
  localparam logic [3:0] ADDR_MON_SUM   = 4'ha;
  localparam logic [3:0] ADDR_MON_SUMSQ = 4'hb;
  localparam logic [3:0] ADDR_MON_OFS   = 4'hc;
  localparam logic [3:0] ADDR_BAND_STEP = 4'hd;
  localparam logic [3:0] ADDR_STATE     = 4'he;

  typedef enum logic [3:0] {
    S_IDLE, S_BAND_SETTLE, S_BAND_COUNT, S_FINE_RESTART, S_FINE_WAIT,
    S_ACQ_RESTART, S_ACQ, S_TRACK, S_FAIL
  } state_t;

  state_t state;

  assign seq_state = state;

  logic        manual_band;
  logic [4:0]  divn;
  logic [3:0]  beta_acq;
  logic [7:0]  alpha_acq;
  logic [3:0]  beta_trk;
  logic [7:0]  alpha_trk;
  logic [4:0]  preset_band;
  logic [7:0]  preset_fine;
  logic        preset_track;
  logic        preset_align;
  logic        preset_armed;
  logic [1:0]  mon_samples;
  logic [5:0]  trim_a_reg;
  logic [5:0]  trim_b_reg;

  logic        write_ctrl;
  logic        write_divn;
  logic        write_mon;
  logic        divn_valid;
  logic        start_cmd;
  logic        restart_cmd;
  logic        divn_cmd;
  logic        manual_now;

  assign write_ctrl  = reg_we && reg_addr == ADDR_CTRL;
  assign write_divn  = reg_we && reg_addr == ADDR_DIVN;
  assign write_mon   = reg_we && reg_addr == ADDR_MON_CTRL;
  assign divn_valid  = reg_wdata[15:0] >= 16'd13 && reg_wdata[15:0] <= 16'd26;
  assign start_cmd   = write_ctrl && reg_wdata[0];
  assign restart_cmd = write_ctrl && reg_wdata[1];
  assign divn_cmd    = write_divn && divn_valid;
  assign manual_now  = write_ctrl ? reg_wdata[2] : manual_band;

  // ============================================================================
  // Monitor control
  // ============================================================================

  logic               monitor_fail;
  logic               trim_found;
  logic [5:0]         trim_b_found;
  logic [6:0]         monitor_offset;
  logic signed [15:0] monitor_min;
  logic signed [15:0] monitor_max;
  logic signed [15:0] monitor_sum;
  logic [15:0]        monitor_sumsq;

  bbpll_monitor_ctrl monitor (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .cal_start    (write_mon && reg_wdata[0]),
    .run_start    (write_mon && reg_wdata[1]),
    .trim_start   (write_ctrl && reg_wdata[3]),
    .log2_samples ({1'b0, mon_samples, 1'b0} + 4'd2),
    .trim_a_set   (trim_a_reg),
    .trim_b_set   (trim_b_reg),
    .mon_done     (mon_done),
    .mon_code     (mon_code),
    .mon_arm      (mon_arm),
    .mon_cal      (mon_cal),
    .mon_trim_a   (mon_trim_a),
    .mon_trim_b   (mon_trim_b),
    .fail         (monitor_fail),
    .trim_found   (trim_found),
    .trim_b_found (trim_b_found),
    .offset       (monitor_offset),
    .result_min   (monitor_min),
    .result_max   (monitor_max),
    .result_sum   (monitor_sum),
    .result_sumsq (monitor_sumsq)
  );

  // ============================================================================
  // Register writes
  // ============================================================================

  logic       loss_clear;
  logic       cal_clear;
  logic       err_clear;

  assign loss_clear = reg_we && reg_addr == ADDR_STATUS && reg_wdata[1];
  assign cal_clear  = reg_we && reg_addr == ADDR_STATUS && reg_wdata[3];
  assign err_clear  = reg_we && reg_addr == ADDR_STATUS && reg_wdata[4];

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      manual_band  <= 1'b0;
      divn         <= 5'd26;
      beta_acq     <= 4'd4;
      alpha_acq    <= 8'd32;
      beta_trk     <= 4'd1;
      alpha_trk    <= 8'd4;
      preset_band  <= 5'd16;
      preset_fine  <= 8'd128;
      preset_track <= 1'b0;
      preset_align <= 1'b0;
      mon_samples  <= 2'd1;
      trim_a_reg   <= 6'd35;
      trim_b_reg   <= 6'd32;
      err          <= 1'b0;
      cal_fail     <= 1'b0;
    end else begin
      if (reg_we) begin
        case (reg_addr)
          ADDR_CTRL:     manual_band <= reg_wdata[2];
          ADDR_GEAR_ACQ: {alpha_acq, beta_acq} <= reg_wdata[11:0];
          ADDR_GEAR_TRK: {alpha_trk, beta_trk} <= reg_wdata[11:0];
          ADDR_PRESET:   {preset_align, preset_track, preset_fine, preset_band} <= reg_wdata[14:0];
          ADDR_MON_CTRL: {trim_b_reg, trim_a_reg, mon_samples} <= reg_wdata[15:2];
          default: ;
        endcase
      end

      if (write_divn && divn_valid)
        divn <= reg_wdata[4:0];

      if (write_divn && !divn_valid)
        err <= 1'b1;
      else if (err_clear || divn_cmd)
        err <= 1'b0;

      if (monitor_fail)
        cal_fail <= 1'b1;
      else if (cal_clear || (write_mon && (reg_wdata[0] || reg_wdata[1])))
        cal_fail <= 1'b0;

      if (trim_found)
        trim_b_reg <= trim_b_found;
    end
  end

  // Divider modulus
  always_comb begin
    if (divn >= 5'd16) begin
      div_ext = 1'b0;
      div_p   = 4'(divn - 5'd16);
    end else begin
      div_ext = 1'b1;
      div_p   = {1'b0, 3'(divn - 5'd8)};
    end
  end

  // ============================================================================
  // Feedback edge count
  // ============================================================================

  logic [7:0] feedback_count;
  logic [7:0] count_mark;
  logic [7:0] count_delta;
  logic       window_end;
  logic       window_full;

  bbpll_edge_count #(.WIDTH(8)) edge_count (
    .div_clk (div_clk),
    .ref_clk (ref_clk),
    .rst_n   (rst_n),
    .count   (feedback_count)
  );

  assign count_delta = feedback_count - count_mark;

  // ============================================================================
  // Sequencer, PI filter and lock detect
  // ============================================================================

  localparam int FRACTION = 8;
  localparam logic [3:0] LAST_STEP = 4'd7;
  localparam int INTEG_MAX = (256 << FRACTION) - 1;

  logic signed [19:0] integ;
  logic [7:0]         timer;
  logic [2:0]         band_bit;
  logic               band_verify;
  logic               previous_ok;
  logic [4:0]         previous_band;
  logic [7:0]         previous_code;
  logic               to_track;
  logic [7:0]         settle;
  logic               boost;
  logic [3:0]         boost_windows;
  logic [3:0]         fine_step;
  logic signed [9:0]  fine_code;
  logic [2:0]         coarse_signs;
  logic [1:0]         last_move;
  logic               neighbour;
  logic [4:0]         home_band;
  logic [7:0]         home_code;
  logic [7:0]         band_step;
  logic [1:0]         phase;
  logic signed [3:0]  sign_acc;
  logic [3:0]         window_count;
  logic [1:0]         window_filled;
  logic signed [5:0]  window_sum;
  logic [2:0][5:0]    slot_sum;
  logic [2:0][7:0]    slot_run;
  logic [2:0]         slot_outer;
  logic [2:0][7:0]    slot_mark;
  logic [7:0]         run_length;
  logic               run_sign;
  logic [7:0]         window_run;
  logic               window_outer;
  logic [5:0]         pin_count;
  logic [6:0]         holdoff;

  logic signed [1:0]  sign_now;
  logic [7:0]         fine_wait;
  logic signed [9:0]  fine_delta;
  logic               fine_outer;
  logic [7:0]         run_next;
  logic               run_sign_next;

  assign sign_now      = late ? 2'sd1 : -2'sd1;
  assign window_end    = window_count == 4'(LOCK_WINDOW / 4 - 1);
  assign window_full   = window_end && window_filled == 2'd3;
  assign fine_outer    = fine < 8'(FINE_LOW) || fine > 8'(FINE_HIGH);
  assign run_sign_next = late;
  assign run_next      = (late == run_sign && run_length != 8'hff) ? run_length + 1'b1 : 8'd1;

  // Fine search steps. The first three wait four cycles, so errors up to
  // 6% are read without wrap. A decision can be misread while the error is
  // within the restart offset (up to one DCO period) of the phase, so each
  // later step is sized to undo a misread of the one before and the wait
  // grows as the error shrinks, staying inside the wrap limit. Smaller steps
  // would be below the resolution of a 32-cycle wait at 3.25 GHz and are
  // left to the acquisition gear.
  always_comb begin
    case (fine_step)
      4'd0:    begin fine_delta = 10'sd64; fine_wait = 8'(COARSE_WAIT);     end
      4'd1:    begin fine_delta = 10'sd32; fine_wait = 8'(COARSE_WAIT);     end
      4'd2:    begin fine_delta = 10'sd16; fine_wait = 8'(COARSE_WAIT);     end
      4'd3:    begin fine_delta = 10'sd20; fine_wait = 8'(2 * COARSE_WAIT); end
      4'd4:    begin fine_delta = 10'sd16; fine_wait = 8'(FINE_WAIT / 2);   end
      4'd5:    begin fine_delta = 10'sd11; fine_wait = 8'(FINE_WAIT);       end
      4'd6:    begin fine_delta = 10'sd6;  fine_wait = 8'(FINE_WAIT);       end
      default: begin fine_delta = 10'sd3;  fine_wait = 8'(FINE_WAIT);       end
    endcase
    if (neighbour && fine_step >= 4'd5)
      fine_wait = 8'(NEIGHBOUR_WAIT);
  end

  // Next values of the band search, fine search and tracking gear
  logic [7:0]         band_window;
  logic [4:0]         band_next;
  logic signed [9:0]  search_next;
  logic [2:0]         signs_next;
  logic signed [19:0] track_integ;
  logic signed [19:0] track_prop;

  always_comb begin
    band_window = (band_bit >= 3'd3) ? 8'd16 : 8'd32;

    // Too few feedback edges means the DCO is slow: keep the bit
    band_next = band;
    if (count_delta >= band_window)
      band_next[band_bit] = 1'b0;

    search_next = clamp_search(late ? fine_code + fine_delta : fine_code - fine_delta);
    signs_next  = coarse_signs;
    if (fine_step < 4'd3)
      signs_next[fine_step[1:0]] = late;

    track_integ = clamp_integ(integ + 20'(sign_now) * $signed({12'd0, alpha_trk}) * 20'sd4);
    track_prop  = 20'(sign_now) * $signed({16'd0, beta_trk}) * 20'sd256;
  end

  function automatic logic [7:0] clamp_code(input logic signed [19:0] value);
    logic signed [19:0] rounded;
    rounded = (value + 20'sd128) >>> FRACTION;
    if (rounded < 0)        return 8'd0;
    else if (rounded > 255) return 8'd255;
    else                    return rounded[7:0];
  endfunction

  function automatic logic signed [19:0] clamp_integ(input logic signed [19:0] value);
    if (value < 0)                   return '0;
    else if (value > 20'(INTEG_MAX)) return 20'(INTEG_MAX);
    else                             return value;
  endfunction

  function automatic logic signed [9:0] clamp_search(input logic signed [9:0] value);
    if (value < 0)        return '0;
    else if (value > 255) return 10'sd255;
    else                  return value;
  endfunction

  task automatic enter_band_search();
    state        <= S_BAND_SETTLE;
    band         <= 5'd16;
    band_bit     <= 3'd4;
    band_verify  <= 1'b0;
    previous_ok  <= 1'b0;
    fine         <= 8'd128;
    timer        <= '0;
    out_en       <= 1'b0;
    lock         <= 1'b0;
    div_restart  <= 1'b0;
    last_move    <= 2'd0;
    neighbour    <= 1'b0;
  endtask

  // Band search, or the fine search from the PRESET band in manual mode
  task automatic cold_start();
    out_en      <= 1'b0;
    lock        <= 1'b0;
    last_move   <= 2'd0;
    previous_ok <= 1'b0;
    if (manual_now)
      enter_fine_search(preset_band, 1'b0);
    else
      enter_band_search();
  endtask

  task automatic enter_fine_search(input logic [4:0] start_band, input logic is_neighbour);
    start_fine_search(start_band, is_neighbour, 4'd0, 8'd128);
  endtask

  task automatic start_fine_search(input logic [4:0] start_band, input logic is_neighbour,
                                   input logic [3:0] first_step, input logic [7:0] start_code);
    state        <= S_FINE_RESTART;
    band         <= start_band;
    fine_step    <= first_step;
    fine_code    <= 10'(start_code);
    fine         <= start_code;
    coarse_signs <= '0;
    timer        <= '0;
    div_restart  <= 1'b1;
    neighbour    <= is_neighbour;
  endtask

  task automatic enter_acquisition(input logic [4:0] start_band, input logic [7:0] start_code);
    state       <= S_ACQ_RESTART;
    to_track    <= 1'b0;
    boost       <= 1'b0;
    band        <= start_band;
    fine        <= start_code;
    integ       <= 20'(start_code) <<< FRACTION;
    timer       <= '0;
    div_restart <= 1'b1;
  endtask

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= S_IDLE;
      band          <= 5'd16;
      fine          <= 8'd128;
      div_restart   <= 1'b0;
      out_en        <= 1'b0;
      lock          <= 1'b0;
      loss_of_lock  <= 1'b0;
      band_fail     <= 1'b0;
      integ         <= 20'(128) <<< FRACTION;
      timer         <= '0;
      band_bit      <= '0;
      band_verify   <= 1'b0;
      previous_ok   <= 1'b0;
      previous_band <= '0;
      previous_code <= '0;
      to_track      <= 1'b0;
      settle        <= '0;
      boost         <= 1'b0;
      boost_windows <= '0;
      fine_step     <= '0;
      fine_code     <= 10'sd128;
      coarse_signs  <= '0;
      last_move     <= '0;
      neighbour     <= 1'b0;
      home_band     <= 5'd16;
      home_code     <= 8'd128;
      band_step     <= 8'(BAND_STEP_INIT);
      count_mark    <= '0;
      phase         <= '0;
      sign_acc      <= '0;
      window_count  <= '0;
      window_filled <= '0;
      window_sum    <= '0;
      slot_sum      <= '0;
      slot_run      <= '0;
      slot_outer    <= '0;
      slot_mark     <= '0;
      run_length    <= '0;
      run_sign      <= 1'b0;
      window_run    <= '0;
      window_outer  <= 1'b0;
      pin_count     <= '0;
      holdoff       <= '0;
    end else begin

      // Sign runs, counted in every state
      run_length <= run_next;
      run_sign   <= run_sign_next;

      if (loss_clear)
        loss_of_lock <= 1'b0;

      case (state)

        // ------------------------------------------------------------------
        // Idle: codes follow PRESET, divider running
        // ------------------------------------------------------------------
        S_IDLE: begin
          band        <= preset_band;
          fine        <= preset_fine;
          div_restart <= 1'b0;
          out_en      <= 1'b0;
          lock        <= 1'b0;
        end

        // ------------------------------------------------------------------
        // Band search
        // ------------------------------------------------------------------
        S_BAND_SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == 8'(BAND_SETTLE - 1)) begin
            timer      <= '0;
            count_mark <= feedback_count;
            state      <= S_BAND_COUNT;
          end
        end

        S_BAND_COUNT: begin
          timer <= timer + 1'b1;
          if (timer == band_window - 1'b1) begin
            if (band_verify) begin
              // At either end of the bands, a count off by more than the
              // fine range means no band reaches the target.
              if ((band == 5'd0 && count_delta > band_window + (band_window >> 3))
                  || (band == 5'd31 && count_delta < band_window - (band_window >> 3)))
                enter_band_fail();
              else
                enter_fine_search(band, 1'b0);
            end else if (band_bit != 3'd0) begin
              band     <= band_next | (5'd1 << (band_bit - 1'b1));
              band_bit <= band_bit - 1'b1;
              timer    <= '0;
              state    <= S_BAND_SETTLE;
            end else if (band_next == 5'd0 || band_next == 5'd31) begin
              band        <= band_next;
              band_verify <= 1'b1;
              timer       <= '0;
              state       <= S_BAND_SETTLE;
            end else begin
              enter_fine_search(band_next, 1'b0);
            end
          end
        end

        // ------------------------------------------------------------------
        // Fine search
        // ------------------------------------------------------------------
        S_FINE_RESTART: begin
          div_restart <= 1'b1;
          timer       <= timer + 1'b1;
          if (timer == 8'd1) begin
            div_restart <= 1'b0;
            timer       <= '0;
            state       <= S_FINE_WAIT;
          end
        end

        // late at the edge after the m-th decision
        S_FINE_WAIT: begin
          timer <= timer + 1'b1;
          if (timer == fine_wait) begin
            coarse_signs <= signs_next;
            timer        <= '0;

            if (fine_step >= 4'd4
                && ((fine_code == 10'sd255 && late) || (fine_code == 10'sd0 && !late))) begin
              // Still beyond the end of the fine range: no need for the last steps
              finish_fine_search(fine_code[7:0]);
            end else if (fine_step == 4'd2 && !neighbour && (signs_next == 3'b111 || signs_next == 3'b000)
                && step_allowed(signs_next[0])) begin
              // Three agreeing coarse decisions: move the band, redo the coarse steps
              last_move   <= signs_next[0] ? 2'd1 : 2'd2;
              previous_ok <= 1'b0;
              enter_fine_search(signs_next[0] ? band + 1'b1 : band - 1'b1, 1'b0);
            end else if (fine_step != LAST_STEP) begin
              fine_code   <= search_next;
              fine        <= search_next[7:0];
              fine_step   <= fine_step + 1'b1;
              div_restart <= 1'b1;
              state       <= S_FINE_RESTART;
            end else begin
              finish_fine_search(search_next[7:0]);
            end
          end
        end

        // ------------------------------------------------------------------
        // Acquisition gear
        // ------------------------------------------------------------------
        S_ACQ_RESTART: begin
          div_restart <= 1'b1;
          timer       <= timer + 1'b1;
          if (timer == 8'd1) begin
            div_restart <= 1'b0;
            timer       <= '0;
            phase       <= '0;
            sign_acc    <= '0;
            pin_count   <= '0;
            holdoff     <= '0;
            clear_window();
            if (to_track) state <= S_TRACK;
            else          state <= S_ACQ;
          end
        end

        S_ACQ: begin
          acquisition_update();

          pin_count <= (fine == 8'd0 || fine == 8'd255) ? pin_count + 1'b1 : 6'd0;
          if (holdoff != 0) holdoff <= holdoff - 1'b1;
          update_window();

          if (pin_count == 6'(PIN_CYCLES - 1)) begin
            // Pinned at an end: the band is wrong, search again with the output gated
            cold_start();
          end else if (window_full) begin
            if (window_balanced()) begin
              boost  <= 1'b0;
              settle <= 8'(GEAR_SETTLE);
              state  <= S_TRACK;
              lock   <= 1'b1;
              out_en <= 1'b1;
            end else if (fine_outer && holdoff == 0) begin
              step_band_locked();
            end
          end
        end

        // ------------------------------------------------------------------
        // Tracking gear
        // ------------------------------------------------------------------
        S_TRACK: begin
          if (holdoff != 0) holdoff <= holdoff - 1'b1;
          if (settle != 0) settle <= settle - 1'b1;

          if (boost) begin
            // After a band step the acquisition gains pull in the error of
            // the learned step, and the lock rule hands back to tracking.
            acquisition_update();
            update_window();
            if (window_full) begin
              boost_windows <= boost_windows + 1'b1;
              if (window_balanced()) begin
                boost  <= 1'b0;
                settle <= 8'(GEAR_SETTLE);
              end else if (boost_windows == 4'd15) begin
                enter_loss_of_lock();
              end
            end
          end else begin
            integ <= track_integ;
            fine  <= clamp_code(track_integ + track_prop);
            // Runs are not checked for GEAR_SETTLE cycles after the gear
            // shift, while the tracking gear pulls in the phase left by the
            // acquisition gear or by a divider restart.
            if (run_next > 8'(LOSS_RUN) && settle == 0)
              enter_loss_of_lock();
            else if (fine_outer && holdoff == 0)
              step_band_locked();
          end
        end

        S_FAIL: begin
          out_en      <= 1'b0;
          lock        <= 1'b0;
          div_restart <= 1'b0;
        end

        default: state <= S_IDLE;
      endcase

      // ------------------------------------------------------------------
      // Commands, taking priority over the sequence
      // ------------------------------------------------------------------
      if (start_cmd && preset_armed && preset_track) begin
        band_fail    <= 1'b0;
        loss_of_lock <= 1'b0;
        band         <= preset_band;
        fine         <= preset_fine;
        integ        <= 20'(preset_fine) <<< FRACTION;
        holdoff      <= '0;
        boost        <= 1'b0;
        lock         <= 1'b1;
        out_en       <= 1'b1;
        if (preset_align) begin
          // Divider restart so that the phase starts within a DCO period
          to_track    <= 1'b1;
          settle      <= 8'(GEAR_SETTLE);
          timer       <= '0;
          div_restart <= 1'b1;
          state       <= S_ACQ_RESTART;
        end else begin
          div_restart <= 1'b0;
          settle      <= '0;
          state       <= S_TRACK;
        end
      end else if (start_cmd && preset_armed && !manual_now) begin
        band_fail    <= 1'b0;
        loss_of_lock <= 1'b0;
        out_en       <= 1'b0;
        lock         <= 1'b0;
        enter_acquisition(preset_band, preset_fine);
      end else if (start_cmd || restart_cmd || (divn_cmd && state != S_IDLE)) begin
        band_fail    <= 1'b0;
        loss_of_lock <= 1'b0;
        cold_start();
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
  // Sequencer helpers
  // ============================================================================

  // No step back to the band just left, and none past either end
  function automatic logic step_allowed(input logic up);
    if (up)
      return band != 5'd31 && last_move != 2'd2;
    else
      return band != 5'd0 && last_move != 2'd1;
  endfunction

  task automatic finish_fine_search(input logic [7:0] code);
    logic up;
    logic pinned;
    up     = code > 8'(FINE_HIGH);
    pinned = code == 8'd0 || code == 8'd255;
    if (neighbour) begin
      learn_step(home_band, home_code, band, code);
      enter_acquisition(home_band, home_code);
    end else if ((code == 8'd255 && band == 5'd31) || (code == 8'd0 && band == 5'd0)) begin
      enter_band_fail();
    end else if ((code < 8'(FINE_LOW) || code > 8'(FINE_HIGH)) && step_allowed(up)) begin
      // Outer eighth: move the band. The code found here gives the start
      // of the next search and, with its result, the band step.
      last_move     <= up ? 2'd1 : 2'd2;
      previous_band <= band;
      previous_code <= code;
      previous_ok   <= !pinned;
      if (pinned)
        enter_fine_search(up ? band + 1'b1 : band - 1'b1, 1'b0);
      else
        start_fine_search(up ? band + 1'b1 : band - 1'b1, 1'b0, 4'd4, estimate_code(code, up));
    end else if (previous_ok && (previous_band == band + 1'b1 || band == previous_band + 1'b1)) begin
      learn_step(band, code, previous_band, previous_code);
      enter_acquisition(band, code);
    end else begin
      // Neighbour search starts from the current step estimate, at step 4
      home_band <= band;
      home_code <= code;
      if ((code >= 8'd128 && band != 5'd31) || band == 5'd0)
        start_fine_search(band + 1'b1, 1'b1, 4'd4, estimate_code(code, 1'b1));
      else
        start_fine_search(band - 1'b1, 1'b1, 4'd4, estimate_code(code, 1'b0));
    end
  endtask

  // Expected code one band up or down
  function automatic logic [7:0] estimate_code(input logic [7:0] code, input logic up);
    if (up)
      return (code > band_step) ? code - band_step : 8'd0;
    else
      return (9'(code) + 9'(band_step) > 9'd255) ? 8'd255 : code + band_step;
  endfunction

  // Band step from the target's codes on two adjacent bands. A pinned code
  // only bounds the step from below.
  task automatic learn_step(input logic [4:0] band_a, input logic [7:0] code_a,
                            input logic [4:0] band_b, input logic [7:0] code_b);
    logic [7:0] step;
    logic       bound;
    step  = (band_b > band_a) ? code_a - code_b : code_b - code_a;
    bound = code_a == 8'd0 || code_a == 8'd255 || code_b == 8'd0 || code_b == 8'd255;
    if (step != 0 && step <= 8'd200 && (!bound || step > band_step))
      band_step <= step;
  endtask

  task automatic enter_band_fail();
    band_fail   <= 1'b1;
    out_en      <= 1'b0;
    lock        <= 1'b0;
    div_restart <= 1'b0;
    state       <= S_FAIL;
  endtask

  // Band step while running: the integrator moves by the learned step
  task automatic step_band_locked();
    if (fine > 8'(FINE_HIGH) && band != 5'd31) begin
      band          <= band + 1'b1;
      integ         <= clamp_integ(integ - (20'(band_step) <<< FRACTION));
      fine          <= clamp_code(integ - (20'(band_step) <<< FRACTION));
      holdoff       <= 7'(STEP_HOLDOFF);
      boost         <= 1'b1;
      boost_windows <= '0;
      phase         <= '0;
      sign_acc      <= '0;
      clear_window();
    end else if (fine < 8'(FINE_LOW) && band != 5'd0) begin
      band          <= band - 1'b1;
      integ         <= clamp_integ(integ + (20'(band_step) <<< FRACTION));
      fine          <= clamp_code(integ + (20'(band_step) <<< FRACTION));
      holdoff       <= 7'(STEP_HOLDOFF);
      boost         <= 1'b1;
      boost_windows <= '0;
      phase         <= '0;
      sign_acc      <= '0;
      clear_window();
    end
  endtask

  // Back to acquisition with the output running
  task automatic enter_loss_of_lock();
    loss_of_lock <= 1'b1;
    lock         <= 1'b0;
    boost        <= 1'b0;
    phase        <= '0;
    sign_acc     <= '0;
    pin_count    <= '0;
    clear_window();
    state        <= S_ACQ;
  endtask

  // Filter update on the mean of four decisions
  task automatic acquisition_update();
    logic signed [3:0]  sign_sum;
    logic signed [19:0] integ_next;
    logic signed [19:0] prop_next;
    sign_sum = sign_acc + 4'(sign_now);
    phase    <= phase + 1'b1;
    sign_acc <= (phase == 2'd3) ? 4'sd0 : sign_sum;
    if (phase == 2'd3) begin
      integ_next = clamp_integ(integ + 20'(sign_sum) * $signed({12'd0, alpha_acq}));
      prop_next  = 20'(sign_sum) * $signed({16'd0, beta_acq}) * 20'sd64;
      integ      <= integ_next;
      fine       <= clamp_code(integ_next + prop_next);
    end
  endtask

  // Lock window: the last four sub-windows, checked at the end of each
  task automatic clear_window();
    window_count  <= '0;
    window_filled <= '0;
    window_sum    <= '0;
    window_run    <= '0;
    window_outer  <= 1'b0;
    count_mark    <= feedback_count;
  endtask

  task automatic update_window();
    window_count <= window_count + 1'b1;
    window_sum   <= window_sum + 6'(sign_now);
    if (run_next > window_run) window_run <= run_next;
    if (fine_outer) window_outer <= 1'b1;
    if (window_end) begin
      slot_sum      <= {slot_sum[1:0], 6'(window_sum + 6'(sign_now))};
      slot_run      <= {slot_run[1:0], (run_next > window_run) ? run_next : window_run};
      slot_outer    <= {slot_outer[1:0], window_outer || fine_outer};
      slot_mark     <= {slot_mark[1:0], count_mark};
      count_mark    <= feedback_count;
      window_sum    <= '0;
      window_run    <= '0;
      window_outer  <= 1'b0;
      if (window_filled != 2'd3) window_filled <= window_filled + 1'b1;
    end
  endtask

  // Lock rule over the last LOCK_WINDOW cycles, this cycle's sign included
  function automatic logic window_balanced();
    logic signed [8:0] total;
    logic [7:0]        longest;
    logic [7:0]        expected;
    logic [7:0]        delta;
    total    = 9'(window_sum) + 9'(sign_now) + 9'($signed(slot_sum[0])) + 9'($signed(slot_sum[1]))
             + 9'($signed(slot_sum[2]));
    longest  = (run_next > window_run) ? run_next : window_run;
    for (int slot = 0; slot < 3; slot++)
      if (slot_run[slot] > longest) longest = slot_run[slot];
    expected = 8'(LOCK_WINDOW);
    delta    = feedback_count - slot_mark[2];
    return total <= 9'(LOCK_SUM_MAX) && total >= -9'(LOCK_SUM_MAX)
        && longest <= 8'(LOCK_RUN_MAX)
        && !window_outer && !fine_outer && slot_outer == 3'b000
        && delta >= expected - 8'd1 && delta <= expected + 8'd1;
  endfunction

  // ============================================================================
  // Read data
  // ============================================================================

  always_comb begin
    case (reg_addr)
      ADDR_CTRL:      reg_rdata = {13'd0, manual_band, 2'd0};
      ADDR_DIVN:      reg_rdata = {11'd0, divn};
      ADDR_GEAR_ACQ:  reg_rdata = {4'd0, alpha_acq, beta_acq};
      ADDR_GEAR_TRK:  reg_rdata = {4'd0, alpha_trk, beta_trk};
      ADDR_PRESET:    reg_rdata = {1'b0, preset_align, preset_track, preset_fine, preset_band};
      ADDR_MON_CTRL:  reg_rdata = {trim_b_reg, trim_a_reg, mon_samples, 2'd0};
      ADDR_STATUS:    reg_rdata = {fine[7:2], band, err, cal_fail, band_fail, loss_of_lock, lock};
      ADDR_CODES:     reg_rdata = {3'd0, band, fine};
      ADDR_MON_MIN:   reg_rdata = monitor_min;
      ADDR_MON_MAX:   reg_rdata = monitor_max;
      ADDR_MON_SUM:   reg_rdata = monitor_sum;
      ADDR_MON_SUMSQ: reg_rdata = monitor_sumsq;
      ADDR_MON_OFS:   reg_rdata = {9'd0, monitor_offset};
      ADDR_BAND_STEP: reg_rdata = {8'd0, band_step};
      ADDR_STATE:     reg_rdata = {12'd0, state};
      default:        reg_rdata = '0;
    endcase
  end

endmodule
