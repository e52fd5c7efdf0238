// Access enables and keeper calibration for the Tomkeep macro.
module tk_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       recal,
  input  logic       ce,
  input  logic       we,
  input  logic       rep_q,
  output logic       rd,
  output logic       wr,
  output logic       cal,       // search running: the replica's latch opens in each low half
  output logic [2:0] code,
  output logic [2:0] trial,
  output logic       ready,
  output logic       cal_fail
);

  localparam logic [2:0] TRIAL_LAST = 3'd7;

  // RESET SYNCHRONISER
  // The release stages and the RECAL edge detector hold once they match the
  // stage before them, so they run on the calibration's clock gate, which
  // also opens until then. The first two RECAL stages sample an asynchronous
  // input and stay on the free clock.
  logic [1:0] reset_sync;
  logic       reset_n;
  logic [2:0] recal_sync;
  logic       cal_clk;

  always_ff @(posedge cal_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // RECAL SYNCHRONISER AND EDGE DETECT
  logic recal_rise;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) recal_sync[1:0] <= 2'b00;
    else          recal_sync[1:0] <= {recal_sync[0], recal};

  always_ff @(posedge cal_clk or negedge reset_n)
    if (!reset_n) recal_sync[2] <= 1'b0;
    else          recal_sync[2] <= recal_sync[1];

  assign recal_rise = recal_sync[1] & ~recal_sync[2];

  // ACCESS ENABLES
  // The host holds CE and WE from one rising edge to the next, and the
  // array's own latches sample them as PCHB rises after the falling edge, so
  // they pass here without a register.
  assign rd = ce & ~we & ready;
  assign wr = ce & we & ready;

  // CALIBRATION SEARCH
  // The replica evaluates the trial applied at a rising edge in the low half
  // after it, and its latch closes on the next rising edge. REP_Q is
  // registered at the falling edge after that, half a cycle after the latch
  // closed, so the search reads the held result and never the latch while it
  // is still transparent. Since a flip can only move the search up by one,
  // the next trial is applied speculatively at the edge where the latch
  // closes, and the result is judged one edge later: a no-flip commits the
  // judged trial + 1, and the speculative trial is dropped. The search takes
  // at most nine cycles after the edge that starts it.
  //
  // The next state is written as gates, so that an unknown REP_Q while
  // judging makes the state unknown, as the netlist would, instead of
  // passing for a flip.
  logic       boot;      // first search after reset still to start
  logic       busy;
  logic       judging;   // rep_held holds the result of trial judged
  logic [2:0] judged;
  logic       rep_held;
  logic       cal_start;
  logic       last;
  logic       commit;
  logic       step;

  assign cal_start = boot | recal_rise;
  assign last      = judged == TRIAL_LAST;
  assign commit    = ~cal_start & busy & judging & (~rep_held | last);
  assign step      = ~cal_start & busy & ~commit;
  assign cal       = busy;

  sg13g2_lgcp_1 cal_gate (.GCLK(cal_clk), .CLK(clk),
                          .GATE(cal_start | busy | ~reset_sync[1] | (recal_sync[1] ^ recal_sync[2])));

  always_ff @(negedge cal_clk or negedge reset_n)
    if (!reset_n) rep_held <= 1'b0;
    else          rep_held <= rep_q;

  // A start always wins, so a RECAL during a search restarts it from trial 0.
  always_ff @(posedge cal_clk or negedge reset_n)
    if (!reset_n) begin
      boot     <= 1'b1;
      busy     <= 1'b0;
      judging  <= 1'b0;
      judged   <= 3'd0;
      trial    <= 3'd0;
      code     <= 3'd0;
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      boot     <= 1'b0;
      busy     <= cal_start | (busy & ~commit);
      judging  <= step;
      judged   <= step ? trial : judged;
      trial    <= cal_start ? 3'd0 : (step && trial != TRIAL_LAST) ? trial + 3'd1 : trial;
      code     <= commit ? (last ? TRIAL_LAST : judged + 3'd1) : code;
      cal_fail <= commit ? last : cal_fail;
      ready    <= ready | commit;
    end

endmodule
