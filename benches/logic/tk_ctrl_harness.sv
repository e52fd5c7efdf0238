`timescale 1ns/1ps
// tk_ctrl driving the real-number model of the macro through the benches' bridge delay.
module tk_ctrl_harness #(
  parameter real BRIDGE = 0.13   // ns, controller outputs to the array, as in the transistor benches
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        recal,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic        rep_q,
  output logic [3:0]  row_a,
  output logic        rd,
  output logic        wr,
  output logic [15:0] wd,
  output logic [2:0]  code,
  output logic [2:0]  trial,
  output logic        ready,
  output logic        cal_fail,
  output logic [15:0] q
);

  tk_ctrl ctrl (
    .clk, .rst_n, .recal, .ce, .we, .a, .d, .rep_q,
    .row_a, .rd, .wr, .wd, .code, .trial, .ready, .cal_fail
  );

  // BRIDGES
  logic [3:0]  row_a_array;
  logic        rd_array, wr_array;
  logic [15:0] wd_array;
  logic [2:0]  code_array, trial_array;

  assign #(BRIDGE) row_a_array = row_a;
  assign #(BRIDGE) rd_array    = rd;
  assign #(BRIDGE) wr_array    = wr;
  assign #(BRIDGE) wd_array    = wd;
  assign #(BRIDGE) code_array  = code;
  assign #(BRIDGE) trial_array = trial;

  tk_macro_model model (
    .clk, .row_a(row_a_array), .rd(rd_array), .wr(wr_array), .wd(wd_array),
    .code(code_array), .trial(trial_array), .rep_q, .q
  );

endmodule
