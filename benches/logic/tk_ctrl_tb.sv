`timescale 1ns/1ps
// Self-checking testbench of tk_ctrl around the real-number model of the macro.
module tk_ctrl_tb;

  localparam real PERIOD     = 10.0;   // ns
  localparam real BRIDGE     = 0.13;   // ns, controller outputs to the array, as in the transistor benches
  localparam real SETTLE     = 0.5;    // ns after a rising edge, registered outputs are read
  localparam real SAMPLE     = 0.1;    // ns before a rising edge, Q and the array are read
  localparam int  EDGE_LIMIT = 2000;
  localparam int  SYNC_EDGES = 2;      // two-flop synchroniser on RST_N release and on RECAL
  localparam int  WAIT_LIMIT = 30;     // edges allowed for a calibration to commit

  // CLOCK
  logic    clk = 1'b0;
  int      edges = 0;
  realtime last_rise = -1.0;

  always #(PERIOD / 2) clk = ~clk;

  always @(posedge clk) begin
    last_rise = $realtime;
    edges++;
    if (edges > EDGE_LIMIT) begin
      $display("logic bench: no summary within %0d edges", EDGE_LIMIT);
      $fatal(1);
    end
  end

  // CONTROLLER
  logic        rst_n;
  logic        recal = 1'b0;
  logic        ce = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  a = 4'd0;
  logic [15:0] d = 16'd0;
  logic        rep_q;
  logic [3:0]  row_a;
  logic        rd, wr;
  logic [15:0] wd, q;
  logic [2:0]  code, trial;
  logic        ready, cal_fail;

  tk_ctrl_harness #(.BRIDGE(BRIDGE)) harness (
    .clk, .rst_n, .recal, .ce, .we, .a, .d, .rep_q,
    .row_a, .rd, .wr, .wd, .code, .trial, .ready, .cal_fail, .q
  );

  // FAILURES
  int    failures = 0;
  int    cases = 0;
  string case_name = "power-up";

  function automatic void fail(input string what);
    failures++;
    $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, what);
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    $display("case %s", name);
  endtask

  // HOST
  typedef enum logic [1:0] {HOST_IDLE, HOST_FILL, HOST_STREAM} host_mode_t;

  host_mode_t host_mode = HOST_IDLE;
  int         fill_address = 0;
  integer     seed = 1;

  // Inputs change at the falling edge, half a cycle from the registers.
  always @(negedge clk) begin : host
    int pick;
    case (host_mode)
      HOST_FILL: begin
        ce = 1'b1;
        we = 1'b1;
        a  = fill_address[3:0];
        d  = $random(seed);
        fill_address++;
      end
      HOST_STREAM: begin
        pick = $unsigned($random(seed)) % 10;
        ce = pick < 8;
        we = pick < 4;
        a  = $random(seed);
        d  = $random(seed);
      end
      default: ce = 1'b0;
    endcase
  end

  // ACCESS CHECKS
  // Every access presented at a rising edge is followed through its own cycle
  // and judged against the bench's copy of the array. Checks that span a reset
  // are dropped, since an access cut by the reset has no defined outcome.
  logic [15:0] expected_word [0:15];
  logic        word_known [0:15];
  logic        checking = 1'b0;
  int          reset_epoch = 0;
  int          reads_judged = 0;
  int          writes_judged = 0;
  int          ignored_judged = 0;

  initial for (int i = 0; i < 16; i++) word_known[i] = 1'b0;

  task automatic check_access(input logic host_ce, input logic host_we, input logic [3:0] address,
                              input logic [15:0] data, input logic accept, input logic known,
                              input logic [15:0] expect_word, input logic [15:0] stored, input int epoch);
    logic want_read, want_write;

    want_read  = host_ce & ~host_we & accept;
    want_write = host_ce & host_we & accept;

    #(SETTLE);
    if (epoch != reset_epoch) return;
    if (rd !== want_read)
      fail($sformatf("RD is %b, expected %b (CE %b WE %b READY %b at the edge)", rd, want_read, host_ce, host_we, accept));
    if (wr !== want_write)
      fail($sformatf("WR is %b, expected %b (CE %b WE %b READY %b at the edge)", wr, want_write, host_ce, host_we, accept));
    if ((want_read || want_write) && row_a !== address)
      fail($sformatf("ROW_A is %h, expected %h", row_a, address));
    if (want_write && wd !== data)
      fail($sformatf("WD is %h, expected %h", wd, data));

    @(negedge clk);
    #(PERIOD / 2 - SAMPLE);
    if (epoch != reset_epoch) return;
    if (want_write) writes_judged++;
    if (want_read && known) reads_judged++;
    if (host_ce && !accept) ignored_judged++;
    if (want_write && harness.model.array[address] !== data)
      fail($sformatf("write of %h to row %0d did not land (row holds %h)", data, address, harness.model.array[address]));
    if (host_ce && host_we && !accept && harness.model.array[address] !== stored)
      fail($sformatf("ignored write changed row %0d from %h to %h", address, stored, harness.model.array[address]));
    if (want_read && known && q !== expect_word)
      fail($sformatf("read of row %0d gave Q %h, expected %h", address, q, expect_word));
  endtask

  always @(posedge clk) begin : issue
    logic accept, known;
    logic [15:0] expect_word;

    if (checking) begin
      accept      = ready === 1'b1;
      known       = word_known[a];
      expect_word = expected_word[a];
      fork
        check_access(ce, we, a, d, accept, known, expect_word, harness.model.array[a], reset_epoch);
      join_none
      if (ce && we && accept) begin
        expected_word[a] = d;
        word_known[a]    = 1'b1;
      end
    end
  end

  // COMMIT MONITORS
  logic    hold_ready = 1'b0;
  realtime code_moves [$];

  always @(ready)
    if (hold_ready && ready !== 1'b1) fail("READY fell while accesses were running");

  always @(code or cal_fail or ready)
    if (rst_n === 1'b1 && $realtime != last_rise)
      fail($sformatf("CODE %0d, CAL_FAIL %b or READY %b moved away from a rising edge", code, cal_fail, ready));

  always @(code or cal_fail)
    if (code_moves.size() == 0 || code_moves[$] != $realtime) code_moves.push_back($realtime);

  int trial_steps [$];
  int trial_path [$];

  always @(trial) trial_steps.push_back(trial);

  // REPLICA SETTING
  // The replica's leakage is placed from the model's own flip function, so
  // that the flips stop exactly at the code a case needs.
  function automatic int first_no_flip(input real scale);
    harness.model.rep_leak_scale = scale;
    for (int k = 0; k < 8; k++)
      if (!harness.model.replica_flips(k)) return k;
    return 8;
  endfunction

  function automatic bit flips_in_order();
    int first;
    first = 8;
    for (int k = 0; k < 8; k++)
      if (!harness.model.replica_flips(k)) begin
        if (first == 8) first = k;
      end else if (first != 8) return 1'b0;
    return 1'b1;
  endfunction

  // Smallest scale at which the flips reach code n, by bisection on a log scale.
  function automatic real scale_edge(input int n);
    real low, high, middle;
    low  = 1.0e-3;
    high = 1.0e12;
    for (int step = 0; step < 100; step++) begin
      middle = $sqrt(low * high);
      if (first_no_flip(middle) >= n) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  task automatic set_replica(input int target);
    real scale;

    if (target == 0)      scale = scale_edge(1) / 2.0;
    else if (target == 8) scale = 2.0 * scale_edge(8);
    else                  scale = $sqrt(scale_edge(target) * scale_edge(target + 1));

    if (first_no_flip(scale) != target || !flips_in_order())
      fail($sformatf("the model's replica can't be set to a first no-flip at %0d (scale %g gives %0d)",
                     target, scale, first_no_flip(scale)));
    $display("  replica leakage scale %g, first trial without a flip %0d", scale, target);
  endtask

  // TIMING HELPERS
  task automatic at_offset(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic run_cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic fill_array();
    host_mode = HOST_FILL;
    fill_address = 0;
    run_cycles(16);
    host_mode = HOST_STREAM;
  endtask

  // RESET
  // Asserted at an offset after a rising edge, held for a number of edges (or
  // for pulse ns if pulse is positive) and released at an offset after an edge.
  task automatic pulse_reset(input real assert_offset, input int held_edges,
                             input real release_offset, input real pulse = 0.0);
    at_offset(assert_offset);
    rst_n = 1'b0;
    reset_epoch++;
    hold_ready = 1'b0;
    checking   = 1'b1;
    for (int i = 0; i < 16; i++) word_known[i] = 1'b0;

    #0.01;
    if (ready !== 1'b0) fail("READY still high 10 ps after RST_N fell");
    if (rd !== 1'b0 || wr !== 1'b0) fail("RD or WR still high 10 ps after RST_N fell");

    if (pulse > 0.0) begin
      #(pulse - 0.01);
    end else begin
      repeat (held_edges) @(posedge clk);
      at_offset(release_offset);
    end
    rst_n = 1'b1;
  endtask

  // SEARCH
  // Follows one calibration from the reset release or the RECAL rise to its
  // commit.
  task automatic follow_search(input int target, input bit after_reset);
    logic [2:0] start_trial, start_code, old_code, expected_code;
    logic       start_ready, start_fail, old_fail, expected_fail, committed;
    int         edge_count, first_move, expected_edge, moves_before;

    start_trial   = trial;
    start_code    = code;
    start_ready   = ready;
    start_fail    = cal_fail;
    old_code      = code;
    old_fail      = cal_fail;
    expected_code = (target < 7) ? target + 1 : 7;
    expected_fail = target >= 7;
    moves_before  = code_moves.size();
    trial_steps.delete();
    edge_count = 0;
    first_move = 0;
    committed  = 1'b0;

    if (after_reset && trial !== 3'd0) fail($sformatf("TRIAL is %0d at the reset release", trial));

    while (!committed && edge_count < WAIT_LIMIT) begin
      @(posedge clk);
      edge_count++;
      #(SETTLE);
      if (first_move == 0 && (trial !== start_trial || code !== start_code ||
                              ready !== start_ready || cal_fail !== start_fail))
        first_move = edge_count;
      if (after_reset) committed = ready === 1'b1;
      else             committed = code !== old_code || cal_fail !== old_fail;
    end

    if (!committed) begin
      fail($sformatf("no commit within %0d edges", WAIT_LIMIT));
      return;
    end
    $display("  committed CODE %0d CAL_FAIL %b at edge %0d", code, cal_fail, edge_count);

    if (code !== expected_code || cal_fail !== expected_fail)
      fail($sformatf("committed CODE %0d CAL_FAIL %b, expected CODE %0d CAL_FAIL %b",
                     code, cal_fail, expected_code, expected_fail));
    if (ready !== 1'b1) fail("READY low after the commit");

    if (after_reset && first_move <= SYNC_EDGES)
      fail($sformatf("calibration moved at edge %0d after the release, inside the synchroniser", first_move));

    // One cycle for each trial up to the first no-flip, and one to read the
    // last result, so nine at most.
    expected_edge = SYNC_EDGES + 1 + ((target < 7) ? target : 7) + 2;
    if (edge_count != expected_edge)
      fail($sformatf("commit at edge %0d after the %0s, expected at edge %0d (synchroniser, start edge, search)",
                     edge_count, after_reset ? "release" : "RECAL rise", expected_edge));

    if (code_moves.size() - moves_before != 1)
      fail($sformatf("CODE or CAL_FAIL moved at %0d edges during the search", code_moves.size() - moves_before));

    // TRIAL must restart from 0 and step by one up to the first no-flip.
    trial_path.delete();
    if (start_trial == 3'd0) trial_path.push_back(0);
    foreach (trial_steps[i]) trial_path.push_back(trial_steps[i]);
    if (trial_path.size() == 0 || trial_path[0] != 0) begin
      fail("TRIAL did not restart from 0");
    end else begin
      for (int i = 1; i < trial_path.size(); i++)
        if (trial_path[i] != trial_path[i - 1] + 1) fail($sformatf("TRIAL stepped from %0d to %0d", trial_path[i - 1], trial_path[i]));
      if (trial_path[trial_path.size() - 1] < ((target < 7) ? target : 7))
        fail($sformatf("search stopped at trial %0d, below the first no-flip %0d", trial_path[trial_path.size() - 1], target));
    end
  endtask

  // SEARCH FROM RESET, THEN ACCESSES WITH READY HELD
  task automatic search_then_access(input int target);
    follow_search(target, 1'b1);
    hold_ready = 1'b1;
    fill_array();
    run_cycles(12);
    hold_ready = 1'b0;
  endtask

  // CALIBRATION FROM RESET
  task automatic calibrate_from_reset(input string name, input int target,
                                      input real assert_offset, input real release_offset);
    begin_case(name);
    host_mode = HOST_STREAM;
    set_replica(target);
    pulse_reset(assert_offset, 2, release_offset);
    search_then_access(target);
  endtask

  // RECALIBRATION DURING ACCESSES
  task automatic recalibrate(input int target, input real offset);
    begin_case($sformatf("RECAL at %0.2f ns, first no-flip at %0d", offset, target));
    set_replica(target);
    run_cycles(3);
    at_offset(offset);
    recal = 1'b1;
    follow_search(target, 1'b0);
    run_cycles(3);
    recal = 1'b0;
    run_cycles(3);
  endtask

  // RESET DURING A SEARCH, ACCESSES OR A RECALIBRATION
  task automatic interrupt_search(input string name, input int target, input bit by_recal,
                                  input real assert_offset, input real release_offset);
    begin_case(name);
    host_mode = HOST_STREAM;
    set_replica(target);
    if (by_recal) begin
      hold_ready = 1'b1;
      at_offset(1.0);
      recal = 1'b1;
    end else begin
      pulse_reset(2.0, 1, 3.0);
    end
    run_cycles(6);
    if (trial === 3'd0 || (!by_recal && ready !== 1'b0))
      fail($sformatf("no search in progress where the reset falls (TRIAL %0d READY %b)", trial, ready));
    pulse_reset(assert_offset, 2, release_offset);
    recal = 1'b0;
    search_then_access(target);
  endtask

  task automatic interrupt_accesses(input string name, input int target, input real assert_offset,
                                    input real release_offset, input real pulse = 0.0);
    begin_case(name);
    host_mode = HOST_STREAM;
    run_cycles(6);
    set_replica(target);
    pulse_reset(assert_offset, 1, release_offset, pulse);
    search_then_access(target);
  endtask

  // SEQUENCE
  real recal_offsets [10] = '{0.02, 0.6, 1.9, 3.3, 4.97, 5.03, 6.4, 7.7, 9.0, 9.98};
  int  recal_targets [10] = '{2, 4, 7, 1, 6, 8, 3, 0, 5, 2};

  initial begin
    #1 rst_n = 1'b0;

    calibrate_from_reset("calibration, first no-flip at 0", 0, 2.0, 7.0);
    calibrate_from_reset("calibration, first no-flip at 3", 3, 4.97, 0.02);
    calibrate_from_reset("calibration, first no-flip at 6", 6, 9.98, 5.03);
    calibrate_from_reset("calibration, first no-flip at 7", 7, 0.02, 9.98);
    calibrate_from_reset("calibration, flip at 7", 8, 5.03, 4.97);

    hold_ready = 1'b1;
    for (int i = 0; i < 10; i++) recalibrate(recal_targets[i], recal_offsets[i]);
    run_cycles(6);
    hold_ready = 1'b0;

    interrupt_search("reset during a search", 5, 1'b0, 2.5, 7.5);
    interrupt_accesses("reset during accesses", 1, 0.02, 9.98);
    interrupt_search("reset during a RECAL search", 4, 1'b1, 7.5, 0.02);
    interrupt_accesses("reset pulse of 0.3 ns during accesses", 0, 6.5, 0.0, 0.3);
    interrupt_accesses("reset near the rising edge", 6, 9.98, 4.97);
    interrupt_search("reset near the falling edge during a search", 3, 1'b0, 4.97, 5.03);

    host_mode = HOST_IDLE;
    run_cycles(3);

    // A stream that stopped early would leave the access checks unrun.
    $display("judged %0d writes, %0d reads and %0d ignored accesses", writes_judged, reads_judged, ignored_judged);
    case_name = "summary";
    if (writes_judged < 100 || reads_judged < 100 || ignored_judged < 50)
      fail("too few accesses judged");
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
