`timescale 1ns/1ps
// Unknown-output test of tk_ctrl from power-up through reset and the first calibration.
module tk_ctrl_reset_tb;

  localparam real PERIOD = 10.0;   // ns
  localparam real BRIDGE = 0.13;   // ns
  localparam real LAUNCH = 0.13;   // ns after a rising edge, the host's inputs move
  localparam int  CYCLES = 24;     // after the release, past the longest search

  logic clk = 1'b0;

  always #(PERIOD / 2) clk = ~clk;

  // CONTROLLER AND MODEL
  logic        rst_n;              // unknown until the reset is asserted
  logic        recal = 1'b0;
  logic        ce = 1'b1;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'd0;
  logic        rep_q;
  logic        rd, wr, cal;
  logic [15:0] q;
  logic [2:0]  code, trial;
  logic        ready, cal_fail;

  tk_ctrl_harness #(.BRIDGE(BRIDGE)) harness (
    .clk, .rst_n, .recal, .ce, .we, .a, .d, .rep_q,
    .rd, .wr, .cal, .code, .trial, .ready, .cal_fail, .q
  );

  // HOST
  // An access in every cycle, so that RD and WR are known only where READY is.
  always @(posedge clk) #(LAUNCH) we = ~we;

  // OUTPUT CHECK
  // A reduction XOR is X whenever any bit is X or Z.
  logic [6:0] unknown = 7'd0;
  string      names [7] = '{"rd", "wr", "cal", "code", "trial", "ready", "cal_fail"};

  task automatic check_outputs(input string when);
    logic [6:0] now;
    now = {^rd === 1'bx, ^wr === 1'bx, ^cal === 1'bx,
           ^code === 1'bx, ^trial === 1'bx, ^ready === 1'bx, ^cal_fail === 1'bx};
    for (int i = 0; i < 7; i++)
      if (now[6 - i] && !unknown[6 - i]) $display("unknown %s %s at %0.2f ns", names[i], when, $realtime);
    unknown |= now;
  endtask

  // SEQUENCE
  // The reset falls before the first clock edge, so that only its
  // asynchronous path can set the outputs, and is released mid-cycle.
  initial begin
    #1.0 rst_n = 1'b0;
    #0.5 check_outputs("with the reset held before any clock edge");
    repeat (3) begin
      @(posedge clk) #0.5;
      check_outputs("with the reset held");
      @(negedge clk) #0.5;
      check_outputs("with the reset held");
    end

    #2.3 rst_n = 1'b1;
    repeat (CYCLES) begin
      @(posedge clk) #0.5;
      check_outputs("after the release");
      @(negedge clk) #0.5;
      check_outputs("after the release");
    end

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
