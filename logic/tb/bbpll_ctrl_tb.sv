// ==============================================================================
// bbpll_ctrl_tb.sv    self-checking closed-loop testbench of bbpll_ctrl
// ==============================================================================
`timescale 1ns/1fs

module bbpll_ctrl_tb;

  localparam real F_BASE_GHZ = 2.2;
  localparam real BAND_RATIO = 1.0497;
  localparam real FINE_GAIN  = 0.0004;

  localparam logic [3:0] CTRL      = 4'h0;
  localparam logic [3:0] DIVN      = 4'h1;
  localparam logic [3:0] GEAR_TRK  = 4'h3;
  localparam logic [3:0] PRESET    = 4'h4;
  localparam logic [3:0] MON_CTRL  = 4'h5;
  localparam logic [3:0] STATUS    = 4'h6;
  localparam logic [3:0] MON_MIN   = 4'h8;
  localparam logic [3:0] MON_MAX   = 4'h9;
  localparam logic [3:0] MON_SUM   = 4'ha;
  localparam logic [3:0] MON_SUMSQ = 4'hb;
  localparam logic [3:0] MON_OFS   = 4'hc;
  localparam logic [3:0] BAND_STEP = 4'hd;

  // ============================================================================
  // Stimulus and device under test
  // ============================================================================

  logic        ref_clk = 1'b0;
  logic        rst_n;
  logic        reg_we = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;

  logic [4:0]  band;
  logic [7:0]  fine;
  logic [3:0]  div_p;
  logic        div_ext;
  logic        div_restart;
  logic        out_en;
  logic        mon_arm;
  logic        mon_cal;
  logic [5:0]  mon_trim_a;
  logic [5:0]  mon_trim_b;
  logic        lock;
  logic        loss_of_lock;
  logic        band_fail;
  logic        cal_fail;
  logic        err;
  logic        mon_done;
  logic [6:0]  mon_code;

  logic        model_late;
  logic        model_div_clk;
  logic        pattern_mode = 1'b0;
  logic        pattern_late = 1'b0;
  logic        pattern_half = 1'b0;
  logic        pattern_div_clk = 1'b0;
  int          pattern_high = 3;
  int          pattern_low = 3;
  int          pattern_index = 0;

  logic        late;
  logic        div_clk;

  int          failures = 0;
  int          reset_unknowns = 0;

  always #2 ref_clk = ~ref_clk;

  assign late    = pattern_mode ? pattern_late : model_late;
  assign div_clk = pattern_mode ? pattern_div_clk : model_div_clk;

  bbpll_ctrl dut (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .late         (late),
    .div_clk      (div_clk),
    .mon_done     (mon_done),
    .mon_code     (mon_code),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (reg_rdata),
    .band         (band),
    .fine         (fine),
    .div_p        (div_p),
    .div_ext      (div_ext),
    .div_restart  (div_restart),
    .out_en       (out_en),
    .mon_arm      (mon_arm),
    .mon_cal      (mon_cal),
    .mon_trim_a   (mon_trim_a),
    .mon_trim_b   (mon_trim_b),
    .lock         (lock),
    .loss_of_lock (loss_of_lock),
    .band_fail    (band_fail),
    .cal_fail     (cal_fail),
    .err          (err),
    .seq_state    ()
  );

  bbpll_analog_model #(
    .F_BASE_GHZ (F_BASE_GHZ),
    .BAND_RATIO (BAND_RATIO),
    .FINE_GAIN  (FINE_GAIN)
  ) analog (
    .ref_clk     (ref_clk),
    .band        (band),
    .fine        (fine),
    .div_p       (div_p),
    .div_ext     (div_ext),
    .div_restart (div_restart),
    .late        (model_late),
    .div_clk     (model_div_clk)
  );

  tdc_monitor_model monitor (
    .mon_arm    (mon_arm),
    .mon_cal    (mon_cal),
    .mon_trim_a (mon_trim_a),
    .mon_trim_b (mon_trim_b),
    .mon_done   (mon_done),
    .mon_code   (mon_code)
  );

  // Forced sign patterns, with feedback at the ref rate or half of it
  always @(posedge ref_clk) begin
    pattern_late  <= #(0.1) (pattern_index < pattern_high);
    pattern_index <= (pattern_index + 1 >= pattern_high + pattern_low) ? 0 : pattern_index + 1;
  end

  always @(posedge ref_clk) begin
    if (!pattern_half || !pattern_div_clk)
      pattern_div_clk <= #(1.0) 1'b1;
    else
      pattern_div_clk <= #(1.0) 1'b0;
  end
  always @(negedge ref_clk) if (!pattern_half) pattern_div_clk <= #(1.0) 1'b0;

  // ============================================================================
  // Helpers
  // ============================================================================

  task automatic check(input logic condition, input string name);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL  %-52s at %0.1f ns", name, $realtime);
    end else begin
      $display("pass  %s", name);
    end
  endtask

  task automatic write_reg(input logic [3:0] addr, input logic [15:0] data);
    @(negedge ref_clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge ref_clk);
    reg_we    = 1'b0;
  endtask

  task automatic read_reg(input logic [3:0] addr, output logic [15:0] data);
    @(negedge ref_clk);
    reg_addr = addr;
    #0.1 data = reg_rdata;
  endtask

  task automatic cycles(input int count);
    repeat (count) @(posedge ref_clk);
  endtask

  task automatic reset_dut();
    rst_n              = 1'b0;
    pattern_mode       = 1'b0;
    pattern_half       = 1'b0;
    analog.scale       = 1.0;
    monitor.mode       = 0;
    monitor.last_code  = 0;
    cycles(3);
    @(negedge ref_clk);
    rst_n = 1'b1;
    cycles(2);
  endtask

  function automatic real frequency_ghz(input int band_code, input real fine_code, input real scale);
    return F_BASE_GHZ * scale * (BAND_RATIO ** band_code) * (1.0 + FINE_GAIN * fine_code);
  endfunction

  // Fine code that puts the DCO on N x 250 MHz in the given band
  function automatic real ideal_code(input int band_code, input int n, input real scale);
    return (0.25 * n / (F_BASE_GHZ * scale * (BAND_RATIO ** band_code)) - 1.0) / FINE_GAIN;
  endfunction

  function automatic logic [15:0] preset_word(input int band_code, input int fine_code, input logic track);
    return {1'b0, track, track, 8'(fine_code), 5'(band_code)};
  endfunction

  // Feedback edges over a number of ref cycles
  task automatic count_feedback(input int ref_cycles, output int edges);
    edges = 0;
    fork
      begin : counting
        forever begin
          @(posedge model_div_clk);
          edges++;
        end
      end
      begin
        cycles(ref_cycles);
        disable counting;
      end
    join
  endtask

  // Waits for lock and reports whether out_en rose ahead of it
  task automatic wait_lock(input real timeout_ns, output real lock_ns, output logic early_enable);
    real start;
    start        = $realtime;
    early_enable = 1'b0;
    lock_ns      = -1.0;
    fork
      begin : waiting
        while (lock !== 1'b1) begin
          @(posedge ref_clk);
          if (out_en === 1'b1 && lock !== 1'b1) early_enable = 1'b1;
        end
        lock_ns = $realtime - start;
      end
      begin : limit
        #(timeout_ns);
        disable waiting;
      end
    join_any
    disable limit;
  endtask

  task automatic expect_frequency(input int n, input string name);
    int edges;
    count_feedback(250, edges);
    check(edges >= 248 && edges <= 252, $sformatf("%s: %0d feedback edges in 250 cycles", name, edges));
    check(analog.modulus == n, $sformatf("%s: divider modulus %0d", name, analog.modulus));
  endtask

  task automatic cold_start(input int n, input real scale, input string name);
    real  lock_ns;
    logic early;
    reset_dut();
    analog.scale = scale;
    write_reg(DIVN, 16'(n));
    write_reg(CTRL, 16'h0001);
    wait_lock(3000.0, lock_ns, early);
    check(lock_ns >= 0.0, $sformatf("%s: lock within 3 us (%0.0f ns)", name, lock_ns));
    check(!early, $sformatf("%s: output gated until lock", name));
    if (lock_ns >= 0.0) begin
      cycles(100);
      expect_frequency(n, name);
      check(lock === 1'b1 && out_en === 1'b1 && loss_of_lock === 1'b0,
            $sformatf("%s: still locked, band %0d fine %0d", name, band, fine));
    end
  endtask

  task automatic preset_lock(input int n, output int band_code);
    real code;
    band_code = 16;
    code      = ideal_code(band_code, n, analog.scale);
    while (code > 200.0 && band_code < 31) begin band_code++; code = ideal_code(band_code, n, analog.scale); end
    while (code < 56.0 && band_code > 0)   begin band_code--; code = ideal_code(band_code, n, analog.scale); end
    write_reg(DIVN, 16'(n));
    write_reg(PRESET, preset_word(band_code, int'(code), 1'b1));
    write_reg(CTRL, 16'h0001);
  endtask

  // ============================================================================
  // Cases
  // ============================================================================

  initial begin
    logic [15:0] data;
    int          band_code;
    int          edges;
    real         lock_ns;
    logic        early;
    real         scale;
    real         step_expected;
    int          start_band;
    logic [5:0]  trim_b;
    logic        stayed;

    // ------------------------------------------------------------------
    // Reset leaves no output unknown
    // ------------------------------------------------------------------
    rst_n = 1'b0;
    if ($value$plusargs("seed=%d", analog.seed))
      monitor.seed = analog.seed + 4;
    #5;
    for (int addr = 0; addr < 16; addr++) begin
      reg_addr = 4'(addr);
      #0.1 reset_unknowns += $countbits(reg_rdata, 'x, 'z);
    end
    reset_unknowns += $countbits({band, fine, div_p, div_ext, div_restart, out_en, mon_arm, mon_cal,
                                  mon_trim_a, mon_trim_b, lock, loss_of_lock, band_fail, cal_fail, err},
                                 'x, 'z);
    @(negedge ref_clk) rst_n = 1'b1;
    repeat (50) begin
      @(negedge ref_clk);
      reset_unknowns += $countbits({band, fine, div_p, div_ext, div_restart, out_en, mon_arm, mon_cal,
                                    mon_trim_a, mon_trim_b, lock, loss_of_lock, reg_rdata}, 'x, 'z);
    end
    check(reset_unknowns == 0, "reset: no unknown output");
    check(mon_trim_a == 6'd35 && mon_trim_b == 6'd32, "reset: default trims 35 and 32");
    check(div_p == 4'd10 && div_ext == 1'b0, "reset: divider programmed for N = 26");

    // ------------------------------------------------------------------
    // Divider programming over the whole range
    // ------------------------------------------------------------------
    begin
      logic programmed;
      programmed = 1'b1;
      for (int n = 13; n <= 26; n++) begin
        write_reg(DIVN, 16'(n));
        @(negedge ref_clk);
        if (analog.modulus != n) programmed = 1'b0;
      end
      check(programmed, "divider: modulus follows DIVN from 13 to 26");
    end

    // ------------------------------------------------------------------
    // Start in lock from PRESET
    // ------------------------------------------------------------------
    reset_dut();
    preset_lock(20, band_code);
    cycles(2);
    check(lock === 1'b1 && out_en === 1'b1, "preset: locked and enabled at start");
    check(band == 5'(band_code), "preset: band taken from PRESET");
    stayed = 1'b1;
    repeat (500) begin
      @(posedge ref_clk);
      if (lock !== 1'b1 || out_en !== 1'b1) stayed = 1'b0;
    end
    check(stayed && loss_of_lock === 1'b0, "preset: lock held for 2 us");
    expect_frequency(20, "preset");

    // ------------------------------------------------------------------
    // Lock rule on the limit-cycle patterns
    // ------------------------------------------------------------------
    for (int run = 3; run <= 4; run++) begin
      reset_dut();
      pattern_high = run;
      pattern_low  = run;
      pattern_mode = 1'b1;
      write_reg(PRESET, preset_word(16, 128, 1'b0));
      write_reg(CTRL, 16'h0001);
      wait_lock(1000.0, lock_ns, early);
      check(lock_ns >= 0.0, $sformatf("limit cycle %0d+%0d: lock declared", run, run));
    end

    reset_dut();
    pattern_high = 20;
    pattern_low  = 20;
    pattern_mode = 1'b1;
    write_reg(PRESET, preset_word(16, 128, 1'b0));
    write_reg(CTRL, 16'h0001);
    wait_lock(1000.0, lock_ns, early);
    check(lock_ns < 0.0, "runs of 20: no lock");

    reset_dut();
    pattern_high = 3;
    pattern_low  = 3;
    pattern_half = 1'b1;
    pattern_mode = 1'b1;
    write_reg(PRESET, preset_word(16, 128, 1'b0));
    write_reg(CTRL, 16'h0001);
    wait_lock(1000.0, lock_ns, early);
    check(lock_ns < 0.0, "feedback at half rate: no false lock");

    // ------------------------------------------------------------------
    // Cold starts
    // ------------------------------------------------------------------
    cold_start(13, 1.0, "cold start N=13");
    cold_start(20, 1.0, "cold start N=20");
    cold_start(26, 1.0, "cold start N=26");
    cold_start(26, 0.72, "cold start N=26 slow DCO");
    cold_start(13, 1.3, "cold start N=13 fast DCO");

    // ------------------------------------------------------------------
    // Target just above a band edge
    // ------------------------------------------------------------------
    // 0.2% above the top of band 15
    scale = 0.25 * 20 / (F_BASE_GHZ * (BAND_RATIO ** 15) * (1.0 + FINE_GAIN * 255)) / 1.002;
    cold_start(20, scale, "band edge: above top of band 15");
    // 0.2% above the bottom of band 16
    scale = 0.25 * 20 / (F_BASE_GHZ * (BAND_RATIO ** 16)) / 1.002;
    cold_start(20, scale, "band edge: above bottom of band 16");

    // ------------------------------------------------------------------
    // Target outside the DCO range
    // ------------------------------------------------------------------
    for (int index = 0; index < 2; index++) begin
      reset_dut();
      analog.scale = (index == 0) ? 0.3 : 3.0;
      write_reg(DIVN, 16'd20);
      write_reg(CTRL, 16'h0001);
      stayed = 1'b1;
      repeat (1250) begin
        @(posedge ref_clk);
        if (out_en !== 1'b0 || lock !== 1'b0) stayed = 1'b0;
      end
      check(band_fail === 1'b1, $sformatf("out of range x%0.1f: band_fail", analog.scale));
      check(stayed, $sformatf("out of range x%0.1f: output gated", analog.scale));
      check(band == ((index == 0) ? 5'd31 : 5'd0), $sformatf("out of range x%0.1f: band at the end", analog.scale));
    end

    // ------------------------------------------------------------------
    // Monitor
    // ------------------------------------------------------------------
    reset_dut();
    monitor.mode = 1;
    write_reg(MON_CTRL, {6'd32, 6'd0, 2'd1, 2'b01});
    cycles(80);
    check(cal_fail === 1'b1 && mon_arm === 1'b0, "monitor never finishes: cal_fail");

    reset_dut();
    monitor.mode = 2;
    write_reg(MON_CTRL, {6'd32, 6'd35, 2'd1, 2'b01});
    cycles(80);
    check(cal_fail === 1'b1, "monitor code at the end: cal_fail");

    reset_dut();
    write_reg(CTRL, 16'h0008);
    cycles(600);
    read_reg(MON_CTRL, data);
    trim_b = data[15:10];
    check(monitor.last_code >= 48 && monitor.last_code <= 80 && cal_fail === 1'b0,
          $sformatf("trim search: code %0d in 48..80 with trim_b %0d", monitor.last_code, trim_b));
    read_reg(MON_OFS, data);
    check(data >= 48 && data <= 80, $sformatf("calibration: offset %0d", data));
    begin
      int codes[$];
      int offset;
      int low;
      int high;
      int sum;
      int sumsq;
      logic [15:0] value;
      offset = int'(data);
      fork
        begin : collect
          forever begin
            @(posedge mon_done);
            codes.push_back(int'(mon_code));
          end
        end
      join_none
      write_reg(MON_CTRL, {trim_b, 6'd35, 2'd1, 2'b10});
      cycles(400);
      disable collect;
      low = 999; high = -999; sum = 0; sumsq = 0;
      for (int i = 0; i < 16 && i < codes.size(); i++) begin
        int v;
        v = codes[i] - offset;
        if (v < low) low = v;
        if (v > high) high = v;
        sum += v;
        sumsq += v * v;
      end
      check(codes.size() == 16, $sformatf("accumulate: %0d conversions", codes.size()));
      check(high > low, $sformatf("accumulate: codes spread from %0d to %0d", low, high));
      read_reg(MON_MIN, value);
      check($signed(value) == low, $sformatf("accumulate: min %0d, expected %0d", $signed(value), low));
      read_reg(MON_MAX, value);
      check($signed(value) == high, $sformatf("accumulate: max %0d, expected %0d", $signed(value), high));
      read_reg(MON_SUM, value);
      check($signed(value) == sum, $sformatf("accumulate: sum %0d, expected %0d", $signed(value), sum));
      read_reg(MON_SUMSQ, value);
      check(int'(value) == sumsq, $sformatf("accumulate: sum of squares %0d, expected %0d", value, sumsq));
    end

    // ------------------------------------------------------------------
    // DIVN writes outside 13..26
    // ------------------------------------------------------------------
    reset_dut();
    preset_lock(20, band_code);
    cycles(100);
    write_reg(DIVN, 16'd27);
    @(negedge ref_clk);
    check(err === 1'b1, "DIVN 27: err set");
    write_reg(STATUS, 16'h0010);
    write_reg(DIVN, 16'd12);
    @(negedge ref_clk);
    check(err === 1'b1, "DIVN 12: err set");
    read_reg(DIVN, data);
    check(data == 16'd20, "DIVN refused: N stays 20");
    stayed = 1'b1;
    repeat (200) begin
      @(posedge ref_clk);
      if (lock !== 1'b1 || out_en !== 1'b1) stayed = 1'b0;
    end
    check(stayed, "DIVN refused: lock and output kept");

    // ------------------------------------------------------------------
    // DIVN write while locked
    // ------------------------------------------------------------------
    reset_dut();
    preset_lock(20, band_code);
    cycles(100);
    write_reg(DIVN, 16'd26);
    cycles(1);
    check(out_en === 1'b0 && lock === 1'b0, "DIVN while locked: output gated");
    wait_lock(3000.0, lock_ns, early);
    check(lock_ns >= 0.0 && !early, $sformatf("DIVN while locked: relock at 26 (%0.0f ns)", lock_ns));
    if (lock_ns >= 0.0) expect_frequency(26, "DIVN while locked");

    // ------------------------------------------------------------------
    // DIVN write before lock
    // ------------------------------------------------------------------
    for (int index = 0; index < 3; index++) begin
      int delay;
      delay = (index == 0) ? 100 : (index == 1 ? 250 : 450);
      reset_dut();
      write_reg(DIVN, 16'd20);
      write_reg(CTRL, 16'h0001);
      cycles(delay);
      write_reg(DIVN, 16'd13);
      wait_lock(3000.0, lock_ns, early);
      check(lock_ns >= 0.0 && !early, $sformatf("DIVN %0d cycles after start: lock at 13", delay));
      if (lock_ns >= 0.0) expect_frequency(13, $sformatf("DIVN %0d cycles after start", delay));
    end

    // ------------------------------------------------------------------
    // Band stepping from a manual band two below, and from an outer eighth
    // ------------------------------------------------------------------
    reset_dut();
    write_reg(DIVN, 16'd20);
    write_reg(PRESET, preset_word(14, 128, 1'b0));
    write_reg(CTRL, 16'h0005);
    wait_lock(3000.0, lock_ns, early);
    check(lock_ns >= 0.0 && band == 5'd16, $sformatf("manual band 14: band stepped to %0d and locked", band));
    if (lock_ns >= 0.0) expect_frequency(20, "manual band 14");

    reset_dut();
    analog.scale = 0.25 * 20 / (F_BASE_GHZ * (BAND_RATIO ** 16) * (1.0 + FINE_GAIN * 236));
    write_reg(DIVN, 16'd20);
    write_reg(PRESET, preset_word(16, 236, 1'b0));
    write_reg(CTRL, 16'h0001);
    wait_lock(3000.0, lock_ns, early);
    check(lock_ns >= 0.0 && band == 5'd17, $sformatf("acquisition in outer eighth: band %0d fine %0d", band, fine));

    // ------------------------------------------------------------------
    // Fine code pinned in acquisition at the top band
    // ------------------------------------------------------------------
    reset_dut();
    analog.scale = 0.25 * 20 / (F_BASE_GHZ * (BAND_RATIO ** 31) * (1.0 + FINE_GAIN * 262));
    write_reg(DIVN, 16'd20);
    write_reg(PRESET, preset_word(31, 240, 1'b0));
    write_reg(CTRL, 16'h0001);
    begin
      logic searched;
      searched = 1'b0;
      stayed   = 1'b1;
      repeat (1500) begin
        @(posedge ref_clk);
        if (dut.state == 4'd1) searched = 1'b1;
        if (out_en !== 1'b0) stayed = 1'b0;
      end
      check(searched, "pinned in acquisition: back to the band search");
      check(band_fail === 1'b1 && stayed, "pinned in acquisition at band 31: band_fail, output gated");
    end

    // ------------------------------------------------------------------
    // 8% DCO drift while locked
    // ------------------------------------------------------------------
    cold_start(20, 1.0, "drift: cold start");
    read_reg(BAND_STEP, data);
    step_expected = ideal_code(band - 1, 20, 1.0) - ideal_code(band, 20, 1.0);
    check(int'(data) >= int'(step_expected) - 8 && int'(data) <= int'(step_expected) + 8,
          $sformatf("learned band step %0d, model %0.1f", data, step_expected));
    start_band = band;
    stayed = 1'b1;
    // 8% over 20000 cycles, a sixth of the tracking integrator's slew
    for (int step = 1; step <= 2000; step++) begin
      analog.scale = 1.0 - 0.08 * step / 2000.0;
      repeat (10) begin
        @(posedge ref_clk);
        if (lock !== 1'b1 || out_en !== 1'b1 || loss_of_lock !== 1'b0) stayed = 1'b0;
      end
    end
    check(stayed, "drift 8%: lock and output held");
    check(band > 5'(start_band), $sformatf("drift 8%%: band %0d to %0d", start_band, band));
    expect_frequency(20, "drift 8%");

    // ------------------------------------------------------------------
    // Loss of lock
    // ------------------------------------------------------------------
    reset_dut();
    preset_lock(20, band_code);
    cycles(100);
    analog.scale = 0.97;
    wait (loss_of_lock === 1'b1);
    check(lock === 1'b0 && out_en === 1'b1, "loss of lock: acquisition with the output running");

    $display("logic.failures = %0d", failures);
    $display("logic.reset_unknowns = %0d", reset_unknowns);
    $display("logic.sim_ns = %0.0f", $realtime);
    $finish;
  end

  // Sequencer trace with +trace
  always @(dut.state) if ($test$plusargs("trace"))
    $display("trace %10.1f ns  state %0d band %0d fine %0d lock %b out_en %b", $realtime, dut.state, band, fine, lock, out_en);

  // Guard against a hung case
  initial begin
    #1ms;
    $display("FAIL  testbench time-out");
    $display("logic.failures = %0d", failures + 1);
    $display("logic.reset_unknowns = %0d", reset_unknowns);
    $display("logic.sim_ns = %0.0f", $realtime);
    $finish;
  end

endmodule
