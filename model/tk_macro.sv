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
  parameter real T_TIMER_WL    = 0.5327,     // ns, CLK at VDD/2 to TWL at 0.75 VDD
  parameter real T_DUMMY       = 0.5327,     // ns, CLK at VDD/2 to DWL at 0.75 VDD, which opens LE_REP
  parameter real T_TIMER_LE    = 0.2234,     // ns, TRBL at V_TRIP to LE at VDD/2
  parameter real T_SENSE       = 0.1271,     // ns, RBL at V_TRIP to SNS at VDD/2
  parameter real T_Q_RISE      = 0.1900,     // ns, LE at VDD/2 to Q rising through VDD/2
  parameter real T_Q_FALL      = 0.3881,     // ns, LE at VDD/2 to Q falling through VDD/2
  parameter real T_REP_WINDOW  = 5.0         // ns, replica float from PCHB off to LE_REP closing
) (
  input  logic        clk,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic        rd,
  input  logic        wr,
  input  logic        cal,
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
    latch_ns = T_TIMER_WL + timer_ns(k) + T_TIMER_LE;
  endfunction

  // A held RBL against the other rows holding 1.
  function automatic real droop_v(input logic [2:0] k, input real window_ns);
    real fall;
    fall = ((ROWS - 1) * I_LEAK - keeper(k)) * window_ns * 1e-9 / c_rbl();
    droop_v = (fall > 0.0) ? fall : 0.0;
  endfunction

  // UNKNOWN INPUTS
  // An unknown enable, row or trial is resolved as the ?: operator resolves an
  // unknown select: a bit stays known only where every possible outcome
  // agrees. An unknown keeper code leaves the read's timing unknown, so the
  // read puts X on every bit.
  function automatic logic merge_bit(input logic one, input logic other);
    merge_bit = (one === other) ? one : 1'bx;
  endfunction

  function automatic logic [15:0] merge(input logic [15:0] one, input logic [15:0] other);
    for (int b = 0; b < 16; b++) merge[b] = merge_bit(one[b], other[b]);
  endfunction

  // Whether n is one of the values that an address or trial with unknown bits may take.
  function automatic bit may_be(input logic [3:0] value, input int n);
    for (int b = 0; b < 4; b++)
      if (!$isunknown(value[b]) && value[b] !== n[b]) return 1'b0;
    return 1'b1;
  endfunction

  function automatic logic [15:0] selected_word(input logic [3:0] row);
    logic found;
    found = 1'b0;
    selected_word = 'x;
    for (int r = 0; r < 16 && r < ROWS; r++)
      if (may_be(row, r)) begin
        selected_word = found ? merge(selected_word, array[r]) : array[r];
        found = 1'b1;
      end
  endfunction

  // READ AND WRITE IN THE LOW HALF
  // The array's input latches close at the falling edge, so the host's address
  // and data and the controller's enables are taken there. A read sees the
  // word before this edge's write.
  always @(negedge clk) begin
    logic [3:0]  row;
    logic [15:0] data;
    logic        read, write;
    logic [2:0]  k;
    logic [15:0] word;

    row   = a;
    data  = d;
    read  = rd;
    write = wr;
    k     = code;
    word  = selected_word(row);

    if (write !== 1'b0)
      for (int r = 0; r < 16 && r < ROWS; r++)
        if (may_be(row, r))
          array[r] = (write === 1'b1 && !$isunknown(row)) ? data : merge(array[r], data);

    if (read !== 1'b0) begin
      if ($isunknown(k)) read_unknown_code();
      else               read_word(word, k, read === 1'b1);
    end
  end

  task automatic read_word(input logic [15:0] word, input logic [2:0] k, input logic sure);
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
      // An unknown enable may leave the latch shut, so Q may also hold.
      if (!sure && q[b] !== value) value = 1'bx;
      if (q[b] !== value) begin
        q[b] <= #(t_bit) value;
        if (t_bit > access_ns) access_ns = t_bit;
      end
    end
  endtask

  // Q goes unknown from the earliest moment that any code could move it.
  task automatic read_unknown_code();
    real t_first;
    t_first = PERIOD / 2.0;
    for (int k = 0; k < 8; k++)
      if (latch_ns(k) + T_Q_RISE < t_first) t_first = latch_ns(k) + T_Q_RISE;
    le_ns     = 0.0;
    droop_mv  = 0.0;
    access_ns = t_first;
    q <= #(t_first) 'x;
  endtask

  // REPLICA
  // ROWS stacks holding 1 leak into a floating RBL against the keeper at the
  // trial code. Its latch opens with LE_REP only in a low half whose falling
  // edge saw CAL, clearing REP_Q, and passes a flip until the rising edge,
  // after which the controller reads the held result. Otherwise REP_Q holds.
  function automatic real replica_ns(input logic [2:0] k);
    replica_ns = fall_ns(c_rbl(), ROWS * I_LEAK * rep_leak_scale - keeper(k));
  endfunction

  function automatic logic replica_flips(input logic [2:0] k);
    replica_flips = replica_ns(k) <= T_REP_WINDOW;
  endfunction

  function automatic real replica_q_ns(input logic [2:0] k);
    replica_q_ns = ((replica_ns(k) + T_SENSE > T_DUMMY) ? replica_ns(k) + T_SENSE : T_DUMMY) + T_Q_RISE;
  endfunction

  initial rep_q = 1'b0;

  always @(negedge clk) begin
    logic       open, held, any, every;
    logic [2:0] k;
    real        t_first, t_last;

    open = cal;
    k    = trial;
    held = rep_q;

    if (open !== 1'b0) begin
      any     = 1'b0;
      every   = 1'b1;
      t_first = 1e6;
      t_last  = 0.0;
      for (int j = 0; j < 8; j++)
        if (may_be({1'b0, k}, j)) begin
          if (replica_flips(j)) begin
            any = 1'b1;
            if (replica_q_ns(j) < t_first) t_first = replica_q_ns(j);
            if (replica_q_ns(j) > t_last)  t_last  = replica_q_ns(j);
          end else begin
            every = 1'b0;
          end
        end

      // With CAL unknown the latch may stay shut and hold the last result.
      rep_q <= #(T_DUMMY) (open === 1'b1) ? 1'b0 : merge_bit(held, 1'b0);
      if (any) begin
        if (t_first < t_last || !every) rep_q <= #(t_first) 1'bx;
        if (every) rep_q <= #(t_last) (open === 1'b1) ? 1'b1 : merge_bit(held, 1'b1);
      end
    end
  end

endmodule
