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
  input  logic              step,          // integrator moved by step_codes
  input  logic signed [9:0] step_codes,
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

  logic signed [1:0]  sign_now;
  logic signed [3:0]  sign_sum;
  logic signed [19:0] track_offset;
  logic signed [19:0] acq_integ;
  logic signed [19:0] acq_prop;
  logic signed [19:0] trk_gain;
  logic signed [19:0] trk_integ;
  logic signed [19:0] trk_prop;
  logic signed [19:0] stepped;
  logic signed [19:0] acq_base;
  logic [11:0]        trk_codes;

  // ============================================================================
  // Gear arithmetic
  // ============================================================================

  assign sign_now     = late ? 2'sd1 : -2'sd1;
  assign sign_sum     = sign_acc + 4'(sign_now);
  assign track_offset = (20'(track) - 20'sd8) * 20'(TRACK_UNIT);

  // Acquisition: every fourth cycle on the sum of four decisions, alpha in
  // 1/256 LSB and beta in 1/4 LSB a decision. The tracking code is held.
  assign acq_base  = !nudge  ? integ
                   : nudge_up ? clamp_integ(integ + 20'(NUDGE_CODES << FRACTION))
                   :            clamp_integ(integ - 20'(NUDGE_CODES << FRACTION));
  assign acq_integ = clamp_integ(acq_base + 20'(sign_sum) * $signed({12'd0, alpha_acq}));
  assign acq_prop  = 20'(sign_sum) * $signed({16'd0, beta_acq}) * 20'sd64;

  // Tracking: every cycle, alpha in 1/64 and beta in whole tracking LSB,
  // both four times larger in the coarse tracking gear. The first tracking
  // update takes the acquisition gear's proportional term into the
  // integrator, so the gear shift moves the word by no more than the
  // tracking gear's own step.
  assign trk_gain  = coarse ? 20'(TRACK_PER_FINE) : 20'sd1;
  assign trk_integ = clamp_integ(integ + held_prop + 20'(sign_now) * $signed({12'd0, alpha_trk}) * trk_gain);
  assign trk_prop  = 20'(sign_now) * $signed({16'd0, beta_trk}) * 20'(TRACK_UNIT) * trk_gain;
  assign trk_codes = tracking_codes(trk_integ + trk_prop, fine);

  assign stepped   = clamp_integ(integ + (20'(step_codes) <<< FRACTION));

  function automatic logic [7:0] clamp_code(input logic signed [19:0] value);
    logic signed [19:0] rounded;
    rounded = (value + 20'sd128) >>> FRACTION;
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
  function automatic logic [11:0] tracking_codes(input logic signed [19:0] value,
                                                 input logic [7:0]         fine_now);
    logic signed [19:0] code;
    logic [7:0]         fine_next;
    code      = ((value + 20'(TRACK_UNIT / 2)) >>> TRACK_SHIFT)
              - $signed({12'd0, fine_now}) * 20'(TRACK_PER_FINE) + 20'(TRACK_MID);
    fine_next = fine_now;
    if (code > 20'(TRACK_TOP) && fine_now != 8'd255) begin
      fine_next = fine_now + 8'd1;
      code      = code - 20'(TRACK_PER_FINE);
    end else if (code < 0 && fine_now != 8'd0) begin
      fine_next = fine_now - 8'd1;
      code      = code + 20'(TRACK_PER_FINE);
    end
    if (code < 0)                    code = '0;
    else if (code > 20'(TRACK_TOP))  code = 20'(TRACK_TOP);
    return {fine_next, code[3:0]};
  endfunction

  // ============================================================================
  // State
  // ============================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      fine      <= 8'd128;
      track     <= 4'(TRACK_MID);
      integ     <= 20'(128) <<< FRACTION;
      held_prop <= '0;
      phase     <= '0;
      sign_acc  <= '0;
    end else if (load) begin
      fine      <= load_code;
      track     <= load_track;
      integ     <= (20'(load_code) <<< FRACTION) + (20'(load_track) - 20'sd8) * 20'(TRACK_UNIT);
      held_prop <= '0;
      phase     <= '0;
      sign_acc  <= '0;
    end else if (step) begin
      fine      <= clamp_code(stepped - track_offset);
      integ     <= stepped;
      held_prop <= '0;
      phase     <= '0;
      sign_acc  <= '0;
    end else if (run_acq) begin
      phase    <= phase + 1'b1;
      sign_acc <= (phase == 2'd3) ? 4'sd0 : sign_sum;
      if (phase == 2'd3) begin
        integ     <= acq_integ;
        held_prop <= acq_prop;
        fine      <= clamp_code(acq_integ + acq_prop - track_offset);
      end else if (nudge) begin
        integ <= acq_base;
        fine  <= clamp_code(acq_base + held_prop - track_offset);
      end
    end else if (run_trk) begin
      integ     <= trk_integ;
      {fine, track} <= trk_codes;
      held_prop <= '0;
      phase     <= '0;
      sign_acc  <= '0;
    end
  end

endmodule
