// ==============================================================================
// bbpll_analog_model.sv    behavioural DCO, divider and bang-bang detector
// ==============================================================================
`timescale 1ns/1fs

module bbpll_analog_model #(
  parameter real F_BASE_GHZ = 2.2,
  parameter real BAND_RATIO = 1.0497,
  parameter real FINE_GAIN  = 0.0004,
  parameter int  SEED       = 7
) (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic [3:0] div_p,
  input  logic       div_ext,
  input  logic       div_restart,
  output logic       late,
  output logic       div_clk
);

  // Set by the testbench
  real scale     = 1.0;
  real jitter_ps = 0.2;
  real code_delay = 0.3;

  real        period;
  logic       dco;
  int         count;
  int         modulus;
  int         seed;
  logic [4:0] band_seen;
  logic [7:0] fine_seen;

  function automatic real frequency_ghz(input int band_code, input int fine_code, input real drift);
    return F_BASE_GHZ * drift * (BAND_RATIO ** band_code) * (1.0 + FINE_GAIN * fine_code);
  endfunction

  // Codes reach the DCO a little after the ref edge
  always @(band or fine) begin
    band_seen <= #(code_delay) band;
    fine_seen <= #(code_delay) fine;
  end

  always @* period = 1.0 / frequency_ghz(band_seen, fine_seen, scale);

  initial begin
    seed      = SEED;
    dco       = 1'b0;
    band_seen = 5'd16;
    fine_seen = 8'd128;
    forever begin
      real half;
      half = period / 2.0 + jitter_ps * 1.0e-3 * $dist_normal(seed, 0, 1000) / 1000.0;
      #(half) dco = ~dco;
    end
  end

  // Divider: rises N DCO edges after release, high for N/2 edges
  always @* modulus = div_ext ? 8 + int'(div_p[2:0]) : 16 + int'(div_p);

  always @(posedge dco or posedge div_restart) begin
    if (div_restart) begin
      count   <= 0;
      div_clk <= 1'b0;
    end else begin
      if (count + 1 >= modulus) begin
        count   <= 0;
        div_clk <= 1'b1;
      end else begin
        count <= count + 1;
        if (count + 1 >= modulus / 2) div_clk <= 1'b0;
      end
    end
  end

  // Detector: a low feedback level at the ref edge means the edge is late
  initial late = 1'b0;
  always @(posedge ref_clk) late <= #(0.1) ~div_clk;

endmodule
