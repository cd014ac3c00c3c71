// ==============================================================================
// bbpll_edge_count.sv    edge counter with a Gray crossing
// ==============================================================================
`timescale 1ns/1ps

module bbpll_edge_count #(
  parameter int WIDTH = 8
) (
  input  logic             count_clk,
  input  logic             sync_clk,
  input  logic             rst_n,         // count_clk domain
  input  logic             sync_rst_n,    // sync_clk domain
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_sync;

  // count_clk domain
  always_ff @(posedge count_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  bbpll_sync #(.WIDTH(WIDTH)) crossing (
    .clk   (sync_clk),
    .rst_n (sync_rst_n),
    .d     (gray),
    .q     (gray_sync)
  );

  // Gray to binary
  always_comb begin
    count[WIDTH-1] = gray_sync[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      count[bit_index] = count[bit_index+1] ^ gray_sync[bit_index];
  end

endmodule
