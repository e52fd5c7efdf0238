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
  output logic        rd,
  output logic        wr,
  output logic        cal,
  output logic [2:0]  code,
  output logic [2:0]  trial,
  output logic        ready,
  output logic        cal_fail,
  output logic [15:0] q
);

  // The testbench forces rep_q_ctrl to inject an unknown REP_Q, which must
  // not reach the model's own latch, so the controller gets a net of its own.
  wire rep_q_ctrl;

  assign rep_q_ctrl = rep_q;

  tk_ctrl ctrl (
    .clk, .rst_n, .recal, .ce, .we, .rep_q(rep_q_ctrl),
    .rd, .wr, .cal, .code, .trial, .ready, .cal_fail
  );

  // BRIDGES
  // A and D go from the host's pins to the array's latches without the controller.
  logic       rd_array, wr_array, cal_array;
  logic [2:0] code_array, trial_array;

  assign #(BRIDGE) rd_array    = rd;
  assign #(BRIDGE) wr_array    = wr;
  assign #(BRIDGE) cal_array   = cal;
  assign #(BRIDGE) code_array  = code;
  assign #(BRIDGE) trial_array = trial;

  tk_macro_model model (
    .clk, .a, .d, .rd(rd_array), .wr(wr_array), .cal(cal_array),
    .code(code_array), .trial(trial_array), .rep_q, .q
  );

endmodule
