// ==============================================================================
// band_model_tb.sv    band model commands read from a file
// ==============================================================================
`timescale 1ns/1ps

module band_model_tb;

  logic       ref_clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       learn = 1'b0;
  logic [1:0] move = '0;
  logic [4:0] band_in = '0;
  logic [9:0] word_in = '0;
  logic [9:0] word_pair = '0;
  logic [4:0] modulus = 5'd20;
  logic       step_load = 1'b0;
  logic [7:0] step_data = '0;
  logic       ready;
  logic       done;
  logic [4:0] band_out;
  logic [9:0] word_out;
  logic       beyond;
  logic [7:0] band_step;

  always #2 ref_clk = ~ref_clk;

  bbpll_band_model model (
    .ref_clk   (ref_clk),
    .rst_n     (rst_n),
    .start     (start),
    .learn     (learn),
    .move      (move),
    .band_in   (band_in),
    .word_in   (word_in),
    .word_pair (word_pair),
    .modulus   (modulus),
    .step_load (step_load),
    .step_data (step_data),
    .ready     (ready),
    .done      (done),
    .band_out  (band_out),
    .word_out  (word_out),
    .beyond    (beyond),
    .band_step (band_step)
  );

  // One command a line: map MOVE BAND WORD MODULUS, learn MOVE BAND WORD PAIR
  // MODULUS, or load STEP. Each prints its result.
  initial begin
    int    file;
    string kind;
    int    a;
    int    b;
    int    c;
    int    d;
    int    e;
    if (!$value$plusargs("commands=%s", kind)) $fatal(1, "no +commands file");
    file = $fopen(kind, "r");
    if (file == 0) $fatal(1, "cannot open %s", kind);
    repeat (2) @(negedge ref_clk);
    rst_n = 1'b1;
    @(negedge ref_clk);
    $display("reset step %0d", band_step);
    while ($fscanf(file, "%s", kind) == 1) begin
      wait (ready);
      @(negedge ref_clk);
      if (kind == "map") begin
        void'($fscanf(file, "%d %d %d %d", a, b, c, d));
        move = 2'(a); band_in = 5'(b); word_in = 10'(c); modulus = 5'(d);
        learn = 1'b0; start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        wait (done);
        @(negedge ref_clk);
        $display("map %0d %0d %0d %0d -> %0d %0d %0d", a, b, c, d, band_out, word_out, beyond);
      end else if (kind == "learn") begin
        void'($fscanf(file, "%d %d %d %d %d", a, b, c, d, e));
        move = 2'(a); band_in = 5'(b); word_in = 10'(c); word_pair = 10'(d); modulus = 5'(e);
        learn = 1'b1; start = 1'b1;
        @(negedge ref_clk);
        start = 1'b0;
        @(negedge ref_clk);
        wait (ready);
        $display("learn %0d %0d %0d %0d %0d -> %0d %0d", a, b, c, d, e, model.kappa, band_step);
      end else begin
        void'($fscanf(file, "%d", a));
        step_data = 8'(a); step_load = 1'b1;
        @(negedge ref_clk);
        step_load = 1'b0;
        @(negedge ref_clk);
        wait (ready);
        $display("load %0d -> %0d %0d", a, model.kappa, band_step);
      end
    end
    $finish;
  end

endmodule
