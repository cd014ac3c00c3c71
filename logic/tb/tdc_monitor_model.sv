// ==============================================================================
// tdc_monitor_model.sv    behavioural front end and vernier TDC
// ==============================================================================
`timescale 1ns/1fs

module tdc_monitor_model #(
  parameter int SEED = 11
) (
  input  logic       mon_arm,
  input  logic       mon_cal,
  input  logic [5:0] mon_trim_a,
  input  logic [5:0] mon_trim_b,
  output logic       mon_done,
  output logic [6:0] mon_code
);

  // Set by the testbench: 0 works, 1 never finishes, 2 returns the top code,
  // 3 returns fixed codes (calibration codes alternate between two).
  // The defaults are the transistor monitor at tt: calibration interval
  // 128.1 ps, 0.6 ps a trim code, ring B period 416 ps at trim 32, and a
  // step of 1.8 ps at the reset trims 35 and 32. START follows arm on the
  // next ref edge.
  int  mode        = 0;
  real interval_ps = 128.1;
  real trim_ps     = 0.6;
  real mismatch_ps = 0.0;    // ring A minus ring B at equal trims
  real carry_a_ps  = 0.0;    // ring A slower by this from trim 32 up, beyond the even trim
  real lap_ns      = 0.416;
  real start_ns    = 4.0;
  real error_sigma = 3.0;
  real error_ps    = 0.0;    // loop phase error seen in run mode
  int  fixed_cal   = 64;
  int  fixed_run   = 126;
  int  conversions = 0;
  int  last_code;
  int  last_laps;
  int  armed_laps[$];        // laps of every conversion begun, -1 if it never ends
  int  arms;
  int  seed;

  localparam int LAPS_MAX = 1024;

  function automatic real step_ps(input int trim_a, input int trim_b);
    return mismatch_ps + trim_ps * (trim_a - trim_b) + ((trim_a >= 32) ? carry_a_ps : 0.0);
  endfunction

  function automatic real period_b_ps(input int trim_b);
    return 1000.0 * lap_ns + trim_ps * (trim_b - 32);
  endfunction

  // ============================================================================
  // Vernier
  // ============================================================================
  // Both rings give their first rising edge half a period after their
  // trigger, and the arbiter samples ring B on each rising edge of ring A.
  // The conversion ends at the first such edge that finds ring B high, and
  // the counter holds the falling edges of ring B before it. A ring A faster
  // than ring B still ends there once its edge has walked back into the
  // previous high half of ring B. Laps are -1 when no edge ends it within
  // LAPS_MAX laps.
  `include "vernier_convert.svh"

  initial begin
    seed      = SEED;
    arms      = 0;
    mon_done  = 1'b0;
    mon_code  = 7'd0;
    last_code = 0;
    last_laps = 0;
  end

  // Each arm ends in its own process, so that a long conversion cut short by
  // a disarm cannot hide the next arm
  task automatic finish(input int laps, input real time_ps, input int this_arm);
    #(start_ns + time_ps / 1000.0);
    if (mon_arm && arms == this_arm) begin
      last_laps = laps;
      last_code = (mode == 2) ? 127 : laps % 128;
      if (mode == 3) last_code = mon_cal ? fixed_cal + conversions % 2 : fixed_run;
      conversions++;
      mon_code  = 7'(last_code);
      mon_done  = 1'b1;
    end
  endtask

  // The lap counter wraps past 127
  always @(posedge mon_arm) begin
    real interval;
    real period_b;
    real time_ps;
    int  laps;
    arms++;
    interval = interval_ps;
    if (!mon_cal)
      interval = interval + error_ps + error_sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    period_b = period_b_ps(mon_trim_b);
    if (mode == 1) begin
      laps = -1;
    end else if (mode == 3) begin
      laps    = 40;
      time_ps = laps * period_b;
    end else begin
      convert(interval, period_b + step_ps(mon_trim_a, mon_trim_b), period_b, laps, time_ps);
    end
    armed_laps.push_back(laps);
    if (laps >= 0)
      fork
        finish(laps, time_ps, arms);
      join_none
  end

  always @(negedge mon_arm) mon_done = 1'b0;

endmodule
