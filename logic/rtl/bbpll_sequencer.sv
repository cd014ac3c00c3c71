// ==============================================================================
// bbpll_sequencer.sv    start-up sequencer, band and fine searches
// ==============================================================================
`timescale 1ns/1ps

module bbpll_sequencer #(
  parameter int LOSS_RUN       = 64,
  parameter int PIN_CYCLES     = 32,
  parameter int FINE_LOW       = 32,
  parameter int FINE_HIGH      = 223,
  parameter int BAND_WINDOW    = 16,
  parameter int CHECK_WINDOW   = 32,
  parameter int COARSE_WAIT    = 4,
  parameter int FINE_WAIT      = 24,
  parameter int BAND_SETTLE    = 3,
  parameter int STEP_HOLDOFF   = 64,
  parameter int GEAR_SETTLE    = 255,
  parameter int RESTART_LIMIT  = 3
) (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              late,

  // Registers
  input  logic              manual_band,
  input  logic              hold_acq,
  input  logic [4:0]        preset_band,
  input  logic [7:0]        preset_fine,
  input  logic              preset_track,
  input  logic              preset_settled,
  input  logic              preset_align,
  input  logic              preset_armed,
  input  logic              start_cmd,
  input  logic              restart_cmd,
  input  logic              divn_cmd,
  input  logic [4:0]        modulus,
  input  logic              loss_clear,
  input  logic              band_step_load,
  input  logic [7:0]        band_step_data,

  // Feedback half periods, PI filter and lock detector
  input  logic [7:0]        half_count,
  input  logic [7:0]        fine,
  input  logic [3:0]        track,
  input  logic              window_full,
  input  logic              balanced,
  input  logic              count_good,
  input  logic              count_valid,
  input  logic              fine_outer,
  input  logic              outer_full,
  input  logic              slip_fast,
  input  logic              slip_slow,
  input  logic              falling_slip,
  input  logic [7:0]        run_now,
  input  logic              ref_lost,
  output logic              filter_load,
  output logic [7:0]        filter_code,
  output logic              filter_step,
  output logic signed [11:0] filter_step_quarters,
  output logic              filter_nudge,
  output logic              filter_nudge_up,
  output logic              filter_acq,
  output logic              filter_trk,
  output logic              filter_coarse,
  output logic              window_clear,
  output logic              window_enable,

  // Loop outputs
  output logic [4:0]        band,
  output logic [1:0]        modulus_shift,
  output logic              div_restart,
  output logic              out_en,
  output logic              lock,
  output logic              loss_of_lock,
  output logic              band_fail,
  output logic [3:0]        seq_state,
  output logic [3:0]        restarts,
  output logic [7:0]        band_step
);

  typedef enum logic [3:0] {
    S_IDLE, S_BAND_SETTLE, S_BAND_COUNT, S_FINE_RESTART, S_FINE_WAIT,
    S_ACQ_RESTART, S_ACQ, S_TRACK, S_FAIL, S_GATE, S_MODEL
  } state_t;

  // Pair of adjacent bands at one frequency, for the band model
  typedef enum logic [1:0] {
    PAIR_NONE, PAIR_NEAR, PAIR_SHIFT
  } pair_t;

  localparam logic [1:0] MOVE_BAND_UP      = 2'd0;
  localparam logic [1:0] MOVE_BAND_DOWN    = 2'd1;
  localparam logic [1:0] MOVE_MODULUS_UP   = 2'd2;
  localparam logic [1:0] MOVE_MODULUS_DOWN = 2'd3;
  localparam logic [1:0] SHIFT_NONE        = 2'd0;
  localparam logic [1:0] SHIFT_UP          = 2'd1;
  localparam logic [1:0] SHIFT_DOWN        = 2'd2;

  state_t state;

  assign seq_state = state;

  logic [7:0]        timer;
  logic [2:0]        band_bit;
  logic              band_check;
  logic [7:0]        count_mark;
  logic              previous_ok;
  logic [4:0]        previous_band;
  logic [7:0]        previous_code;
  logic              to_track;
  logic [7:0]        settle;
  logic              boost;
  logic [3:0]        boost_windows;
  logic [3:0]        fine_step;
  logic signed [9:0] fine_code;
  logic [1:0]        last_move;
  logic [4:0]        home_band;
  logic [7:0]        home_code;
  pair_t             pair_stage;
  logic              pair_other;
  logic              pair_up;
  logic [9:0]        home_word;
  logic [9:0]        previous_word;
  logic [9:0]        found_word;
  logic [9:0]        found_word_early;
  logic [9:0]        found_word_late;
  logic [5:0]        pin_count;
  logic [6:0]        holdoff;
  logic              step_pending;
  logic              step_up;
  logic              step_mapping;
  logic [9:0]        step_word;
  logic signed [11:0] step_quarters;
  logic              window_restart;
  logic              pending_start;
  logic              pending_restart;
  logic              pending_divn;
  logic              gate_first;
  logic              start_now;
  logic              restart_now;
  logic              divn_now;

  logic [7:0]        count_delta;
  logic [7:0]        band_window;
  logic [7:0]        fine_wait;
  logic signed [9:0] fine_delta;
  logic signed [9:0] search_next;
  logic [4:0]        band_next;
  logic              beyond;
  logic [7:0]        finish_code;
  logic [7:0]        next_load;
  logic [26:0]       outcome_early;
  logic [26:0]       outcome_late;
  logic [4:0]        search_modulus;
  logic [9:0]        word_now;

  // Band model requests, one at a time
  logic              model_request;
  logic              model_learn;
  logic [1:0]        model_move;
  logic [4:0]        model_band;
  logic [9:0]        model_word;
  logic [9:0]        model_pair;
  logic [4:0]        model_modulus;
  logic              model_start;
  logic              model_for_pair;
  logic              prediction_ready;
  logic              early_mapped;
  logic              model_ready;
  logic              model_done;
  logic [4:0]        model_band_out;
  logic [9:0]        model_word_out;
  logic              model_beyond;

  // The band search counts both edges of the feedback, so a window of W
  // cycles resolves 1/(2W) of the frequency whatever the duty cycle.
  assign count_delta = half_count - count_mark;
  assign band_window = band_check ? 8'(CHECK_WINDOW) : 8'(BAND_WINDOW);

  // The filter gear follows the state. Loads and band steps act one cycle
  // after they are decided, together with the band.
  assign filter_acq           = !gate_first && (state == S_ACQ || (state == S_TRACK && boost));
  assign filter_trk           = !gate_first && state == S_TRACK && !boost;
  assign filter_coarse        = settle != 0;
  assign filter_step          = step_pending;
  assign filter_step_quarters = step_quarters;
  assign window_enable        = state == S_ACQ || state == S_TRACK;
  assign window_clear         = !window_enable || window_restart;

  // A command that moves the codes or the modulus while the output runs
  // first gates the output for one cycle (S_GATE), because the gate closes
  // on the same edge as the codes would move, and the bridges to the DCO
  // differ by up to 60 ps. The command acts at the end of that cycle.
  assign gate_first  = out_en && (start_cmd || restart_cmd || (divn_cmd && state != S_IDLE));
  assign start_now   = !gate_first && (start_cmd || (state == S_GATE && pending_start));
  assign restart_now = !gate_first && (restart_cmd || (state == S_GATE && pending_restart));
  assign divn_now    = !gate_first && (divn_cmd || (state == S_GATE && pending_divn));

  // A feedback cycle slipped in the acquisition gear means a frequency error
  // beyond its pull-in range, and the slip gives its sign. The integrator is
  // then moved a few codes that way.
  assign filter_nudge      = filter_acq && (slip_fast || slip_slow);
  assign filter_nudge_up   = slip_slow;

  // ============================================================================
  // Band model
  // ============================================================================
  // The searches of a pair run at N + 1 or N - 1 while modulus_shift is set,
  // so their latency tables take that modulus.

  assign search_modulus = (modulus_shift == SHIFT_UP)   ? modulus + 5'd1
                        : (modulus_shift == SHIFT_DOWN) ? modulus - 5'd1 : modulus;

  // Fine and tracking codes as one word in quarter fine codes
  always_comb begin
    logic signed [11:0] word;
    word = 12'({fine, 2'b00}) + 12'(track) - 12'sd8;
    if (word < 0)             word_now = '0;
    else if (word > 12'sd1023) word_now = 10'd1023;
    else                      word_now = word[9:0];
  end

  assign model_start = model_request && model_ready;

  bbpll_band_model band_model (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .start     (model_start),
    .learn     (model_learn),
    .move      (model_move),
    .band_in   (model_band),
    .word_in   (model_word),
    .word_pair (model_pair),
    .modulus   (model_modulus),
    .step_load (band_step_load),
    .step_data (band_step_data),
    .ready     (model_ready),
    .done      (model_done),
    .band_out  (model_band_out),
    .word_out  (model_word_out),
    .beyond    (model_beyond),
    .band_step (band_step)
  );

  // ============================================================================
  // Search steps
  // ============================================================================

  // The first three fine steps wait four cycles, so errors up to 6% are read
  // without wrap. A coarse decision can be misread while the error is within
  // the restart latency (below) of the phase, so each later step is sized to
  // undo a misread of the one before. The waits stop at 24 cycles because a
  // feedback edge more than 35% of a period early reads as late at the
  // narrowest feedback duty cycle. The last step, a code either way within
  // three codes of the target, waits 48 cycles: the restart's release falls
  // at a random phase of the DCO, which moves a decision by up to a DCO
  // period, and the band model learns from the codes found.
  function automatic logic [7:0] wait_of(input logic [3:0] step);
    case (step)
      4'd0, 4'd1, 4'd2: return 8'(COARSE_WAIT);
      4'd3:             return 8'(2 * COARSE_WAIT);
      4'd4:             return 8'(FINE_WAIT / 2);
      4'd8:             return 8'(2 * FINE_WAIT);
      default:          return 8'(FINE_WAIT);
    endcase
  endfunction

  // After a divider restart the first feedback edge comes late by the
  // divider delay and by the retiming of the release to a DCO edge, about
  // 140 ps plus one DCO period (T_ref/N) in the loop model's fits. A decision
  // W cycles after the release reads late until the frequency error has
  // moved the feedback that far, which at 0.07% a code (2.8 ps a cycle) is
  // (140 ps + T_ref/N) / ((W + 1) 2.8 ps) codes: 4 to 6 codes at the 24-cycle
  // waits. From step 4 on, each step runs the DCO that many codes above the
  // code it tests, so that a late reading means a code below the target.
  // The coarse steps are left as they are: at their 4- and 8-cycle waits the
  // spread of the latency (50 to 500 ps) is worth up to 35 codes, and the
  // later steps are sized to undo their misreads. latency_product is the
  // numerator in code-cycles, 50 + 1429/N; the division by W + 1 uses the
  // reciprocals of the parameter waits in 1/1024.
  function automatic logic [7:0] latency_product(input logic [4:0] n);
    case (n)
      5'd13:   return 8'd160;
      5'd14:   return 8'd152;
      5'd15:   return 8'd145;
      5'd16:   return 8'd139;
      5'd17:   return 8'd134;
      5'd18:   return 8'd129;
      5'd19:   return 8'd125;
      5'd20:   return 8'd121;
      5'd21:   return 8'd118;
      5'd22:   return 8'd115;
      5'd23:   return 8'd112;
      5'd24:   return 8'd110;
      5'd25:   return 8'd107;
      default: return 8'd105;
    endcase
  endfunction

  localparam int RECIP_HALF = 1024 / (FINE_WAIT / 2 + 1);
  localparam int RECIP_FINE = 1024 / (FINE_WAIT + 1);
  localparam int RECIP_LAST = 1024 / (2 * FINE_WAIT + 1);

  // The products are rounded once for every modulus while the design is
  // elaborated, so the search reads tables and no multiplier is built.
  function automatic logic [7:0] rounded_latency(input logic [7:0] product, input int recip);
    logic [18:0] scaled;
    scaled = 19'(product) * 19'(recip) + 19'd512;
    return 8'(scaled >> 10);
  endfunction

  function automatic logic [255:0] latency_table(input int recip);
    for (int n = 0; n < 32; n++)
      latency_table[8 * n +: 8] = rounded_latency(latency_product(5'(n)), recip);
  endfunction

  localparam logic [255:0] LATENCY_HALF = latency_table(RECIP_HALF);
  localparam logic [255:0] LATENCY_FINE = latency_table(RECIP_FINE);
  localparam logic [255:0] LATENCY_LAST = latency_table(RECIP_LAST);

  function automatic logic signed [9:0] latency_codes(input logic [4:0] n, input logic [3:0] step);
    if (step < 4'd4)       return '0;
    else if (step == 4'd4) return 10'(LATENCY_HALF[8 * n +: 8]);
    else if (step == 4'd8) return 10'(LATENCY_LAST[8 * n +: 8]);
    else                   return 10'(LATENCY_FINE[8 * n +: 8]);
  endfunction

  // Code that the DCO runs at while the search tests code
  function automatic logic [7:0] tested(input logic signed [9:0] code, input logic [4:0] n,
                                        input logic [3:0] step);
    logic signed [10:0] shifted;
    shifted = 11'(code) + 11'(latency_codes(n, step));
    if (shifted > 11'sd255) return 8'd255;
    else if (shifted < 0)   return 8'd0;
    else                    return shifted[7:0];
  endfunction

  always_comb begin
    case (fine_step)
      4'd0:    fine_delta = 10'sd64;
      4'd1:    fine_delta = 10'sd32;
      4'd2:    fine_delta = 10'sd16;
      4'd3:    fine_delta = 10'sd20;
      4'd4:    fine_delta = 10'sd16;
      4'd5:    fine_delta = 10'sd11;
      4'd6:    fine_delta = 10'sd6;
      4'd7:    fine_delta = 10'sd3;
      default: fine_delta = 10'sd1;
    endcase
    fine_wait = wait_of(fine_step);

    // Too few feedback edges means the DCO is slow: keep the bit
    band_next = band;
    if (count_delta >= 2 * band_window)
      band_next[band_bit] = 1'b0;

    // The decision arrives half a period before the edge, so both outcomes
    // are formed from the state and the decision only selects one.
    outcome_early = search_outcome(1'b0, fine_code, fine_delta, fine_step, search_modulus);
    outcome_late  = search_outcome(1'b1, fine_code, fine_delta, fine_step, search_modulus);
    {search_next, beyond, finish_code, next_load} = late ? outcome_late : outcome_early;
  end

  // {search_next, beyond, finish_code, next_load}
  function automatic logic [26:0] search_outcome(
      input logic              decision,
      input logic signed [9:0] code,
      input logic signed [9:0] delta,
      input logic [3:0]        step,
      input logic [4:0]        n);
    logic signed [9:0] next;
    logic              past_end;
    logic [7:0]        found;

    next = clamp_search(decision ? code + delta : code - delta);

    // The search ends early while still beyond an end of the fine range
    past_end = step >= 4'd4 && ((code == 10'sd255 && decision) || (code == 10'sd0 && !decision));
    found    = past_end ? code[7:0] : next[7:0];

    return {next, past_end, found, tested(next, n, step + 1'b1)};
  endfunction

  // Half a band step in half periods of the check window. The band steps are
  // linear in drive, so they shrink from 12% at band 0 to 2% at band 31.
  function automatic logic [7:0] half_step(input logic [4:0] band_code);
    if (band_code < 5'd4)      return 8'd4;
    else if (band_code < 5'd8) return 8'd3;
    else                       return 8'd2;
  endfunction

  function automatic logic [7:0] rounded_code(input logic [9:0] word);
    return (word >= 10'd1022) ? 8'd255 : 8'((word + 10'd2) >> 2);
  endfunction

  function automatic logic signed [9:0] clamp_search(input logic signed [9:0] value);
    if (value < 0)        return '0;
    else if (value > 255) return 10'sd255;
    else                  return value;
  endfunction

  // ============================================================================
  // Sequence
  // ============================================================================

  task automatic load_code(input logic [7:0] code);
    filter_load <= 1'b1;
    filter_code <= code;
  endtask

  task automatic enter_band_search();
    state       <= S_BAND_SETTLE;
    band        <= 5'd16;
    band_bit    <= 3'd4;
    band_check  <= 1'b0;
    previous_ok <= 1'b0;
    timer       <= '0;
    out_en      <= 1'b0;
    lock        <= 1'b0;
    div_restart <= 1'b0;
    last_move   <= 2'd0;
    load_code(8'd128);
  endtask

  // Band search, or the fine search from the PRESET band in manual mode
  task automatic cold_start();
    out_en        <= 1'b0;
    lock          <= 1'b0;
    last_move     <= 2'd0;
    previous_ok   <= 1'b0;
    pair_stage    <= PAIR_NONE;
    modulus_shift <= SHIFT_NONE;
    step_mapping  <= 1'b0;
    if (manual_band)
      start_fine_search(preset_band, 4'd0, 8'd128, 8'd128);
    else
      enter_band_search();
  endtask

  // Restart from the acquisition gear, band_fail at the limit
  task automatic restart_search();
    if (restarts == 4'(RESTART_LIMIT - 1)) begin
      restarts <= 4'(RESTART_LIMIT);
      enter_band_fail();
    end else begin
      restarts <= restarts + 1'b1;
      gated_cold_start();
    end
  endtask

  // Cold start, after one gated cycle when the output runs
  task automatic gated_cold_start();
    if (out_en) begin
      out_en <= 1'b0;
      lock   <= 1'b0;
      state  <= S_GATE;
    end else begin
      cold_start();
    end
  endtask

  task automatic start_fine_search(input logic [4:0] start_band,
                                   input logic [3:0] first_step, input logic [7:0] start_code,
                                   input logic [7:0] first_load);
    state       <= S_FINE_RESTART;
    band        <= start_band;
    fine_step   <= first_step;
    fine_code   <= 10'(start_code);
    timer       <= '0;
    div_restart <= 1'b1;
    load_code(first_load);
  endtask

  task automatic enter_acquisition(input logic [4:0] start_band, input logic [7:0] start_code);
    state       <= S_ACQ_RESTART;
    to_track    <= 1'b0;
    boost       <= 1'b0;
    band        <= start_band;
    timer       <= '0;
    div_restart <= 1'b1;
    load_code(start_code);
  endtask

  task automatic enter_band_fail();
    band_fail   <= 1'b1;
    out_en      <= 1'b0;
    lock        <= 1'b0;
    div_restart <= 1'b0;
    state       <= S_FAIL;
  endtask

  // Back to acquisition with the output running
  task automatic enter_loss_of_lock();
    step_mapping   <= 1'b0;
    step_pending   <= 1'b0;
    loss_of_lock   <= 1'b1;
    lock           <= 1'b0;
    boost          <= 1'b0;
    pin_count      <= '0;
    window_restart <= 1'b1;
    state          <= S_ACQ;
  endtask

  // Band model request, taken once the model is ready
  task automatic request_map(input logic [1:0] move, input logic [4:0] band_code, input logic [9:0] word);
    model_request <= 1'b1;
    model_learn   <= 1'b0;
    model_move    <= move;
    model_band    <= band_code;
    model_word    <= word;
    model_modulus <= modulus;
  endtask

  // A pair is two bands at one modulus, or one band at two moduli
  task automatic request_learn(input logic [1:0] pair, input logic [4:0] band_low, input logic [9:0] word_low,
                               input logic [9:0] word_high, input logic [4:0] modulus_low);
    model_request <= 1'b1;
    model_learn   <= 1'b1;
    model_move    <= pair;
    model_band    <= band_low;
    model_word    <= word_low;
    model_pair    <= word_high;
    model_modulus <= modulus_low;
  endtask

  // Band step in a gear. The model maps the fine and tracking codes to the
  // code of the same frequency on the next band, and the band and the
  // integrator move together once it is done.
  task automatic step_band_locked();
    if ((fine > 8'(FINE_HIGH) && band != 5'd31) || (fine < 8'(FINE_LOW) && band != 5'd0)) begin
      step_up      <= fine > 8'(FINE_HIGH);
      step_mapping <= 1'b1;
      step_word    <= word_now;
      holdoff      <= 7'(STEP_HOLDOFF);
      request_map((fine > 8'(FINE_HIGH)) ? MOVE_BAND_UP : MOVE_BAND_DOWN, band, word_now);
    end
  endtask

  // No step back to the band just left, and none past either end
  function automatic logic step_allowed(input logic up);
    if (up)
      return band != 5'd31 && last_move != 2'd2;
    else
      return band != 5'd0 && last_move != 2'd1;
  endfunction

  // ============================================================================
  // Pair for the band model
  // ============================================================================
  // The model learns kappa from the codes of one frequency on two adjacent
  // bands. The partner of the lock code is searched from step 4 at the code
  // that the model maps it to, first on the band toward the middle of the
  // fine range and then on the other one. Where neither band reaches the
  // target, which happens at the lowest bands of a fast die, the lock band
  // is searched again at N + 1 or N - 1, and kappa is learned from the two
  // codes of that band and the ratio of the moduli.

  task automatic predict(input logic [1:0] move, input logic [4:0] band_code, input logic [7:0] code);
    request_map(move, band_code, {code, 2'b00});
    prediction_ready <= 1'b0;
    state            <= S_MODEL;
  endtask

  // The partner on the band toward the middle of the fine range is mapped
  // while the lock band's search takes its last step, from the code that it
  // tests, so that the partner's search starts as that step ends.
  function automatic logic toward_middle(input logic [7:0] code, input logic [4:0] band_code);
    return (code >= 8'd128 && band_code != 5'd31) || band_code == 5'd0;
  endfunction

  task automatic end_pair();
    modulus_shift <= SHIFT_NONE;
    pair_stage    <= PAIR_NONE;
    enter_acquisition(home_band, home_code);
  endtask

  task automatic next_pair();
    logic shift_up;
    shift_up = (home_code < 8'd128 && modulus != 5'd26) || modulus == 5'd13;
    if (pair_stage == PAIR_NEAR && !pair_other
        && (pair_up ? home_band != 5'd0 : home_band != 5'd31)) begin
      pair_other <= 1'b1;
      pair_up    <= !pair_up;
      predict(pair_up ? MOVE_BAND_DOWN : MOVE_BAND_UP, home_band, home_code);
    end else if (pair_stage == PAIR_NEAR) begin
      pair_stage    <= PAIR_SHIFT;
      pair_up       <= shift_up;
      modulus_shift <= shift_up ? SHIFT_UP : SHIFT_DOWN;
      predict(shift_up ? MOVE_MODULUS_UP : MOVE_MODULUS_DOWN, home_band, home_code);
    end else begin
      end_pair();
    end
  endtask

  // Word of a pair's code from the last step of a search: the code that the
  // DCO ran at, the tested code, which lies within three codes of the
  // target, moved 1.5 codes toward the decision, the middle of that side.
  // Both codes of a pair come from the same last step, so the divider's
  // latency moves both by one frequency and drops out of the pair.
  always_comb begin
    logic [9:0] word;
    word             = {tested(fine_code, search_modulus, 4'd8), 2'b00};
    found_word_early = (word < 10'd6) ? '0 : word - 10'd6;
    found_word_late  = (word > 10'd1017) ? 10'd1023 : word + 10'd6;
  end

  assign found_word = late ? found_word_late : found_word_early;

  task automatic learn_pair(input logic [9:0] partner);
    if (pair_stage == PAIR_SHIFT && pair_up)
      request_learn(MOVE_MODULUS_UP, home_band, home_word, partner, modulus);
    else if (pair_stage == PAIR_SHIFT)
      request_learn(MOVE_MODULUS_UP, home_band, partner, home_word, modulus - 5'd1);
    else if (pair_up)
      request_learn(MOVE_BAND_UP, home_band, home_word, partner, modulus);
    else
      request_learn(MOVE_BAND_UP, home_band - 1'b1, partner, home_word, modulus);
  endtask

  task automatic finish_fine_search();
    logic up;
    logic pinned;
    up     = finish_code > 8'(FINE_HIGH);
    pinned = finish_code == 8'd0 || finish_code == 8'd255;
    if (pair_stage != PAIR_NONE) begin
      // Partner found, or the band does not reach the frequency
      if (!pinned) begin
        learn_pair(found_word);
        end_pair();
      end else begin
        next_pair();
      end
    end else if ((finish_code == 8'd255 && band == 5'd31) || (finish_code == 8'd0 && band == 5'd0)) begin
      enter_band_fail();
    end else if ((finish_code < 8'(FINE_LOW) || finish_code > 8'(FINE_HIGH)) && step_allowed(up)) begin
      // Outer eighth: move the band, and search the whole range there. The
      // code found here and the next search's result make a pair.
      last_move     <= up ? 2'd1 : 2'd2;
      previous_band <= band;
      previous_code <= finish_code;
      previous_word <= found_word;
      previous_ok   <= !pinned;
      start_fine_search(up ? band + 1'b1 : band - 1'b1, 4'd0, 8'd128, 8'd128);
    end else if (previous_ok && (previous_band == band + 1'b1 || band == previous_band + 1'b1)) begin
      if (!pinned && previous_band == band + 1'b1)
        request_learn(MOVE_BAND_UP, band, found_word, previous_word, modulus);
      else if (!pinned)
        request_learn(MOVE_BAND_UP, previous_band, previous_word, found_word, modulus);
      enter_acquisition(band, finish_code);
    end else begin
      // The partner was mapped during the last step, unless the model was taken
      home_band  <= band;
      home_code  <= finish_code;
      home_word  <= found_word;
      pair_stage <= PAIR_NEAR;
      pair_other <= 1'b0;
      if (early_mapped) begin
        state <= S_MODEL;
      end else begin
        pair_up <= toward_middle(finish_code, band);
        predict(toward_middle(finish_code, band) ? MOVE_BAND_UP : MOVE_BAND_DOWN, band, finish_code);
      end
    end
  endtask

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      state          <= S_IDLE;
      band           <= 5'd16;
      div_restart    <= 1'b0;
      out_en         <= 1'b0;
      lock           <= 1'b0;
      loss_of_lock   <= 1'b0;
      band_fail      <= 1'b0;
      restarts       <= '0;
      modulus_shift  <= SHIFT_NONE;
      filter_load    <= 1'b0;
      filter_code    <= 8'd128;
      step_pending   <= 1'b0;
      step_up        <= 1'b0;
      step_mapping   <= 1'b0;
      step_word      <= '0;
      step_quarters  <= '0;
      model_request  <= 1'b0;
      model_for_pair   <= 1'b0;
      prediction_ready <= 1'b0;
      early_mapped     <= 1'b0;
      model_learn    <= 1'b0;
      model_move     <= MOVE_BAND_UP;
      model_band     <= '0;
      model_word     <= '0;
      model_pair     <= '0;
      model_modulus  <= 5'd26;
      window_restart <= 1'b0;
      timer          <= '0;
      band_bit       <= '0;
      band_check     <= 1'b0;
      count_mark     <= '0;
      previous_ok    <= 1'b0;
      previous_band  <= '0;
      previous_code  <= '0;
      to_track       <= 1'b0;
      settle         <= '0;
      boost          <= 1'b0;
      boost_windows  <= '0;
      fine_step      <= '0;
      fine_code      <= 10'sd128;
      last_move      <= '0;
      home_band      <= 5'd16;
      home_code      <= 8'd128;
      pair_stage     <= PAIR_NONE;
      pair_other     <= 1'b0;
      pair_up        <= 1'b0;
      home_word      <= '0;
      previous_word  <= '0;
      pin_count      <= '0;
      holdoff        <= '0;
      pending_start   <= 1'b0;
      pending_restart <= 1'b0;
      pending_divn    <= 1'b0;
    end else begin
      filter_load    <= 1'b0;
      step_pending   <= 1'b0;
      window_restart <= 1'b0;

      if (model_start) begin
        model_request  <= 1'b0;
        model_for_pair <= !step_mapping;
      end

      if (model_done && model_for_pair)
        prediction_ready <= 1'b1;

      if (step_pending)
        band <= step_up ? band + 1'b1 : band - 1'b1;

      // Band step mapped: the integrator moves by the difference of the words
      if (step_mapping && model_done && !model_for_pair && (state == S_ACQ || state == S_TRACK)) begin
        step_mapping   <= 1'b0;
        step_pending   <= 1'b1;
        step_quarters  <= 12'(model_word_out) - 12'(step_word);
        boost          <= 1'b1;
        boost_windows  <= '0;
        window_restart <= 1'b1;
      end

      if (loss_clear)
        loss_of_lock <= 1'b0;

      case (state)

        // ------------------------------------------------------------------
        // Idle: codes follow PRESET, divider running
        // ------------------------------------------------------------------
        S_IDLE: begin
          band        <= preset_band;
          div_restart <= 1'b0;
          out_en      <= 1'b0;
          lock        <= 1'b0;
          load_code(preset_fine);
        end

        // ------------------------------------------------------------------
        // Band search and its final count check
        // ------------------------------------------------------------------
        S_BAND_SETTLE: begin
          timer <= timer + 1'b1;
          if (timer == 8'(BAND_SETTLE - 1)) begin
            timer      <= '0;
            count_mark <= half_count;
            state      <= S_BAND_COUNT;
          end
        end

        S_BAND_COUNT: begin
          timer <= timer + 1'b1;
          if (timer == band_window - 1'b1) begin
            if (band_check) begin
              // A count off by more than an eighth at either end means no
              // band reaches the target. Otherwise the band moves by one
              // when the count is off by more than about half a band step.
              if ((band == 5'd0 && count_delta > 8'(2 * CHECK_WINDOW + CHECK_WINDOW / 4))
                  || (band == 5'd31 && count_delta < 8'(2 * CHECK_WINDOW - CHECK_WINDOW / 4)))
                enter_band_fail();
              else if (count_delta >= 8'(2 * CHECK_WINDOW + 2) && band != 5'd0)
                start_fine_search(band - 1'b1, 4'd0, 8'd128, 8'd128);
              else if (count_delta <= 8'(2 * CHECK_WINDOW) - half_step(band) && band != 5'd31)
                start_fine_search(band + 1'b1, 4'd0, 8'd128, 8'd128);
              else
                start_fine_search(band, 4'd0, 8'd128, 8'd128);
            end else if (band_bit != 3'd0) begin
              band     <= band_next | (5'd1 << (band_bit - 1'b1));
              band_bit <= band_bit - 1'b1;
              timer    <= '0;
              state    <= S_BAND_SETTLE;
            end else begin
              band       <= band_next;
              band_check <= 1'b1;
              timer      <= '0;
              state      <= S_BAND_SETTLE;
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
            timer <= '0;
            if (beyond || fine_step == 4'd8) begin
              finish_fine_search();
            end else begin
              fine_code   <= search_next;
              fine_step   <= fine_step + 1'b1;
              div_restart <= 1'b1;
              state       <= S_FINE_RESTART;
              load_code(next_load);
              early_mapped <= 1'b0;
              if (fine_step == 4'd7 && pair_stage == PAIR_NONE && !model_request) begin
                request_map(toward_middle(search_next[7:0], band) ? MOVE_BAND_UP : MOVE_BAND_DOWN, band,
                            {search_next[7:0], 2'b00});
                prediction_ready <= 1'b0;
                early_mapped     <= 1'b1;
                pair_up          <= toward_middle(search_next[7:0], band);
              end
            end
          end
        end

        // ------------------------------------------------------------------
        // Divider restart before a gear
        // ------------------------------------------------------------------
        S_ACQ_RESTART: begin
          div_restart <= 1'b1;
          timer       <= timer + 1'b1;
          if (timer == 8'd1) begin
            div_restart <= 1'b0;
            timer       <= '0;
            pin_count   <= '0;
            holdoff     <= '0;
            if (to_track) state <= S_TRACK;
            else          state <= S_ACQ;
          end
        end

        // ------------------------------------------------------------------
        // Acquisition gear
        // ------------------------------------------------------------------
        S_ACQ: begin
          pin_count <= (fine == 8'd0 || fine == 8'd255) ? pin_count + 1'b1 : 6'd0;
          if (holdoff != 0) holdoff <= holdoff - 1'b1;

          if (pin_count == 6'(PIN_CYCLES - 1)) begin
            // Pinned at an end: the band is wrong, search again with the output gated
            restart_search();
          end else if (window_full) begin
            if (count_valid && !count_good) begin
              // The feedback does not run at N times the reference: the
              // decisions are aliased, so search again with the output gated.
              restart_search();
            end else if (lock && !hold_acq) begin
              settle <= 8'(GEAR_SETTLE);
              state  <= S_TRACK;
            end else if (!lock && balanced) begin
              restarts <= '0;
              lock     <= 1'b1;
              out_en   <= 1'b1;
              settle   <= 8'(GEAR_SETTLE);
              if (!hold_acq) state <= S_TRACK;
            end else if (outer_full && holdoff == 0 && count_valid && !step_mapping && !model_request
                         && model_ready) begin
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
            // the mapped step, and the lock rule hands back to tracking.
            if (window_full) begin
              boost_windows <= boost_windows + 1'b1;
              if (balanced) begin
                boost  <= 1'b0;
                settle <= 8'(GEAR_SETTLE);
              end else if (boost_windows == 4'd15) begin
                enter_loss_of_lock();
              end
            end
          end else begin
            // Runs are not checked for GEAR_SETTLE cycles after the gear
            // shift, while the tracking gear pulls in the phase left by the
            // acquisition gear or by a divider restart.
            // Beyond about 1% of frequency error the decisions alternate
            // and the runs stay short, so the feedback edges are counted.
            if (run_now > 8'(LOSS_RUN) && settle == 0)
              enter_loss_of_lock();
            else if (slip_fast || slip_slow || falling_slip || (window_full && count_valid && !count_good))
              enter_loss_of_lock();
            else if (fine_outer && holdoff == 0 && !step_pending && !step_mapping && !model_request
                     && model_ready)
              step_band_locked();
          end
        end

        S_FAIL: begin
          out_en      <= 1'b0;
          lock        <= 1'b0;
          div_restart <= 1'b0;
        end

        // One cycle with the output gated before the codes move
        S_GATE: cold_start();

        // ------------------------------------------------------------------
        // Band model map ahead of a search of the pair
        // ------------------------------------------------------------------
        S_MODEL: begin
          if (prediction_ready) begin
            prediction_ready <= 1'b0;
            if (model_beyond && pair_stage == PAIR_NEAR)
              next_pair();
            else if (model_beyond)
              end_pair();
            else
              start_fine_search(model_band_out, 4'd4, rounded_code(model_word_out),
                                tested(10'(rounded_code(model_word_out)), search_modulus, 4'd4));
          end
        end

        default: state <= S_IDLE;
      endcase

      // ------------------------------------------------------------------
      // Reference back after a stop
      // ------------------------------------------------------------------
      // The feedback domain has gated the output meanwhile, and the
      // reference may be back at another frequency, so the search starts
      // again.
      if (ref_lost && state != S_IDLE && state != S_FAIL) begin
        if (lock) loss_of_lock <= 1'b1;
        restarts     <= '0;
        step_pending <= 1'b0;
        cold_start();
      end

      // ------------------------------------------------------------------
      // Commands, taking priority over the sequence
      // ------------------------------------------------------------------
      if (start_cmd || restart_cmd || divn_cmd) begin
        step_pending  <= 1'b0;
        step_mapping  <= 1'b0;
        pair_stage    <= PAIR_NONE;
        modulus_shift <= SHIFT_NONE;
        restarts      <= '0;
      end

      if (state == S_GATE) begin
        pending_start   <= 1'b0;
        pending_restart <= 1'b0;
        pending_divn    <= 1'b0;
      end

      if (gate_first) begin
        out_en          <= 1'b0;
        lock            <= 1'b0;
        pending_start   <= start_cmd;
        pending_restart <= restart_cmd;
        pending_divn    <= divn_cmd;
        state           <= S_GATE;
      end else if (start_now && preset_armed && preset_track) begin
        band_fail    <= 1'b0;
        loss_of_lock <= 1'b0;
        band         <= preset_band;
        holdoff      <= '0;
        boost        <= 1'b0;
        lock         <= 1'b1;
        out_en       <= 1'b1;
        load_code(preset_fine);
        if (preset_align) begin
          // Divider restart so that the phase starts within a DCO period
          to_track    <= 1'b1;
          settle      <= 8'(GEAR_SETTLE);
          timer       <= '0;
          div_restart <= 1'b1;
          state       <= S_ACQ_RESTART;
        end else begin
          div_restart <= 1'b0;
          settle      <= preset_settled ? '0 : 8'(GEAR_SETTLE);
          state       <= S_TRACK;
        end
      end else if (start_now && preset_armed && !manual_band) begin
        band_fail    <= 1'b0;
        loss_of_lock <= 1'b0;
        out_en       <= 1'b0;
        lock         <= 1'b0;
        enter_acquisition(preset_band, preset_fine);
      end else if (start_now || restart_now || (divn_now && state != S_IDLE)) begin
        band_fail    <= 1'b0;
        loss_of_lock <= 1'b0;
        cold_start();
      end
    end
  end

endmodule
