// ==============================================================================
// bbpll_edge_count.sv    feedback edge counter, Gray crossing to ref
// ==============================================================================
`timescale 1ns/1ps

module bbpll_edge_count #(
  parameter int WIDTH = 8
) (
  input  logic             div_clk,
  input  logic             ref_clk,
  input  logic             rst_n,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_meta;
  logic [WIDTH-1:0] gray_sync;

  // div_clk domain
  always_ff @(posedge div_clk or negedge rst_n) begin
    if (!rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // ref domain synchroniser
  always_ff @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= gray;
      gray_sync <= gray_meta;
    end
  end

  // Gray to binary
  always_comb begin
    count[WIDTH-1] = gray_sync[WIDTH-1];
    for (int bit_index = WIDTH - 2; bit_index >= 0; bit_index--)
      count[bit_index] = count[bit_index+1] ^ gray_sync[bit_index];
  end

endmodule
