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
  // 128.1 ps, 0.6 ps a trim code, ring B period 416 ps, and a step of 1.8 ps
  // at the reset trims 35 and 32.
  int  mode        = 0;
  real interval_ps = 128.1;
  real trim_ps     = 0.6;
  real mismatch_ps = 0.0;    // ring A minus ring B at equal trims
  real lap_ns      = 0.416;
  real error_sigma = 3.0;
  real error_ps    = 0.0;    // loop phase error seen in run mode
  int  fixed_cal   = 64;
  int  fixed_run   = 126;
  int  conversions = 0;
  int  last_code;
  int  last_laps;
  int  seed;

  function automatic real step_ps(input int trim_a, input int trim_b);
    return mismatch_ps + trim_ps * (trim_a - trim_b);
  endfunction

  initial begin
    seed      = SEED;
    mon_done  = 1'b0;
    mon_code  = 7'd0;
    last_code = 0;
    last_laps = 0;
  end

  // The lap counter wraps past 127, and a ring A no slower than ring B never
  // ends its conversion.
  always @(posedge mon_arm) begin
    real interval;
    real lsb;
    int  laps;
    interval = interval_ps;
    if (!mon_cal)
      interval = interval + error_ps + error_sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    lsb = step_ps(mon_trim_a, mon_trim_b);
    if (mode == 3 || (mode != 1 && lsb > 0.05)) begin
      laps = (mode == 3) ? 40 : int'($floor(interval / lsb));
      if (laps < 0) laps = 0;
      #(1.0 + laps * lap_ns);
      if (mon_arm) begin
        last_laps = laps;
        last_code = (mode == 2) ? 127 : laps % 128;
        if (mode == 3) last_code = mon_cal ? fixed_cal + conversions % 2 : fixed_run;
        conversions++;
        mon_code  = 7'(last_code);
        mon_done  = 1'b1;
      end
    end
  end

  always @(negedge mon_arm) mon_done = 1'b0;

endmodule
