// ==============================================================================
// bbpll_pi_filter.sv    fine code register and PI filter gears
// ==============================================================================
`timescale 1ns/1ps

module bbpll_pi_filter #(
  parameter int NUDGE_CODES    = 4,
  parameter int TRACK_PER_FINE = 4
) (
  input  logic              ref_clk,
  input  logic              rst_n,
  input  logic              late,

  // One command a cycle, in this order of priority
  input  logic              load,          // fine to load_code, track to load_track
  input  logic [7:0]        load_code,
  input  logic [3:0]        load_track,
  input  logic              step,          // integrator moved by step_quarters
  input  logic signed [11:0] step_quarters, // quarter fine codes
  input  logic              run_acq,       // acquisition gear
  input  logic              run_trk,       // tracking gear
  input  logic              coarse,        // with run_trk, gains times TRACK_PER_FINE
  input  logic              nudge,         // with run_acq, integrator moved by NUDGE_CODES
  input  logic              nudge_up,

  input  logic [3:0]        beta_acq,
  input  logic [7:0]        alpha_acq,
  input  logic [3:0]        beta_trk,
  input  logic [7:0]        alpha_trk,

  output logic [7:0]        fine,
  output logic [3:0]        track
);

  localparam int FRACTION    = 8;
  localparam int TRACK_UNIT  = (1 << FRACTION) / TRACK_PER_FINE;
  localparam int TRACK_SHIFT = $clog2(TRACK_UNIT);
  localparam int STEP_BITS   = 20 - TRACK_SHIFT;
  localparam int GAIN_SHIFT  = $clog2(TRACK_PER_FINE);
  localparam int TRACK_MID   = 8;
  localparam int TRACK_TOP   = 15;
  localparam int INTEG_MIN   = -TRACK_MID * TRACK_UNIT;
  localparam int INTEG_MAX   = (255 << FRACTION) + (TRACK_TOP - TRACK_MID) * TRACK_UNIT;

  // The integrator holds the whole frequency word, fine code and tracking
  // code together, in 1/256 of a fine LSB: fine * 256 + (track - 8) * 64.
  logic signed [19:0] integ;
  logic signed [19:0] held_prop;
  logic [1:0]         phase;
  logic signed [3:0]  sign_acc;

  logic signed [19:0] track_offset;
  logic signed [19:0] code_bias;     // rounding less the tracking code's share
  logic signed [19:0] trk_alpha;
  logic [STEP_BITS-1:0] trk_beta;   // proportional term, tracking LSB
  logic signed [19:0] stepped;
  logic signed [19:0] acq_base;
  logic [1:0]         nudge_pick;    // 0 none, 1 up, 2 down

  // Runs of decisions after a band step, counted in updates of four
  logic               run_armed;
  logic [2:0]         run_updates;
  logic               run_late;
  logic signed [19:0] run_start;
  logic               run_back;
  logic signed [19:0] integ_back;

  assign integ_back = 20'((21'(integ) + 21'(run_start)) >>> 1);

  // Acquisition word with no nudge (0), a nudge up (1) and down (2)
  logic signed [2:0][19:0] nudged;
  logic [2:0][7:0]         nudged_fine;

  // Next state for an early (0) and a late (1) decision, and in the
  // acquisition gear for each nudge
  logic signed [1:0][3:0]  sign_next;
  logic signed [1:0][2:0][19:0] acq_integ_pick;
  logic [1:0][2:0][7:0]    acq_fine_pick;
  logic signed [1:0][19:0] acq_integ_next;
  logic [1:0][7:0]         acq_fine_next;
  logic signed [1:0][19:0] acq_prop_next;
  logic signed [1:0][19:0] trk_integ_next;
  logic [1:0][11:0]        trk_codes_next;
  logic [1:0]              run_end_next;

  logic signed [3:0]  sign_sum;
  logic signed [19:0] acq_integ;
  logic signed [19:0] acq_prop;
  logic [7:0]         acq_fine;
  logic signed [19:0] trk_integ;
  logic [11:0]        trk_codes;

  // ============================================================================
  // Gear arithmetic
  // ============================================================================
  // The gains are powers of two or small words, so every product below is a
  // shift, a conditional negate or a short sum of shifts.

  assign track_offset = 20'($signed({~track[3], track[2:0]})) <<< TRACK_SHIFT;
  assign code_bias    = 20'sd128 - track_offset;

  // Acquisition: every fourth cycle on the sum of four decisions, alpha in
  // 1/256 LSB and beta in 1/4 LSB a decision. The tracking code is held.
  // A nudge comes from the cycle count late in the cycle, so the word is
  // formed for each nudge from the state and the nudge only selects one.
  assign nudged[0] = integ;
  assign nudged[1] = clamp_integ(integ + 20'(NUDGE_CODES << FRACTION));
  assign nudged[2] = clamp_integ(integ - 20'(NUDGE_CODES << FRACTION));
  assign nudge_pick = !nudge ? 2'd0 : nudge_up ? 2'd1 : 2'd2;
  assign acq_base   = nudged[nudge_pick];

  // Tracking: every cycle, alpha in 1/64 and beta in whole tracking LSB,
  // both four times larger in the coarse tracking gear. The first tracking
  // update takes the acquisition gear's proportional term into the
  // integrator, so the gear shift moves the word by no more than the
  // tracking gear's own step.
  assign trk_alpha = coarse ? 20'(alpha_trk) <<< GAIN_SHIFT : 20'(alpha_trk);
  assign trk_beta  = coarse ? STEP_BITS'(beta_trk) << GAIN_SHIFT : STEP_BITS'(beta_trk);

  // The decision arrives half a period before the update, so both outcomes
  // are formed from the state and the decision only selects one.
  for (genvar decision = 0; decision < 2; decision++) begin : outcome
    logic signed [STEP_BITS-1:0] steps;  // word and proportional term, tracking LSB
    localparam logic early = decision == 0;

    assign sign_next[decision]      = early ? sign_acc - 4'sd1 : sign_acc + 4'sd1;
    assign acq_prop_next[decision]  = times_sign(8'(beta_acq), sign_next[decision]) <<< 6;
    for (genvar pick = 0; pick < 3; pick++) begin : nudge_outcome
      assign acq_integ_pick[decision][pick] =
        clamp_integ(nudged[pick] + times_sign(alpha_acq, sign_next[decision]));
      assign acq_fine_pick[decision][pick] =
        clamp_code(acq_integ_pick[decision][pick] + acq_prop_next[decision] + code_bias);
    end
    assign acq_integ_next[decision] = acq_integ_pick[decision][nudge_pick];
    assign acq_fine_next[decision]  = acq_fine_pick[decision][nudge_pick];
    assign trk_integ_next[decision] = clamp_integ(integ + held_prop + (trk_alpha ^ {20{early}}) + 20'(early));

    // A band step leaves the frequency off by the step's error, and the
    // acquisition integrator has moved it twice that far when the long run
    // of decisions that follows ends. It is set back half way in the next
    // cycle of the gear, so the ringing that outlasts the gear's 15 windows
    // at errors near 0.5% is not started; a load, a band step or the
    // tracking gear in between drops the set-back. Runs shorter than 16
    // cycles are the limit cycle.
    assign run_end_next[decision] = run_armed && run_updates >= 3'd4 && sign_next[decision] != 0
                                 && ($signed(sign_next[decision]) > 0) != run_late;

    // The proportional term is whole tracking LSB, so it adds to the word
    // rounded to tracking LSB: the bits above TRACK_SHIFT plus the bit below.
    assign steps = trk_integ_next[decision][19:TRACK_SHIFT] + (trk_beta ^ {STEP_BITS{early}})
                 + STEP_BITS'(trk_integ_next[decision][TRACK_SHIFT - 1]) + STEP_BITS'(early);
    assign trk_codes_next[decision] = tracking_codes(steps, fine);
  end

  assign sign_sum  = sign_next[late];
  assign acq_integ = acq_integ_next[late];
  assign acq_prop  = acq_prop_next[late];
  assign acq_fine  = acq_fine_next[late];
  assign trk_integ = trk_integ_next[late];
  assign trk_codes = trk_codes_next[late];

  assign stepped   = clamp_integ(integ + (20'(step_quarters) <<< (FRACTION - 2)));

  // Fine code of a nudge between updates
  for (genvar pick = 1; pick < 3; pick++) begin : nudge_code
    assign nudged_fine[pick] = clamp_code(nudged[pick] + held_prop + code_bias);
  end
  assign nudged_fine[0] = fine;

  // Gain of at most 255 times a decision sum of -8 to 7, as the sum of its
  // shifts. The product fits in 12 bits and is sign-extended.
  function automatic logic signed [19:0] times_sign(input logic [7:0]        gain,
                                                    input logic signed [3:0] sign);
    logic signed [11:0] low;
    logic signed [11:0] high;
    low  = (sign[0] ? 12'(gain) : 12'sd0) + (sign[1] ? 12'(gain) <<< 1 : 12'sd0);
    high = (sign[2] ? 12'(gain) <<< 2 : 12'sd0) - (sign[3] ? 12'(gain) <<< 3 : 12'sd0);
    return 20'(low + high);
  endfunction

  // Word plus code_bias to the fine code, rounded and clamped
  function automatic logic [7:0] clamp_code(input logic signed [19:0] value);
    logic signed [19:0] rounded;
    rounded = value >>> FRACTION;
    if (rounded < 0)        return 8'd0;
    else if (rounded > 255) return 8'd255;
    else                    return rounded[7:0];
  endfunction

  function automatic logic signed [19:0] clamp_integ(input logic signed [19:0] value);
    if (value < 20'(INTEG_MIN))      return 20'(INTEG_MIN);
    else if (value > 20'(INTEG_MAX)) return 20'(INTEG_MAX);
    else                             return value;
  endfunction

  // Word to fine and tracking codes with the fine code held. A tracking
  // code past either end carries one fine code and moves back by four, so
  // the carry happens rarely and the tracking bank sets the limit cycle.
  function automatic logic [11:0] tracking_codes(input logic signed [STEP_BITS-1:0] steps,
                                                 input logic [7:0]         fine_now);
    logic signed [15:0] code;
    logic [7:0]         fine_next;
    code      = 16'(steps) - ($signed(16'(fine_now)) <<< GAIN_SHIFT) + 16'(TRACK_MID);
    fine_next = fine_now;
    if (code > 16'(TRACK_TOP) && fine_now != 8'd255) begin
      fine_next = fine_now + 8'd1;
      code      = code - 16'(TRACK_PER_FINE);
    end else if (code < 0 && fine_now != 8'd0) begin
      fine_next = fine_now - 8'd1;
      code      = code + 16'(TRACK_PER_FINE);
    end
    if (code < 0)                    code = '0;
    else if (code > 16'(TRACK_TOP))  code = 16'(TRACK_TOP);
    return {fine_next, code[3:0]};
  endfunction

  // ============================================================================
  // State
  // ============================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fine          <= 8'd128;
      track         <= 4'(TRACK_MID);
      integ         <= 20'(128) <<< FRACTION;
      held_prop     <= '0;
      phase         <= '0;
      sign_acc      <= '0;
      run_armed     <= 1'b0;
      run_updates   <= '0;
      run_late      <= 1'b0;
      run_start     <= '0;
      run_back      <= 1'b0;
    end else if (load) begin
      fine      <= load_code;
      track     <= load_track;
      integ     <= (20'(load_code) <<< FRACTION) + (20'($signed({~load_track[3], load_track[2:0]})) <<< TRACK_SHIFT);
      held_prop <= '0;
      phase     <= '0;
      sign_acc  <= '0;
      run_armed <= 1'b0;
      run_back  <= 1'b0;
    end else if (step) begin
      fine          <= clamp_code(stepped + code_bias);
      integ         <= stepped;
      held_prop     <= '0;
      phase         <= '0;
      sign_acc      <= '0;
      run_armed     <= 1'b1;
      run_updates   <= '0;
      run_start     <= stepped;
      run_back      <= 1'b0;
    end else if (run_acq) begin
      phase    <= phase + 1'b1;
      sign_acc <= (phase == 2'd3) ? 4'sd0 : sign_sum;
      run_back <= 1'b0;
      if (phase == 2'd3) begin
        integ     <= acq_integ;
        held_prop <= acq_prop;
        fine      <= acq_fine;
        if (run_end_next[late]) begin
          run_armed <= 1'b0;
          run_back  <= 1'b1;
        end else if (sign_sum != 0 && (run_updates == 0 || (sign_sum > 0) != run_late)) begin
          run_updates <= 3'd1;
          run_late    <= sign_sum > 0;
          run_start   <= integ;
        end else if (sign_sum != 0 && run_updates != 3'd7) begin
          run_updates <= run_updates + 1'b1;
        end
      end else if (run_back) begin
        integ <= integ_back;
        fine  <= clamp_code(integ_back + held_prop + code_bias);
      end else if (nudge) begin
        integ <= acq_base;
        fine  <= nudged_fine[nudge_pick];
      end
    end else if (run_trk) begin
      integ     <= trk_integ;
      {fine, track} <= trk_codes;
      held_prop <= '0;
      phase     <= '0;
      sign_acc  <= '0;
      run_armed <= 1'b0;
      run_back  <= 1'b0;
    end
  end

endmodule
