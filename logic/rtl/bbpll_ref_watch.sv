// ==============================================================================
// bbpll_ref_watch.sv    stopped reference seen from the feedback clock
// ==============================================================================
`timescale 1ns/1ps

module bbpll_ref_watch #(
  parameter int STOP_EDGES  = 16,
  parameter int CLEAR_EDGES = 8
) (
  input  logic div_clk,
  input  logic ref_clk,
  input  logic rst_n,           // ref_clk domain
  input  logic div_rst_n,       // div_clk domain
  output logic ref_lost,        // div_clk domain
  output logic ref_lost_sync    // ref_clk domain
);

  logic [3:0] ref_count;
  logic [3:0] ref_last;
  logic [4:0] quiet;
  logic [3:0] seen;

  // The reference edges are counted modulo 16 and reach div_clk as a Gray
  // code. A single toggle would alias to a constant at a feedback clock of
  // exactly half the reference, which the band search and a test pattern
  // both produce. The count can alias only at a feedback period of 16
  // reference periods, far below the slowest band over N = 26.
  bbpll_edge_count #(.WIDTH(4)) ref_edges (
    .count_clk  (ref_clk),
    .sync_clk   (div_clk),
    .rst_n      (rst_n),
    .sync_rst_n (div_rst_n),
    .count      (ref_count)
  );

  always_ff @(posedge div_clk or negedge div_rst_n) begin
    if (!div_rst_n) begin
      ref_last <= '0;
      quiet    <= '0;
      seen     <= '0;
      ref_lost <= 1'b0;
    end else begin
      ref_last <= ref_count;
      if (ref_count != ref_last) begin
        quiet <= '0;
        if (seen != 4'(CLEAR_EDGES)) seen <= seen + 1'b1;
      end else if (quiet != 5'(STOP_EDGES)) begin
        quiet <= quiet + 1'b1;
      end

      // The flag stays up until the reference has been back for
      // CLEAR_EDGES counts, by which time the sequencer has seen it and
      // gated the output itself.
      if (quiet == 5'(STOP_EDGES - 1)) begin
        ref_lost <= 1'b1;
        seen     <= '0;
      end else if (seen == 4'(CLEAR_EDGES)) begin
        ref_lost <= 1'b0;
      end
    end
  end

  bbpll_sync lost_crossing (
    .clk   (ref_clk),
    .rst_n (rst_n),
    .d     (ref_lost),
    .q     (ref_lost_sync)
  );

endmodule
