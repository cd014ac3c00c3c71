// ==============================================================================
// bbpll_lock_detect.sv    lock rule, sign runs and feedback count check
// ==============================================================================
`timescale 1ns/1ps

module bbpll_lock_detect #(
  parameter int LOCK_WINDOW  = 64,
  parameter int LOCK_SUM_MAX = 16,
  parameter int LOCK_RUN_MAX = 16,
  parameter int FINE_LOW     = 32,
  parameter int FINE_HIGH    = 223
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       late,
  input  logic [7:0] fine,
  input  logic [7:0] feedback_count,
  input  logic [7:0] falling_count,
  input  logic       clear,          // start a new window
  input  logic       enable,         // count this cycle into the window
  output logic       window_full,    // last cycle of a full window
  output logic       balanced,       // lock rule over the full window, this cycle included
  output logic       count_good,     // full-window edge count within one of the window
  output logic       count_valid,    // the full window holds no divider restart
  output logic       fine_outer,
  output logic       outer_full,     // fine code in an outer eighth through the full window
  output logic       slip_fast,      // a whole feedback cycle gained since the last slip
  output logic       slip_slow,      // a whole feedback cycle lost since the last slip
  output logic       falling_slip,   // a quarter without exactly one falling edge a cycle
  output logic [7:0] run_now         // equal decisions in a row, this one included
);

  localparam int QUARTER = LOCK_WINDOW / 4;

  logic [3:0]        window_count;
  logic [1:0]        window_filled;
  logic              refilled;
  logic signed [5:0] window_sum;
  logic [7:0]        window_run;
  logic              window_outer;
  logic              window_all_outer;
  logic [7:0]        count_mark;
  logic [2:0][5:0]   slot_sum;
  logic [2:0][7:0]   slot_run;
  logic [2:0]        slot_outer;
  logic [2:0]        slot_all_outer;
  logic [2:0][7:0]   slot_mark;
  logic [7:0]        run_length;
  logic              run_sign;
  logic              slip_armed;
  logic [7:0]        slip_mark;
  logic [7:0]        falling_mark;

  logic              window_end;
  logic signed [1:0] sign_now;
  logic [7:0]        run_next;
  logic [7:0]        longest_now;
  logic signed [8:0] total;
  logic              runs_short;
  logic [7:0]        edges;
  logic [7:0]        slip_diff;

  assign sign_now    = late ? 2'sd1 : -2'sd1;
  assign run_next    = (late == run_sign && run_length != 8'hff) ? run_length + 1'b1 : 8'd1;
  assign run_now     = run_next;
  assign longest_now = (run_next > window_run) ? run_next : window_run;
  assign fine_outer  = fine < 8'(FINE_LOW) || fine > 8'(FINE_HIGH);
  assign window_end  = enable && window_count == 4'(QUARTER - 1);
  assign window_full = window_end && window_filled == 2'd3;

  // ============================================================================
  // Lock rule and count over the last four quarters
  // ============================================================================

  always_comb begin
    total = 9'(window_sum) + 9'(sign_now) + 9'($signed(slot_sum[0])) + 9'($signed(slot_sum[1]))
          + 9'($signed(slot_sum[2]));
    // The longest run is within the limit when every run is
    runs_short = longest_now <= 8'(LOCK_RUN_MAX);
    for (int slot = 0; slot < 3; slot++)
      if (slot_run[slot] > 8'(LOCK_RUN_MAX)) runs_short = 1'b0;
    edges = feedback_count - slot_mark[2];
  end

  assign count_good = edges >= 8'(LOCK_WINDOW - 1) && edges <= 8'(LOCK_WINDOW + 1);
  assign balanced   = total <= 9'(LOCK_SUM_MAX) && total >= -9'(LOCK_SUM_MAX)
                   && runs_short
                   && !window_outer && !fine_outer && slot_outer == 3'b000
                   && count_good;
  assign outer_full = window_all_outer && fine_outer && slot_all_outer == 3'b111;

  // The first full window after a clear may start at a divider release,
  // whose first edges reach the synchroniser late, so its count is not judged.
  assign count_valid = refilled;

  // ============================================================================
  // Cycle slips
  // ============================================================================
  // The count since the slip mark is compared with the cycles since then at
  // every quarter end. The edge next to either sampling point may fall on
  // either side of it, so only a difference of two or more is a slip.

  assign slip_diff = feedback_count - slip_mark - 8'(QUARTER);
  assign slip_fast = window_end && slip_armed && !slip_diff[7] && slip_diff >= 8'd2;
  assign slip_slow = window_end && slip_armed && slip_diff[7] && slip_diff <= 8'hfe;

  // In lock the falling feedback edges lie 35 to 65% of a period away from
  // the reference edges, so their count over a quarter is exactly its length.
  // A frequency error e moves them onto a reference edge within 1/(2e)
  // cycles, 50 cycles at 1%, where the rising-edge count is still within one.
  assign falling_slip = window_end && slip_armed && falling_count - falling_mark != 8'(QUARTER);

  // ============================================================================
  // Sign runs, counted every cycle
  // ============================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      run_length <= '0;
      run_sign   <= 1'b0;
    end else begin
      run_length <= run_next;
      run_sign   <= late;
    end
  end

  // ============================================================================
  // Quarter windows
  // ============================================================================

  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      window_count     <= '0;
      window_filled    <= '0;
      refilled         <= 1'b0;
      window_sum       <= '0;
      window_run       <= '0;
      window_outer     <= 1'b0;
      window_all_outer <= 1'b1;
      count_mark       <= '0;
      slot_sum         <= '0;
      slot_run         <= '0;
      slot_outer       <= '0;
      slot_all_outer   <= '0;
      slot_mark        <= '0;
      slip_armed       <= 1'b0;
      slip_mark        <= '0;
      falling_mark     <= '0;
    end else if (clear) begin
      window_count     <= '0;
      window_filled    <= '0;
      refilled         <= 1'b0;
      window_sum       <= '0;
      window_run       <= '0;
      window_outer     <= 1'b0;
      window_all_outer <= 1'b1;
      count_mark       <= feedback_count;
      slot_all_outer   <= '0;
      slip_armed       <= 1'b0;
    end else if (enable) begin
      window_count <= window_count + 1'b1;
      window_sum   <= window_sum + 6'(sign_now);
      window_run   <= longest_now;
      if (fine_outer)  window_outer     <= 1'b1;
      if (!fine_outer) window_all_outer <= 1'b0;

      if (window_end) begin
        slot_sum         <= {slot_sum[1:0], 6'(window_sum + 6'(sign_now))};
        slot_run         <= {slot_run[1:0], longest_now};
        slot_outer       <= {slot_outer[1:0], window_outer || fine_outer};
        slot_all_outer   <= {slot_all_outer[1:0], window_all_outer && fine_outer};
        slot_mark        <= {slot_mark[1:0], count_mark};
        count_mark       <= feedback_count;
        window_sum       <= '0;
        window_run       <= '0;
        window_outer     <= 1'b0;
        window_all_outer <= 1'b1;
        if (window_filled != 2'd3) window_filled <= window_filled + 1'b1;
        else                       refilled      <= 1'b1;

        // The slip mark is taken a quarter after the clear, once the first
        // edges after a divider release have passed the synchroniser
        slip_armed   <= 1'b1;
        falling_mark <= falling_count;
        if (!slip_armed || slip_fast || slip_slow) slip_mark <= feedback_count;
        else                                       slip_mark <= slip_mark + 8'(QUARTER);
      end
    end
  end

endmodule
