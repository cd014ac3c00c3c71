// ==============================================================================
// monitor_trim_tb.sv    trim search on measured ring periods
// ==============================================================================
`timescale 1ns/1fs

module monitor_trim_tb;

  localparam real REF_NS   = 4.0;
  localparam int  LAPS_MAX = 1024;
  localparam int  CYCLES   = 4000;

  logic       ref_clk = 1'b0;
  logic       rst_n   = 1'b0;
  logic       trim_start = 1'b0;
  logic       mon_done = 1'b0;
  logic [6:0] mon_code = '0;
  logic       mon_arm;
  logic       mon_cal;
  logic [5:0] mon_trim_a;
  logic [5:0] mon_trim_b;
  logic       fail;
  logic       trim_found;
  logic [5:0] trim_a_found;
  logic [5:0] trim_b_found;
  logic [14:0] offset;
  logic signed [15:0] result_min;
  logic signed [15:0] result_max;
  logic signed [23:0] result_sum;
  logic [31:0] result_sumsq;

  bbpll_monitor_ctrl dut (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .cal_start    (1'b0),
    .run_start    (1'b0),
    .trim_start   (trim_start),
    .log2_samples (4'd2),
    .trim_a_set   (6'd35),
    .trim_b_set   (6'd32),
    .locked       (1'b0),
    .mon_done     (mon_done),
    .mon_code     (mon_code),
    .mon_arm      (mon_arm),
    .mon_cal      (mon_cal),
    .mon_trim_a   (mon_trim_a),
    .mon_trim_b   (mon_trim_b),
    .fail         (fail),
    .abort        (),
    .trim_found   (trim_found),
    .trim_a_found (trim_a_found),
    .trim_b_found (trim_b_found),
    .offset       (offset),
    .result_min   (result_min),
    .result_max   (result_max),
    .result_sum   (result_sum),
    .result_sumsq (result_sumsq)
  );

  always #(REF_NS / 2.0) ref_clk = ~ref_clk;

  // ============================================================================
  // Ring table
  // ============================================================================
  // One line "interval_ps" then 64 lines "trim period_a_ps period_b_ps".

  real interval_ps;
  real period_a [64];
  real period_b [64];

  task automatic load_table(input string path);
    int  file;
    int  trim;
    real value_a;
    real value_b;
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: no ring table %s", path);
      $finish;
    end
    if ($fscanf(file, "%f\n", interval_ps) != 1) begin
      $display("error: no calibration interval in %s", path);
      $finish;
    end
    for (int line = 0; line < 64; line++) begin
      if ($fscanf(file, "%d %f %f\n", trim, value_a, value_b) != 3 || trim != line
          || !(value_a > 0.0) || !(value_b > 0.0)) begin
        $display("error: ring table %s line %0d unreadable", path, line + 2);
        $finish;
      end
      period_a[line] = value_a;
      period_b[line] = value_b;
    end
    $fclose(file);
  endtask

  // ============================================================================
  // Vernier
  // ============================================================================
  // Both rings give their first rising edge half a period after their
  // trigger, and the conversion ends at the first rising edge of ring A
  // that finds ring B high. laps is -1 when no edge ends it.

  `include "vernier_convert.svh"

  int  arms = 0;
  int  conversions = 0;
  int  last_code = -1;

  task automatic finish(input int laps, input real time_ps, input int this_arm);
    #(REF_NS + time_ps / 1000.0);
    if (mon_arm && arms == this_arm) begin
      last_code = laps % 128;
      mon_code  = 7'(last_code);
      mon_done  = 1'b1;
      conversions++;
    end
  endtask

  always @(posedge mon_arm) begin
    int  laps;
    real time_ps;
    arms++;
    convert(interval_ps, period_a[mon_trim_a], period_b[mon_trim_b], laps, time_ps);
    $display("load trim_a %0d trim_b %0d laps %0d", mon_trim_a, mon_trim_b, laps);
    if (laps >= 0)
      fork
        finish(laps, time_ps, arms);
      join_none
  end

  always @(negedge mon_arm) mon_done = 1'b0;

  // ============================================================================
  // Search
  // ============================================================================

  initial begin
    string path;
    int    found;
    if (!$value$plusargs("table=%s", path)) begin
      $display("error: give +table=FILE");
      $finish;
    end
    load_table(path);
    found = -1;
    repeat (3) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (2) @(posedge ref_clk);
    trim_start <= 1'b1;
    @(posedge ref_clk);
    trim_start <= 1'b0;
    for (int cycle = 0; cycle < CYCLES && found < 0; cycle++) begin
      @(posedge ref_clk);
      if (trim_found) found = 1;
      if (fail) found = 0;
    end

    // calibration that follows a found trim
    if (found == 1) begin
      for (int cycle = 0; cycle < CYCLES && (mon_cal || dut.state != 0); cycle++) begin
        @(posedge ref_clk);
        if (fail) found = 0;
      end
    end
    $display("trim_found = %0d", found == 1);
    $display("trim_a = %0d", trim_a_found);
    $display("trim_b = %0d", trim_b_found);
    $display("cal_code = %0d", last_code);
    $display("offset_codes = %0.4f", offset / 256.0);
    $display("conversions = %0d", conversions);
    $finish;
  end

endmodule
