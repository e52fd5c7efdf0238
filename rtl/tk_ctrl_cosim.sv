`timescale 1ns/1ps
// Single-vector wrapper of tk_ctrl for the ngspice d_cosim bridge.
module tk_ctrl_cosim (
  input  logic [25:0] in_bits,
  output logic [29:0] out_bits
);

  // BIT ORDER
  //   in_bits   signal     out_bits   signal
  //   25        clk        29:26      row_a[3:0]
  //   24        rst_n      25         rd
  //   23        recal      24         wr
  //   22        ce         23:8       wd[15:0]
  //   21        we         7:5        code[2:0]
  //   20:17     a[3:0]     4:2        trial[2:0]
  //   16:1      d[15:0]    1          ready
  //   0         rep_q      0          cal_fail
  //
  // d_cosim with ivlng gives the first node of its bracket list to the
  // most significant bit, so the node lists read in the order of this table.

  logic        clk, rst_n, recal, ce, we, rep_q;
  logic [3:0]  a, row_a;
  logic [15:0] d, wd;
  logic        rd, wr, ready, cal_fail;
  logic [2:0]  code, trial;

  assign {clk, rst_n, recal, ce, we, a, d, rep_q} = in_bits;
  assign out_bits = {row_a, rd, wr, wd, code, trial, ready, cal_fail};

  tk_ctrl ctrl (
    .clk, .rst_n, .recal, .ce, .we, .a, .d, .rep_q,
    .row_a, .rd, .wr, .wd, .code, .trial, .ready, .cal_fail
  );

endmodule
