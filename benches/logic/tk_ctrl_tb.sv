`timescale 1ns/1ps
// Self-checking testbench of tk_ctrl around the real-number model of the macro.
module tk_ctrl_tb;

  localparam real PERIOD     = 10.0;   // ns
  localparam real BRIDGE     = 0.13;   // ns, controller outputs to the array, as in the transistor benches
  localparam real LAUNCH     = 0.13;   // ns after a count edge, the host's inputs move
  localparam real SETTLE     = 0.5;    // ns after a count edge, the controller's outputs are read
  localparam real SAMPLE     = 0.1;    // ns before an edge, the enables, Q and the array are read
  localparam int  EDGE_LIMIT = 4000;
  localparam int  START_EDGE = 3;      // two synchroniser stages, then the edge that starts a search
  localparam int  TRIAL_LAST = 7;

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

  // CONTROLLER AND MODEL
  logic        rst_n;
  logic        recal = 1'b0;
  logic        ce = 1'b0;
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

  // FAILURES
  int    failures = 0;
  int    cases = 0;
  string case_name = "power-up";
  string case_names [$];
  int    case_failures [$];

  function automatic void fail(input string what);
    failures++;
    if (case_failures.size() > 0) case_failures[case_failures.size() - 1]++;
    $display("FAIL %s at %0.2f ns: %s", case_name, $realtime, what);
  endfunction

  task automatic begin_case(input string name);
    case_name = name;
    cases++;
    case_names.push_back(name);
    case_failures.push_back(0);
    $display("case %s", name);
  endtask

  // UNKNOWN VALUES
  // A bit of a merge is known only where both words agree, as an unknown
  // select leaves it.
  function automatic logic [15:0] merge(input logic [15:0] one, input logic [15:0] other);
    for (int b = 0; b < 16; b++) merge[b] = (one[b] === other[b]) ? one[b] : 1'bx;
  endfunction

  function automatic bit may_be(input logic [3:0] address, input int row);
    for (int b = 0; b < 4; b++)
      if (!$isunknown(address[b]) && address[b] !== row[b]) return 1'b0;
    return 1'b1;
  endfunction

  // HOST
  // The host launches its inputs just after the rising edge and holds them
  // until the next one. In HOST_SCRIPT a case drives them itself.
  typedef enum logic [1:0] {HOST_IDLE, HOST_FILL, HOST_STREAM, HOST_SCRIPT} host_mode_t;

  host_mode_t host_mode = HOST_IDLE;
  int         fill_address = 0;
  integer     seed = 1;

  always @(posedge clk) begin : host
    int pick;
    #(LAUNCH);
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
      HOST_SCRIPT: ;
      default: ce = 1'b0;
    endcase
  end

  // ACCESS CHECKS
  // Every cycle is followed on its own: RD and WR against CE, WE and READY
  // after the launch and as the array's latches close, then every row and Q
  // at the end of the cycle against the bench's copy of the array. The copy
  // carries unknown bits as the model should. A reset leaves the array as it
  // is, so the copy is taken from the model again in the first cycle after
  // one; the cycle that the reset cut is dropped, since its access has no
  // defined outcome.
  logic [15:0] expected_word [0:15];
  logic        resync = 1'b0;
  logic        checking = 1'b0;
  int          reset_epoch = 0;
  int          reads_judged = 0;
  int          writes_judged = 0;
  int          ignored_judged = 0;
  int          unknown_judged = 0;

  task automatic check_enables(input logic got_read, input logic got_write,
                               input logic want_read, input logic want_write, input string where);
    if (got_read !== want_read || got_write !== want_write)
      fail($sformatf("RD %b WR %b %s, expected RD %b WR %b", got_read, got_write, where, want_read, want_write));
  endtask

  task automatic check_cycle(input int epoch);
    logic        host_ce, host_we, accept, want_read, want_write, found;
    logic [3:0]  address;
    logic [15:0] data, q_before, q_expected, word;
    logic [2:0]  k;

    #(SETTLE);
    if (epoch != reset_epoch) return;
    if (resync) begin
      for (int r = 0; r < 16; r++) expected_word[r] = harness.model.array[r];
      resync = 1'b0;
    end

    host_ce    = ce;
    host_we    = we;
    address    = a;
    data       = d;
    accept     = ready;
    k          = code;
    q_before   = q;
    want_read  = host_ce & ~host_we & accept;
    want_write = host_ce & host_we & accept;
    check_enables(rd, wr, want_read, want_write,
                  $sformatf("after the launch (CE %b WE %b READY %b)", host_ce, host_we, accept));

    // Word that the read returns, before this cycle's write
    word  = 'x;
    found = 1'b0;
    for (int r = 0; r < 16; r++)
      if (may_be(address, r)) begin
        word  = found ? merge(word, expected_word[r]) : expected_word[r];
        found = 1'b1;
      end
    if ($isunknown(k)) word = 'x;

    if (want_read === 1'b0)      q_expected = q_before;
    else if (want_read === 1'b1) q_expected = word;
    else                         q_expected = merge(q_before, word);

    if (want_write !== 1'b0)
      for (int r = 0; r < 16; r++)
        if (may_be(address, r))
          expected_word[r] = (want_write === 1'b1 && !$isunknown(address)) ? data : merge(expected_word[r], data);

    #(PERIOD / 2 - SETTLE - SAMPLE);
    if (epoch != reset_epoch) return;
    check_enables(rd, wr, want_read, want_write, "before the falling edge");
    check_enables(harness.rd_array, harness.wr_array, want_read, want_write, "at the array before the falling edge");

    @(negedge clk);
    #(PERIOD / 2 - SAMPLE);
    if (epoch != reset_epoch) return;
    if (want_write === 1'b1) writes_judged++;
    if (want_read === 1'b1 && !$isunknown(q_expected)) reads_judged++;
    if (host_ce === 1'b1 && accept === 1'b0) ignored_judged++;
    if ($isunknown({want_read, want_write}) || (want_read !== 1'b0 && $isunknown(q_expected)) ||
        (want_write !== 1'b0 && $isunknown(data)))
      unknown_judged++;

    for (int r = 0; r < 16; r++)
      if (harness.model.array[r] !== expected_word[r])
        fail($sformatf("row %0d holds %b, expected %b (CE %b WE %b A %b D %h READY %b)",
                       r, harness.model.array[r], expected_word[r], host_ce, host_we, address, data, accept));
    if (q !== q_expected)
      fail($sformatf("Q is %b, expected %b (CE %b WE %b A %b READY %b CODE %b)",
                     q, q_expected, host_ce, host_we, address, accept, k));
  endtask

  always @(posedge clk)
    if (checking)
      fork
        check_cycle(reset_epoch);
      join_none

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

  // REPLICA LATCH
  // REP_Q may move only after a falling edge at which the array saw CAL, since
  // LE_REP opens only during a search.
  logic rep_open = 1'b0;
  logic rep_forced = 1'b0;

  always @(negedge clk) rep_open = harness.cal_array !== 1'b0;

  always @(rep_q)
    if ($realtime > 0 && !rep_open && !rep_forced) fail($sformatf("REP_Q moved to %b after a falling edge without CAL", rep_q));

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

  function automatic logic [2:0] code_for(input int target);
    return (target < TRIAL_LAST) ? target + 1 : TRIAL_LAST;
  endfunction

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

  // One access from the script: launched after the next rising edge, RD and
  // WR checked against the values given, and back just before the edge after.
  task automatic drive(input logic host_ce, input logic host_we, input logic [3:0] address,
                       input logic [15:0] data, input logic want_read, input logic want_write);
    @(posedge clk);
    #(LAUNCH);
    ce = host_ce;
    we = host_we;
    a  = address;
    d  = data;
    #(SETTLE - LAUNCH);
    if (rd !== want_read || wr !== want_write)
      fail($sformatf("RD %b WR %b with CE %b WE %b, expected RD %b WR %b", rd, wr, ce, we, want_read, want_write));
    #(PERIOD - SETTLE - SAMPLE);
  endtask

  task automatic expect_row(input int row, input logic [15:0] value);
    if (harness.model.array[row] !== value)
      fail($sformatf("row %0d holds %b, expected %b", row, harness.model.array[row], value));
  endtask

  task automatic expect_q(input logic [15:0] value);
    if (q !== value) fail($sformatf("Q is %b, expected %b", q, value));
  endtask

  // RESET
  // Asserted at an offset after a rising edge, held for a number of edges (or
  // for pulse ns if pulse is positive) and released at an offset after an edge.
  task automatic pulse_reset(input real assert_offset, input int held_edges,
                             input real release_offset, input real pulse = 0.0);
    at_offset(assert_offset);
    rst_n = 1'b0;
    reset_epoch++;
    resync     = 1'b1;
    hold_ready = 1'b0;
    checking   = 1'b1;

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
  // Follows one calibration edge by edge from the reset release or the RECAL
  // rise: nothing moves inside the synchroniser, then CAL is high and TRIAL
  // restarts at 0 and steps by one until the commit edge, where CAL falls and
  // CODE, CAL_FAIL and READY take their new values. The search itself is
  // watched, so a RECAL that commits the code already there is checked too.
  task automatic follow_search(input int target);
    logic [2:0] old_code, old_trial, expected_code, last_trial;
    logic       old_cal, old_fail, old_ready, expected_fail;
    int         commit_edge, moves_before, moves;

    old_code      = code;
    old_trial     = trial;
    old_cal       = cal;
    old_fail      = cal_fail;
    old_ready     = ready;
    expected_code = code_for(target);
    expected_fail = target >= TRIAL_LAST;
    last_trial    = (target < TRIAL_LAST - 1) ? target + 1 : TRIAL_LAST;
    commit_edge   = START_EDGE + ((target < TRIAL_LAST) ? target : TRIAL_LAST) + 2;
    moves_before  = code_moves.size();

    for (int count = 1; count <= commit_edge + 2; count++) begin
      @(posedge clk);
      #(SETTLE);
      if (count < START_EDGE) begin
        if (cal !== old_cal || trial !== old_trial || code !== old_code || cal_fail !== old_fail || ready !== old_ready)
          fail($sformatf("CAL %b TRIAL %b CODE %b CAL_FAIL %b READY %b moved at edge %0d, inside the synchroniser",
                         cal, trial, code, cal_fail, ready, count));
      end else begin
        if (cal !== (count < commit_edge))
          fail($sformatf("CAL is %b at edge %0d, the search runs from edge %0d to its commit at edge %0d",
                         cal, count, START_EDGE, commit_edge));
        if (trial !== ((count - START_EDGE < last_trial) ? count - START_EDGE : last_trial))
          fail($sformatf("TRIAL is %b at edge %0d of a search from edge %0d", trial, count, START_EDGE));
        if (count < commit_edge && (code !== old_code || cal_fail !== old_fail || ready !== old_ready))
          fail($sformatf("CODE %b CAL_FAIL %b READY %b moved at edge %0d, before the commit at edge %0d",
                         code, cal_fail, ready, count, commit_edge));
        if (count >= commit_edge && (code !== expected_code || cal_fail !== expected_fail || ready !== 1'b1))
          fail($sformatf("CODE %b CAL_FAIL %b READY %b at edge %0d, expected CODE %0d CAL_FAIL %b READY 1 from the commit at edge %0d",
                         code, cal_fail, ready, count, expected_code, expected_fail, commit_edge));
      end
    end

    moves = (old_code !== expected_code || old_fail !== expected_fail) ? 1 : 0;
    if (code_moves.size() - moves_before != moves)
      fail($sformatf("CODE or CAL_FAIL moved at %0d edges during the search, expected %0d",
                     code_moves.size() - moves_before, moves));
    if (moves) $display("  committed CODE %0d CAL_FAIL %b at edge %0d", code, cal_fail, commit_edge);
    else       $display("  committed CODE %0d CAL_FAIL %b at edge %0d, the code already there", code, cal_fail, commit_edge);
  endtask

  // SEARCH FROM RESET, THEN ACCESSES WITH READY HELD
  task automatic search_then_access(input int target);
    follow_search(target);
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
    if (code_for(target) === code && (target >= TRIAL_LAST) === cal_fail)
      begin_case($sformatf("RECAL at %0.2f ns, first no-flip at %0d, the same code", offset, target));
    else
      begin_case($sformatf("RECAL at %0.2f ns, first no-flip at %0d", offset, target));
    set_replica(target);
    run_cycles(3);
    at_offset(offset);
    recal = 1'b1;
    follow_search(target);
    run_cycles(3);
    recal = 1'b0;
    run_cycles(3);
  endtask

  // A RECAL held high past its search starts nothing more, and one low cycle
  // is enough for the next rise to start a second search.
  task automatic recal_held(input int first, input int second, input real offset);
    begin_case($sformatf("RECAL held through a search, lowered for one cycle at %0.2f ns and raised, first no-flip at %0d then %0d",
                         offset, first, second));
    set_replica(first);
    run_cycles(3);
    at_offset(offset);
    recal = 1'b1;
    follow_search(first);
    repeat (6) begin
      @(posedge clk);
      #(SETTLE);
      if (cal !== 1'b0 || trial !== ((first < TRIAL_LAST - 1) ? first + 1 : TRIAL_LAST))
        fail($sformatf("CAL %b TRIAL %b while RECAL stays high after its search", cal, trial));
    end
    set_replica(second);
    at_offset(offset);
    recal = 1'b0;
    #(PERIOD);
    recal = 1'b1;
    follow_search(second);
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

  // UNKNOWN REP_Q
  // Forces the controller's REP_Q unknown across the falling edge after the
  // given number of rising edges, where the controller registers it.
  task automatic unknown_rep_q(input int rising_edges);
    run_cycles(rising_edges);
    #(PERIOD / 2 - 0.5);
    rep_forced = 1'b1;
    force harness.rep_q_ctrl = 1'bx;
    #1.0;
    release harness.rep_q_ctrl;
    #0.01;
    rep_forced = 1'b0;
  endtask

  task automatic expect_state(input int count, input logic want_cal, input logic [2:0] want_trial,
                              input logic [2:0] want_code, input logic want_ready, input logic want_fail);
    if (cal !== want_cal || trial !== want_trial || code !== want_code || ready !== want_ready || cal_fail !== want_fail)
      fail($sformatf("CAL %b TRIAL %b CODE %b READY %b CAL_FAIL %b at edge %0d after the unknown REP_Q, expected %b %b %b %b %b",
                     cal, trial, code, ready, cal_fail, count, want_cal, want_trial, want_code, want_ready, want_fail));
  endtask

  // Trial 1 of a RECAL search with first no-flip at 6 is judged with REP_Q
  // unknown. The commit is then unknown, so CAL and the old code 5 (101)
  // against the new code 2 (010) become unknown at the next edge, and TRIAL
  // 2 or 3 is 01x; READY was high and stays so. The search state stays
  // unknown, so reads give X on Q while writes land, until the next RECAL.
  // CAL_FAIL turns unknown once the judged trial may be 7. Meanwhile the
  // calibration's clock gate has an unknown enable. The kit's flop models
  // turn X wherever D moves during such a pulse, which keeps this state
  // unknown through the RECAL in a gate-level run; a real gate either pulses
  // at the edge or stays low, and the RECAL clears the state as here.
  task automatic unknown_rep_q_in_recal();
    begin_case("X on REP_Q while judging trial 1 of a RECAL search, then a second RECAL");
    host_mode = HOST_STREAM;
    set_replica(4);
    run_cycles(2);
    at_offset(3.0);
    recal = 1'b1;
    follow_search(4);
    recal = 1'b0;
    run_cycles(3);

    set_replica(6);
    at_offset(2.0);
    recal = 1'b1;
    unknown_rep_q(START_EDGE + 1 + 1);
    for (int count = 1; count <= 12; count++) begin
      @(posedge clk);
      #(SETTLE);
      if (count == 1)      expect_state(count, 1'bx, 3'b01x, 3'bxxx, 1'b1, 1'b0);
      else if (count <= 3) expect_state(count, 1'bx, 3'bxxx, 3'bxxx, 1'b1, 1'b0);
      else                 expect_state(count, 1'bx, 3'bxxx, 3'bxxx, 1'b1, 1'bx);
    end

    at_offset(6.0);
    recal = 1'b0;
    run_cycles(2);
    at_offset(6.0);
    recal = 1'b1;
    follow_search(6);
    run_cycles(3);
    recal = 1'b0;
    run_cycles(3);
  endtask

  // Trial 0 of the first search after reset is judged with REP_Q unknown. At
  // the next edge CAL and READY are unknown, TRIAL 1 or 2 is 0xx and CODE 0
  // or 1 is 00x, so CE gives unknown RD or WR and the array takes X where a
  // write may change it. A reset clears it.
  task automatic unknown_rep_q_after_reset();
    begin_case("X on REP_Q while judging trial 0 of the first search after reset, then a reset");
    host_mode = HOST_STREAM;
    set_replica(3);
    pulse_reset(4.0, 1, 6.0);
    unknown_rep_q(START_EDGE + 0 + 1);
    for (int count = 1; count <= 8; count++) begin
      @(posedge clk);
      #(SETTLE);
      if (count == 1) expect_state(count, 1'bx, 3'b0xx, 3'b00x, 1'bx, 1'b0);
      else if (cal !== 1'bx || ready !== 1'bx)
        fail($sformatf("CAL %b READY %b at edge %0d after the unknown REP_Q, expected both unknown", cal, ready, count));
    end
    set_replica(2);
    pulse_reset(7.0, 1, 2.0);
    search_then_access(2);
  endtask

  // An unknown REP_Q that is not judged leaves no X: the result registered
  // before the first judgement, the last trial, whose judgement commits code
  // 7 whatever REP_Q shows, and any falling edge while no search runs.
  task automatic unknown_rep_q_unjudged(input string name, input int target, input int judged);
    begin_case(name);
    host_mode = HOST_STREAM;
    set_replica(target);
    at_offset(8.0);
    recal = 1'b1;
    fork
      follow_search(target);
      unknown_rep_q(START_EDGE + judged + 1);
    join
    run_cycles(2);
    recal = 1'b0;
    run_cycles(3);
  endtask

  task automatic unknown_rep_q_idle();
    logic [2:0] old_code, old_trial;
    logic       old_fail;
    begin_case("X on REP_Q while no search runs");
    host_mode = HOST_STREAM;
    old_code  = code;
    old_trial = trial;
    old_fail  = cal_fail;
    unknown_rep_q(2);
    for (int count = 1; count <= 4; count++) begin
      @(posedge clk);
      #(SETTLE);
      expect_state(count, 1'b0, old_trial, old_code, 1'b1, old_fail);
    end
  endtask

  // UNKNOWN HOST INPUTS
  // Scripted accesses with X on one input at a time; the access checks judge
  // every row and Q in each cycle, and these cases check the X itself.
  task automatic unknown_enables();
    begin_case("X on CE in a write");
    host_mode = HOST_SCRIPT;
    drive(1, 1, 4'd3, 16'h5a5a, 0, 1);
    drive(1'bx, 1, 4'd3, 16'h5aa5, 0, 1'bx);
    expect_row(3, 16'h5axx);
    drive(1, 0, 4'd3, 16'h0000, 1, 0);
    expect_q(16'h5axx);
    drive(1, 1, 4'd3, 16'hc3c3, 0, 1);
    drive(1, 0, 4'd3, 16'h0000, 1, 0);
    expect_q(16'hc3c3);

    begin_case("X on CE in a read");
    drive(1, 1, 4'd6, 16'h0ff0, 0, 1);
    drive(1, 1, 4'd9, 16'h1234, 0, 1);
    drive(1, 0, 4'd9, 16'h0000, 1, 0);
    expect_q(16'h1234);
    drive(1'bx, 0, 4'd6, 16'h0000, 1'bx, 0);
    expect_q(16'b000x_xx1x_xx11_0x00);
    expect_row(6, 16'h0ff0);
    drive(1, 0, 4'd6, 16'h0000, 1, 0);
    expect_q(16'h0ff0);

    begin_case("X on WE with CE high");
    drive(1, 1, 4'd12, 16'h00ff, 0, 1);
    drive(1, 0, 4'd9, 16'h0000, 1, 0);
    expect_q(16'h1234);
    drive(1, 1'bx, 4'd12, 16'h0f0f, 1'bx, 1'bx);
    expect_row(12, 16'b0000_xxxx_xxxx_1111);
    expect_q(16'b000x_00x0_xx11_x1xx);
    drive(1, 1, 4'd12, 16'h3c3c, 0, 1);
    drive(1, 0, 4'd12, 16'h0000, 1, 0);
    expect_q(16'h3c3c);

    begin_case("X on WE with CE low");
    drive(1, 0, 4'd9, 16'h0000, 1, 0);
    drive(0, 1'bx, 4'd9, 16'hffff, 0, 0);
    expect_row(9, 16'h1234);
    expect_q(16'h1234);
  endtask

  task automatic unknown_address_and_data();
    begin_case("X on A in a write");
    host_mode = HOST_SCRIPT;
    drive(1, 1, 4'd8, 16'h1111, 0, 1);
    drive(1, 1, 4'd9, 16'h2222, 0, 1);
    drive(1, 1, 4'd12, 16'h4444, 0, 1);
    drive(1, 1, 4'd13, 16'h8888, 0, 1);
    drive(1, 1, 4'd10, 16'h5555, 0, 1);
    drive(1, 1, 4'b1x0x, 16'hf0f0, 0, 1);
    expect_row(8, 16'bxxx1_000x_xxx1_000x);
    expect_row(9, 16'bxx1x_00x0_xx1x_00x0);
    expect_row(12, 16'bx1xx_0x00_x1xx_0x00);
    expect_row(13, 16'b1xxx_x000_1xxx_x000);
    expect_row(10, 16'h5555);
    drive(1, 0, 4'd9, 16'h0000, 1, 0);
    expect_q(16'bxx1x_00x0_xx1x_00x0);

    begin_case("X on A in a read");
    drive(1, 1, 4'd2, 16'hc3a5, 0, 1);
    drive(1, 1, 4'd10, 16'hc35a, 0, 1);
    drive(1, 0, 4'bx010, 16'h0000, 1, 0);
    expect_q(16'b1100_0011_xxxx_xxxx);
    expect_row(2, 16'hc3a5);
    expect_row(10, 16'hc35a);

    begin_case("X on D in a write");
    drive(1, 1, 4'd1, 16'hffff, 0, 1);
    drive(1, 1, 4'd1, 16'hx0x0, 0, 1);
    expect_row(1, 16'hx0x0);
    drive(1, 0, 4'd1, 16'h0000, 1, 0);
    expect_q(16'hx0x0);

    begin_case("X on D in a read");
    drive(1, 0, 4'd6, 16'hxxxx, 1, 0);
    expect_q(16'h0ff0);
    expect_row(6, 16'h0ff0);

    begin_case("X on A and D with CE low");
    drive(0, 0, 4'bxxxx, 16'hxxxx, 0, 0);
    drive(0, 1, 4'bxxxx, 16'hxxxx, 0, 0);
    expect_q(16'h0ff0);
    expect_row(6, 16'h0ff0);
    expect_row(2, 16'hc3a5);
  endtask

  // CE, WE, A and D unknown in the five cycles after the reset release, while
  // READY is low: RD and WR stay low and the search goes on. The host then
  // idles, since READY rises at the sixth edge.
  task automatic unknown_inputs_while_not_ready();
    begin_case("X on CE, WE, A and D while READY is low");
    set_replica(1);
    host_mode = HOST_SCRIPT;
    pulse_reset(3.0, 1, 4.0);
    fork
      follow_search(1);
      begin
        repeat (5) drive(1'bx, 1'bx, 4'bxxxx, 16'hxxxx, 0, 0);
        drive(0, 0, 4'd0, 16'd0, 0, 0);
      end
    join
    host_mode = HOST_STREAM;
    hold_ready = 1'b1;
    fill_array();
    run_cycles(6);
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

    // The code already there: code 1 is what every RECAL commits at 16 rows.
    recalibrate(0, 2.7);
    recalibrate(0, 0.02);
    recalibrate(0, 9.98);
    recalibrate(8, 4.4);
    recalibrate(7, 5.2);
    recalibrate(3, 8.3);
    recalibrate(3, 1.1);

    recal_held(0, 0, 4.2);
    recal_held(2, 5, 9.7);
    run_cycles(6);
    hold_ready = 1'b0;

    interrupt_search("reset during a search", 5, 1'b0, 2.5, 7.5);
    interrupt_accesses("reset during accesses", 1, 0.02, 9.98);
    interrupt_search("reset during a RECAL search", 4, 1'b1, 7.5, 0.02);
    interrupt_accesses("reset pulse of 0.3 ns during accesses", 0, 6.5, 0.0, 0.3);
    interrupt_accesses("reset near the rising edge", 6, 9.98, 4.97);
    interrupt_search("reset near the falling edge during a search", 3, 1'b0, 4.97, 5.03);

    // UNKNOWN INPUTS
    hold_ready = 1'b1;
    unknown_enables();
    unknown_address_and_data();
    host_mode = HOST_STREAM;
    fill_array();
    unknown_rep_q_unjudged("X on REP_Q before the first judgement of a search", 2, -1);
    unknown_rep_q_unjudged("X on REP_Q while judging trial 7", 8, 7);
    unknown_rep_q_idle();
    unknown_rep_q_in_recal();
    run_cycles(6);
    hold_ready = 1'b0;
    unknown_rep_q_after_reset();
    unknown_inputs_while_not_ready();

    host_mode = HOST_IDLE;
    run_cycles(3);

    // A stream that stopped early would leave the access checks unrun.
    foreach (case_names[i]) $display("  %0d failures in %s", case_failures[i], case_names[i]);
    case_name = "summary";
    if (writes_judged < 100 || reads_judged < 100 || ignored_judged < 50 || unknown_judged < 10)
      fail("too few accesses judged");
    $display("cases = %0d", cases);
    $display("writes_judged = %0d", writes_judged);
    $display("reads_judged = %0d", reads_judged);
    $display("ignored_judged = %0d", ignored_judged);
    $display("unknown_judged = %0d", unknown_judged);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
