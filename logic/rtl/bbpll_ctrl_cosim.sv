// ==============================================================================
// bbpll_ctrl_cosim.sv    d_cosim wrapper of bbpll_ctrl, byte-wide ports
// ==============================================================================
`timescale 1ns/1ps

// The vector is split into ports of at most eight bits. Verilator lists
// ports by C type before declaration order, and the ngspice shim shifts an
// int, so wider ports would be reordered or lose their upper bits. With
// byte ports the d_cosim node list reads as one vector, most significant
// bit first.
module bbpll_ctrl_cosim (
  input  logic       in_32,
  input  logic [7:0] in_31_24,
  input  logic [7:0] in_23_16,
  input  logic [7:0] in_15_8,
  input  logic [7:0] in_7_0,
  output logic [6:0] out_46_40,
  output logic [7:0] out_39_32,
  output logic [7:0] out_31_24,
  output logic [7:0] out_23_16,
  output logic [7:0] out_15_8,
  output logic [7:0] out_7_0
);

  logic [32:0] cosim_in;
  logic [46:0] cosim_out;

  logic        rst_n;
  logic        ref_clk;
  logic        late;
  logic        div_clk;
  logic        mon_done;
  logic [6:0]  mon_code;
  logic        reg_we;
  logic [3:0]  reg_addr;
  logic [15:0] reg_wdata;

  logic [4:0]  band;
  logic [7:0]  fine;
  logic [3:0]  track;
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
  logic [3:0]  seq_state;

  assign cosim_in = {in_32, in_31_24, in_23_16, in_15_8, in_7_0};
  assign {rst_n, ref_clk, late, div_clk, mon_done, mon_code,
          reg_we, reg_addr, reg_wdata} = cosim_in;

  assign cosim_out = {band, fine, track, div_p, div_ext, div_restart, out_en,
                      mon_arm, mon_cal, mon_trim_a, mon_trim_b,
                      lock, loss_of_lock, band_fail, cal_fail, err, seq_state};
  assign {out_46_40, out_39_32, out_31_24, out_23_16, out_15_8, out_7_0} = cosim_out;

  bbpll_ctrl control (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .late         (late),
    .div_clk      (div_clk),
    .mon_done     (mon_done),
    .mon_code     (mon_code),
    .reg_we       (reg_we),
    .reg_addr     (reg_addr),
    .reg_wdata    (reg_wdata),
    .reg_rdata    (),
    .band         (band),
    .fine         (fine),
    .track        (track),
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
    .seq_state    (seq_state)
  );

endmodule
