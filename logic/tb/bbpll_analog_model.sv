// ==============================================================================
// bbpll_analog_model.sv    behavioural DCO, divider and bang-bang detector
// ==============================================================================
`timescale 1ns/1fs

module bbpll_analog_model #(
  parameter int SEED = 7
) (
  input  logic       ref_clk,
  input  logic [4:0] band,
  input  logic [7:0] fine,
  input  logic [3:0] track,
  input  logic [3:0] div_p,
  input  logic       div_ext,
  input  logic       div_restart,
  output logic       late,
  output logic       div_clk
);

  `include "dco_table.svh"
  `include "dco_table_earlier.svh"

  // Set by the testbench
  int   corner     = 3;       // tt, ss_hot, ff_cold of dco_table.svh, 3 the earlier tt table
  real  scale      = 1.0;     // DCO frequency against the corner's table
  real  duty       = 0.5;     // feedback high time as a share of its period
  real  delay_ns   = 0.1;     // divider and retimer delay after the DCO edge
  real  jitter_ps  = 0.1;     // per half period, the transistor ring's own at tt
  real  code_delay = 0.3;

  real        period;
  logic       dco;
  logic       divided;
  logic       restart_held;
  int         count;
  int         modulus;
  int         high_edges;
  int         seed;
  logic [4:0] band_seen;
  logic [7:0] fine_seen;
  logic [3:0] track_seen;

  // Phase error of the last feedback edge against the nearest reference edge
  real        ref_rise;
  real        ref_period;
  real        phase_error_ps;

  // ============================================================================
  // DCO
  // ============================================================================

  // Fine characteristic through the table's codes 0, 128 and 255 of the band
  function automatic real frequency_ghz(input int band_code, input real fine_code, input real drift);
    real f0, f1, f2;
    real x;
    f0 = (corner == 3) ? dco_table_earlier_ghz(band_code, 0) : dco_table_ghz(corner, band_code, 0);
    f1 = (corner == 3) ? dco_table_earlier_ghz(band_code, 1) : dco_table_ghz(corner, band_code, 1);
    f2 = (corner == 3) ? dco_table_earlier_ghz(band_code, 2) : dco_table_ghz(corner, band_code, 2);
    x  = fine_code;
    return drift * (f0 * (x - 128.0) * (x - 255.0) / (128.0 * 255.0)
                  - f1 * x * (x - 255.0) / (128.0 * 127.0)
                  + f2 * x * (x - 128.0) / (255.0 * 127.0));
  endfunction

  // Codes reach the DCO a little after the ref edge
  always @(band or fine or track) begin
    band_seen  <= #(code_delay) band;
    fine_seen  <= #(code_delay) fine;
    track_seen <= #(code_delay) track;
  end

  // Four tracking codes make one fine code
  always @(band_seen or fine_seen or track_seen or scale or corner)
    period = 1.0 / frequency_ghz(band_seen, real'(fine_seen) + (real'(track_seen) - 8.0) / 4.0, scale);

  initial begin
    seed      = SEED;
    dco       = 1'b0;
    band_seen = 5'd16;
    fine_seen = 8'd128;
    track_seen = 4'd8;
    forever begin
      real half;
      half = period / 2.0 + jitter_ps * 1.0e-3 * $dist_normal(seed, 0, 1000) / 1000.0;
      #(half) dco = ~dco;
    end
  end

  // ============================================================================
  // Divider
  // ============================================================================

  // The release of a restart is retimed by one DCO edge, as in the
  // transistor divider, so the output first rises at the (N+1)th DCO edge
  // after the release. It stays high for the duty's share of N.
  always @* modulus = div_ext ? 8 + int'(div_p[2:0]) : 16 + int'(div_p);
  always @* begin
    high_edges = int'(duty * modulus + 0.5);
    if (high_edges < 1) high_edges = 1;
    if (high_edges > modulus - 1) high_edges = modulus - 1;
  end

  initial restart_held = 1'b0;

  always @(posedge dco or posedge div_restart) begin
    if (div_restart) begin
      restart_held <= 1'b1;
      count        <= 0;
      divided      <= 1'b0;
    end else if (restart_held) begin
      restart_held <= 1'b0;
    end else begin
      if (count + 1 >= modulus) begin
        count   <= 0;
        divided <= 1'b1;
      end else begin
        count <= count + 1;
        if (count + 1 >= high_edges) divided <= 1'b0;
      end
    end
  end

  initial div_clk = 1'b0;
  always @(divided) div_clk <= #(delay_ns) divided;

  // ============================================================================
  // Detector
  // ============================================================================

  // A low feedback level at the ref edge means the edge is late
  initial late = 1'b0;
  always @(posedge ref_clk) late <= #(0.1) ~div_clk;

  initial begin
    ref_rise       = 0.0;
    ref_period     = 4.0;
    phase_error_ps = 0.0;
  end

  always @(posedge ref_clk) begin
    if ($realtime - ref_rise > 1.0) ref_period = $realtime - ref_rise;
    ref_rise = $realtime;
  end

  always @(posedge div_clk) begin
    real error;
    error = $realtime - ref_rise;
    if (error > ref_period / 2.0) error = error - ref_period;
    phase_error_ps = 1000.0 * error;
  end

endmodule
