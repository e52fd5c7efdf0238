// Access registers and keeper calibration for the Tomkeep macro.
module tk_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        recal,
  input  logic        ce,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  input  logic        rep_q,
  output logic [3:0]  row_a,
  output logic        rd,
  output logic        wr,
  output logic [15:0] wd,
  output logic [2:0]  code,
  output logic [2:0]  trial,
  output logic        ready,
  output logic        cal_fail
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

  // ACCESS REGISTERS
  logic read_accept;
  logic write_accept;

  assign read_accept  = ce & ~we & ready;
  assign write_accept = ce & we & ready;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      row_a <= 4'd0;
      rd    <= 1'b0;
      wr    <= 1'b0;
    end else begin
      row_a <= a;
      rd    <= read_accept;
      wr    <= write_accept;
    end

  // WRITE DATA
  logic data_clk;

  sg13g2_lgcp_1 data_gate (.GCLK(data_clk), .CLK(clk), .GATE(write_accept));

  always_ff @(posedge data_clk or negedge reset_n)
    if (!reset_n) wd <= 16'd0;
    else          wd <= d;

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
  logic       boot;      // first search after reset still to start
  logic       busy;
  logic       judging;   // rep_held holds the result of trial judged
  logic [2:0] judged;
  logic       rep_held;
  logic       cal_start;

  assign cal_start = boot | recal_rise;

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
    end else if (cal_start) begin
      boot    <= 1'b0;
      busy    <= 1'b1;
      judging <= 1'b0;
      trial   <= 3'd0;
    end else if (busy) begin
      if (judging && (!rep_held || judged == TRIAL_LAST)) begin
        busy     <= 1'b0;
        judging  <= 1'b0;
        ready    <= 1'b1;
        code     <= (judged == TRIAL_LAST) ? TRIAL_LAST : judged + 3'd1;
        cal_fail <= (judged == TRIAL_LAST);
      end else begin
        judging <= 1'b1;
        judged  <= trial;
        if (trial != TRIAL_LAST) trial <= trial + 3'd1;
      end
    end

endmodule
