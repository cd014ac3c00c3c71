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

  // Set by the testbench: 0 works, 1 never finishes, 2 returns the top code
  int  mode          = 0;
  real offset_ps     = 120.0;
  real error_sigma   = 3.0;
  real convert_ns    = 30.0;
  int  last_code;
  int  seed;

  // Vernier step of the transistor monitor at tt: 1.8 ps at trims 35 and 32,
  // 0.6 ps a trim code, falling as ring B is loaded
  function automatic real step_ps(input int trim_a, input int trim_b);
    return 1.8 + 0.6 * (trim_a - 35) - 0.6 * (trim_b - 32);
  endfunction

  function automatic int code_of(input real interval_ps, input int trim_a, input int trim_b);
    real lsb;
    int  code;
    lsb  = step_ps(trim_a, trim_b);
    code = (lsb <= 0.5) ? 127 : int'(interval_ps / lsb);
    return (code > 127) ? 127 : (code < 0 ? 0 : code);
  endfunction

  initial begin
    seed     = SEED;
    mon_done = 1'b0;
    mon_code = 7'd0;
  end

  always @(posedge mon_arm) begin
    real interval;
    interval = offset_ps;
    if (!mon_cal)
      interval = interval + error_sigma * $dist_normal(seed, 0, 1000) / 1000.0;
    if (mode != 1) begin
      #(convert_ns);
      if (mon_arm) begin
        last_code = (mode == 2) ? 127 : code_of(interval, mon_trim_a, mon_trim_b);
        mon_code  = 7'(last_code);
        mon_done  = 1'b1;
      end
    end
  end

  always @(negedge mon_arm) mon_done = 1'b0;

endmodule
