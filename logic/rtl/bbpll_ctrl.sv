// ==============================================================================
// bbpll_ctrl.sv    bbpll logic top
// ==============================================================================
`timescale 1ns/1ps

module bbpll_ctrl (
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
  output logic [3:0]  track,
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
  // Reset and detector input
  // ============================================================================

  logic rst_ref_n;
  logic rst_div_n;
  logic late_taken;

  bbpll_sync reset_crossing (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (1'b1),
    .q     (rst_ref_n)
  );

  // The feedback counters and the reference watch run on div_clk, whose
  // phase to ref_clk is free, so their reset is released through a second
  // synchroniser on div_clk, two div_clk edges after the reference side.
  bbpll_sync feedback_reset_crossing (
    .clk   (div_clk),
    .rst_n (rst_ref_n),
    .d     (1'b1),
    .q     (rst_div_n)
  );

  // late moves 17 to 150 ps after the rising reference edge, inside the hold
  // window of flops on that edge, so it is taken half a period later. The
  // logic still acts on it at the next rising edge.
  always_ff @(negedge ref_clk or negedge rst_ref_n) begin
    if (!rst_ref_n) late_taken <= 1'b0;
    else            late_taken <= late;
  end

  // ============================================================================
  // Registers
  // ============================================================================

  logic               manual_band;
  logic               hold_acq;
  logic [3:0]         beta_acq;
  logic [7:0]         alpha_acq;
  logic [3:0]         beta_trk;
  logic [7:0]         alpha_trk;
  logic [3:0]         track_start;
  logic [4:0]         preset_band;
  logic [7:0]         preset_fine;
  logic               preset_track;
  logic               preset_settled;
  logic               preset_align;
  logic               preset_armed;
  logic [1:0]         mon_samples;
  logic [5:0]         trim_a;
  logic [5:0]         trim_b;
  logic               start_cmd;
  logic               restart_cmd;
  logic               divn_cmd;
  logic               trim_cmd;
  logic               cal_cmd;
  logic               run_cmd;
  logic               loss_clear;
  logic               band_step_load;
  logic [7:0]         band_step_data;
  logic [3:0]         restarts;
  logic [4:0]         modulus;
  logic [7:0]         band_step;
  logic [1:0]         modulus_shift;

  logic               monitor_fail;
  logic               monitor_abort;
  logic               ref_stop;
  logic               mon_abort;
  logic               ref_lost;
  logic               ref_lost_sync;
  logic               sequence_out_en;
  logic               sequence_lock;
  logic               sequence_loss;
  logic               trim_found;
  logic [5:0]         trim_a_found;
  logic [5:0]         trim_b_found;
  logic [14:0]        monitor_offset;
  logic signed [15:0] monitor_min;
  logic signed [15:0] monitor_max;
  logic signed [23:0] monitor_sum;
  logic [31:0]        monitor_sumsq;

  bbpll_regs registers (
    .ref_clk        (ref_clk),
    .rst_n          (rst_ref_n),
    .reg_we         (reg_we),
    .reg_addr       (reg_addr),
    .reg_wdata      (reg_wdata),
    .reg_rdata      (reg_rdata),
    .manual_band    (manual_band),
    .hold_acq       (hold_acq),
    .div_p          (div_p),
    .div_ext        (div_ext),
    .modulus        (modulus),
    .modulus_shift  (modulus_shift),
    .beta_acq       (beta_acq),
    .alpha_acq      (alpha_acq),
    .beta_trk       (beta_trk),
    .alpha_trk      (alpha_trk),
    .track_start    (track_start),
    .preset_band    (preset_band),
    .preset_fine    (preset_fine),
    .preset_track   (preset_track),
    .preset_settled (preset_settled),
    .preset_align   (preset_align),
    .preset_armed   (preset_armed),
    .mon_samples    (mon_samples),
    .trim_a         (trim_a),
    .trim_b         (trim_b),
    .start_cmd      (start_cmd),
    .restart_cmd    (restart_cmd),
    .divn_cmd       (divn_cmd),
    .trim_cmd       (trim_cmd),
    .cal_cmd        (cal_cmd),
    .run_cmd        (run_cmd),
    .loss_clear     (loss_clear),
    .band_step_load (band_step_load),
    .band_step_data (band_step_data),
    .err            (err),
    .cal_fail       (cal_fail),
    .ref_stop       (ref_stop),
    .mon_abort      (mon_abort),
    .lock           (sequence_lock),
    .loss_of_lock   (sequence_loss),
    .band_fail      (band_fail),
    .band           (band),
    .fine           (fine),
    .track          (track),
    .seq_state      (seq_state),
    .restarts       (restarts),
    .band_step      (band_step),
    .ref_lost       (ref_lost_sync),
    .monitor_fail   (monitor_fail),
    .monitor_abort  (monitor_abort),
    .trim_found     (trim_found),
    .trim_a_found   (trim_a_found),
    .trim_b_found   (trim_b_found),
    .monitor_offset (monitor_offset),
    .monitor_min    (monitor_min),
    .monitor_max    (monitor_max),
    .monitor_sum    (monitor_sum),
    .monitor_sumsq  (monitor_sumsq)
  );

  // ============================================================================
  // Monitor control
  // ============================================================================

  bbpll_monitor_ctrl monitor (
    .ref_clk      (ref_clk),
    .rst_n        (rst_ref_n),
    .cal_start    (cal_cmd),
    .run_start    (run_cmd),
    .trim_start   (trim_cmd),
    .log2_samples ({1'b0, mon_samples, 1'b0} + 4'd2),
    .trim_a_set   (trim_a),
    .trim_b_set   (trim_b),
    .locked       (sequence_lock),
    .mon_done     (mon_done),
    .mon_code     (mon_code),
    .mon_arm      (mon_arm),
    .mon_cal      (mon_cal),
    .mon_trim_a   (mon_trim_a),
    .mon_trim_b   (mon_trim_b),
    .fail         (monitor_fail),
    .abort        (monitor_abort),
    .trim_found   (trim_found),
    .trim_a_found (trim_a_found),
    .trim_b_found (trim_b_found),
    .offset       (monitor_offset),
    .result_min   (monitor_min),
    .result_max   (monitor_max),
    .result_sum   (monitor_sum),
    .result_sumsq (monitor_sumsq)
  );

  // ============================================================================
  // Feedback edges, PI filter and lock detector
  // ============================================================================

  logic [7:0]        feedback_count;
  logic [7:0]        falling_count;
  logic [7:0]        half_count;
  logic              filter_load;
  logic [7:0]        filter_code;
  logic              filter_step;
  logic signed [11:0] filter_step_quarters;
  logic              filter_acq;
  logic              filter_trk;
  logic              filter_coarse;
  logic              window_clear;
  logic              window_enable;
  logic              window_full;
  logic              balanced;
  logic              count_good;
  logic              count_valid;
  logic              fine_outer;
  logic              outer_full;
  logic              slip_fast;
  logic              slip_slow;
  logic              falling_slip;
  logic              filter_nudge;
  logic              filter_nudge_up;
  logic [7:0]        run_now;

  bbpll_edge_count #(.WIDTH(8)) edge_count (
    .count_clk  (div_clk),
    .sync_clk   (ref_clk),
    .rst_n      (rst_div_n),
    .sync_rst_n (rst_ref_n),
    .count      (feedback_count)
  );

  // Released on the rising edge, half a div_clk period before its first count
  bbpll_edge_count #(.WIDTH(8)) falling_edge_count (
    .count_clk  (!div_clk),
    .sync_clk   (ref_clk),
    .rst_n      (rst_div_n),
    .sync_rst_n (rst_ref_n),
    .count      (falling_count)
  );

  assign half_count = feedback_count + falling_count;

  bbpll_pi_filter filter (
    .ref_clk    (ref_clk),
    .rst_n      (rst_ref_n),
    .late       (late_taken),
    .load       (filter_load),
    .load_code  (filter_code),
    .load_track (track_start),
    .step       (filter_step),
    .step_quarters (filter_step_quarters),
    .nudge      (filter_nudge),
    .nudge_up   (filter_nudge_up),
    .run_acq    (filter_acq),
    .run_trk    (filter_trk),
    .coarse     (filter_coarse),
    .beta_acq   (beta_acq),
    .alpha_acq  (alpha_acq),
    .beta_trk   (beta_trk),
    .alpha_trk  (alpha_trk),
    .fine       (fine),
    .track      (track)
  );

  bbpll_lock_detect lock_detect (
    .ref_clk        (ref_clk),
    .rst_n          (rst_ref_n),
    .late           (late_taken),
    .fine           (fine),
    .feedback_count (feedback_count),
    .falling_count  (falling_count),
    .clear          (window_clear),
    .enable         (window_enable),
    .window_full    (window_full),
    .balanced       (balanced),
    .count_good     (count_good),
    .count_valid    (count_valid),
    .fine_outer     (fine_outer),
    .outer_full     (outer_full),
    .slip_fast      (slip_fast),
    .slip_slow      (slip_slow),
    .falling_slip   (falling_slip),
    .run_now        (run_now)
  );

  // ============================================================================
  // Reference watch
  // ============================================================================

  bbpll_ref_watch ref_watch (
    .div_clk       (div_clk),
    .ref_clk       (ref_clk),
    .rst_n         (rst_ref_n),
    .div_rst_n     (rst_div_n),
    .ref_lost      (ref_lost),
    .ref_lost_sync (ref_lost_sync)
  );

  // A stopped reference freezes the sequencer with its outputs held, so the
  // feedback domain gates them. For out_en and lock each gate input is static
  // while the other moves, so they cannot glitch. loss_of_lock can show a
  // hazard of a gate delay at the ref edge where the returning sequencer
  // clears lock and sets its own flag, which a reader on ref never samples.
  assign out_en       = sequence_out_en && !ref_lost;
  assign lock         = sequence_lock && !ref_lost;
  assign loss_of_lock = sequence_loss || (sequence_lock && ref_lost);

  // ============================================================================
  // Sequencer
  // ============================================================================

  bbpll_sequencer sequencer (
    .ref_clk           (ref_clk),
    .rst_n             (rst_ref_n),
    .late              (late_taken),
    .manual_band       (manual_band),
    .hold_acq          (hold_acq),
    .preset_band       (preset_band),
    .preset_fine       (preset_fine),
    .preset_track      (preset_track),
    .preset_settled    (preset_settled),
    .preset_align      (preset_align),
    .preset_armed      (preset_armed),
    .start_cmd         (start_cmd),
    .restart_cmd       (restart_cmd),
    .divn_cmd          (divn_cmd),
    .modulus           (modulus),
    .loss_clear        (loss_clear),
    .band_step_load    (band_step_load),
    .band_step_data    (band_step_data),
    .half_count        (half_count),
    .fine              (fine),
    .track             (track),
    .window_full       (window_full),
    .balanced          (balanced),
    .count_good        (count_good),
    .count_valid       (count_valid),
    .fine_outer        (fine_outer),
    .outer_full        (outer_full),
    .slip_fast         (slip_fast),
    .slip_slow         (slip_slow),
    .falling_slip      (falling_slip),
    .run_now           (run_now),
    .ref_lost          (ref_lost_sync),
    .filter_load       (filter_load),
    .filter_code       (filter_code),
    .filter_step       (filter_step),
    .filter_step_quarters (filter_step_quarters),
    .filter_nudge      (filter_nudge),
    .filter_nudge_up   (filter_nudge_up),
    .filter_acq        (filter_acq),
    .filter_trk        (filter_trk),
    .filter_coarse     (filter_coarse),
    .window_clear      (window_clear),
    .window_enable     (window_enable),
    .band              (band),
    .modulus_shift     (modulus_shift),
    .div_restart       (div_restart),
    .out_en            (sequence_out_en),
    .lock              (sequence_lock),
    .loss_of_lock      (sequence_loss),
    .band_fail         (band_fail),
    .seq_state         (seq_state),
    .restarts          (restarts),
    .band_step         (band_step)
  );

endmodule
