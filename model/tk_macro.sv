`timescale 1ns/1fs
// Real-number model of the Tomkeep array, replica and read timing.
module tk_macro_model #(
  parameter int  ROWS          = 16,
  parameter real VDD           = 1.2,        // V
  parameter real PERIOD        = 10.0,       // ns

  // Defaults are the typical-corner figures (tt, 1.2 V, 27 C) that model_check
  // printed in `signoff sim signoff/tomkeep.toml model_check --corner
  // typ_1p20V_27C` at commit 27c97a8, with the model's files not yet committed.
  // The capacitances, T_SENSE and the Q delays come from the extracted column,
  // the rest from the schematic blocks.

  // READ BITLINE
  parameter real C_RBL_FIXED   = 3.921e-15,  // F, precharge, keeper, sense inverter and wire below the cells
  parameter real C_RBL_ROW     = 0.9340e-15, // F, one cell's access drain and its share of the wire
  parameter real V_TRIP        = 0.6174,     // V, sense inverter trip
  parameter real I_READ        = 58.31e-6,   // A, read stack, mean from VDD down to V_TRIP
  parameter real I_LEAK        = 5.680e-12,  // A, one off stack holding 1, drain at VDD
  parameter real I_KEEP1       = 0.5381e-6,  // A, keeper with SNS low, mean over the same swing
  parameter real I_KEEP2       = 1.076e-6,
  parameter real I_KEEP3       = 1.614e-6,
  parameter real I_KEEP4       = 2.152e-6,
  parameter real I_KEEP5       = 2.690e-6,
  parameter real I_KEEP6       = 3.228e-6,
  parameter real I_KEEP7       = 3.766e-6,

  // SENSE TIMER
  // TRBL in column RBL loads, against two stacks and two keepers. It is built
  // for 2(1 + r) = 3.5 with r = 0.75, and model_check prints what it is.
  parameter real TIMER_LOADS   = 4.401,

  // FIXED DELAYS
  // A stack draws most of its current only near the top of the wordline's
  // swing, so a discharge starts as its wordline passes 75% of VDD. That
  // point was set once against the extracted column's read at typical.
  parameter real T_WORDLINE    = 0.5662,     // ns, CLK at VDD/2 to RWL at 0.75 VDD
  parameter real T_DUMMY       = 0.5327,     // ns, CLK at VDD/2 to DWL at 0.75 VDD
  parameter real T_TIMER_LE    = 0.2234,     // ns, TRBL at V_TRIP to LE at VDD/2
  parameter real T_SENSE       = 0.1271,     // ns, RBL at V_TRIP to SNS at VDD/2
  parameter real T_Q_RISE      = 0.1900,     // ns, LE at VDD/2 to Q rising through VDD/2
  parameter real T_Q_FALL      = 0.3881,     // ns, LE at VDD/2 to Q falling through VDD/2
  parameter real T_REP_WINDOW  = 5.0         // ns, replica float from PCHB off to LE_REP closing
) (
  input  logic        clk,
  input  logic [3:0]  row_a,
  input  logic        rd,
  input  logic        wr,
  input  logic [15:0] wd,
  input  logic [2:0]  code,
  input  logic [2:0]  trial,
  output logic        rep_q,
  output logic [15:0] q
);

  // Leakage of the replica's stacks against I_LEAK; a bench raises it as the
  // transistor benches raise REP_WL.
  real rep_leak_scale = 1.0;

  logic [15:0] array [0:ROWS-1];
  real         access_ns;            // last read, falling edge to the latest Q bit that moves
  real         droop_mv;             // last read, fall of a held RBL until LE closes
  real         le_ns;                // last read, falling edge to LE at VDD/2

  // CHARGE BALANCE
  function automatic real keeper(input logic [2:0] k);
    case (k)
      3'd0: keeper = 0.0;
      3'd1: keeper = I_KEEP1;
      3'd2: keeper = I_KEEP2;
      3'd3: keeper = I_KEEP3;
      3'd4: keeper = I_KEEP4;
      3'd5: keeper = I_KEEP5;
      3'd6: keeper = I_KEEP6;
      default: keeper = I_KEEP7;
    endcase
  endfunction

  function automatic real c_rbl();
    c_rbl = C_RBL_FIXED + ROWS * C_RBL_ROW;
  endfunction

  // t = C x (VDD - V_TRIP) / I_net, in ns; a bitline that never gets there takes 1 ms.
  function automatic real fall_ns(input real c, input real i_net);
    fall_ns = (i_net > 0.0) ? c * (VDD - V_TRIP) / i_net * 1e9 : 1e6;
  endfunction

  // The slow read has the other rows holding 0, whose stacks leak next to nothing.
  function automatic real cell_ns(input logic [2:0] k);
    cell_ns = fall_ns(c_rbl(), I_READ - keeper(k));
  endfunction

  // The timer's unselected access drains sit on VSS and leak like stacks holding 1.
  function automatic real timer_ns(input logic [2:0] k);
    timer_ns = fall_ns(TIMER_LOADS * c_rbl(), 2.0 * (I_READ - keeper(k)) + (TIMER_LOADS * ROWS - 2.0) * I_LEAK);
  endfunction

  function automatic real latch_ns(input logic [2:0] k);
    latch_ns = T_DUMMY + timer_ns(k) + T_TIMER_LE;
  endfunction

  // A held RBL against the other rows holding 1.
  function automatic real droop_v(input logic [2:0] k, input real window_ns);
    real fall;
    fall = ((ROWS - 1) * I_LEAK - keeper(k)) * window_ns * 1e-9 / c_rbl();
    droop_v = (fall > 0.0) ? fall : 0.0;
  endfunction

  // READ AND WRITE IN THE LOW HALF
  // The array's input latches close at the falling edge, so the controller's
  // outputs are taken there.
  always @(negedge clk) begin
    if (wr) array[row_a] <= wd;
    if (rd) read_word(array[row_a], code);
  end

  task automatic read_word(input logic [15:0] word, input logic [2:0] k);
    real t_le, t_sense, t_bit, window;
    logic value;
    t_le    = latch_ns(k);
    t_sense = T_WORDLINE + cell_ns(k) + T_SENSE;
    window  = PERIOD / 2.0;
    le_ns     = t_le;
    droop_mv  = 1e3 * droop_v(k, (t_le < window) ? t_le : window);
    access_ns = 0.0;

    // LE never opens, so Q holds.
    if (t_le >= window) return;

    for (int b = 0; b < 16; b++) begin
      if (word[b] === 1'b1) begin
        value = (t_sense < window) ? 1'b1 : 1'b0;
        t_bit = ((t_sense > t_le) ? t_sense : t_le) + T_Q_RISE;
      end else if (word[b] === 1'b0) begin
        value = (droop_mv >= 1e3 * (VDD - V_TRIP)) ? 1'b1 : 1'b0;
        t_bit = t_le + (value ? T_Q_RISE : T_Q_FALL);
      end else begin
        value = 1'bx;
        t_bit = t_le + T_Q_FALL;
      end
      // Q that settles after LE closes at the rising edge is not a read.
      if (t_bit >= window) begin
        value = 1'bx;
        t_bit = window;
      end
      if (q[b] !== value) begin
        q[b] <= #(t_bit) value;
        if (t_bit > access_ns) access_ns = t_bit;
      end
    end
  endtask

  // REPLICA
  // ROWS stacks holding 1 leak into a floating RBL against the keeper at the
  // trial code. Its latch opens with LE_REP, clearing REP_Q, and passes a flip
  // until the rising edge, after which the controller reads the held result.
  function automatic real replica_ns(input logic [2:0] k);
    replica_ns = fall_ns(c_rbl(), ROWS * I_LEAK * rep_leak_scale - keeper(k));
  endfunction

  function automatic logic replica_flips(input logic [2:0] k);
    replica_flips = replica_ns(k) <= T_REP_WINDOW;
  endfunction

  initial rep_q = 1'b0;

  always @(negedge clk) begin
    rep_q <= #(T_DUMMY) 1'b0;
    if (replica_flips(trial))
      rep_q <= #(((replica_ns(trial) + T_SENSE > T_DUMMY) ? replica_ns(trial) + T_SENSE : T_DUMMY) + T_Q_RISE) 1'b1;
  end

endmodule
