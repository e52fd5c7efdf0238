`timescale 1ns/1ps
// Single-vector wrapper of tk_ctrl for the ngspice d_cosim bridge.
module tk_ctrl_cosim (
  input  logic [5:0]  in_bits,
  output logic [10:0] out_bits
);

  // BIT ORDER
  //   in_bits   signal     out_bits   signal
  //   5         clk        10         rd
  //   4         rst_n      9          wr
  //   3         recal      8          cal
  //   2         ce         7:5        code[2:0]
  //   1         we         4:2        trial[2:0]
  //   0         rep_q      1          ready
  //                        0          cal_fail
  //
  // d_cosim with ivlng gives the first node of its bracket list to the
  // most significant bit, so the node lists read in the order of this table.

  logic       clk, rst_n, recal, ce, we, rep_q;
  logic       rd, wr, cal, ready, cal_fail;
  logic [2:0] code, trial;

  assign {clk, rst_n, recal, ce, we, rep_q} = in_bits;
  assign out_bits = {rd, wr, cal, code, trial, ready, cal_fail};

  tk_ctrl ctrl (
    .clk, .rst_n, .recal, .ce, .we, .rep_q,
    .rd, .wr, .cal, .code, .trial, .ready, .cal_fail
  );

endmodule
