`timescale 1ps / 1fs

// Self-checking bench of the self-test logic against scripted comparators, in Icarus

module selftest_bench;

  localparam time PERIOD_PS = 20000;
  localparam int COPIES = 2;
  localparam int MAX_EDGES = 64;
  localparam int HOLD_EDGES = 3;
  localparam real LIMIT_PS = 50.0e6;

  // Two copies run side by side, one with the default parameters and one with every step
  // lengthened and a trip of 5, each against its own comparators. Every output of both is checked
  // after every rising edge against a timeline that the bench works out from the script.
  localparam int STANDARD_TRIP = 8, STANDARD_ENABLE = 3, STANDARD_STEP = 1, STANDARD_COUPLE = 1, STANDARD_DECIDE = 1;
  localparam int ALTERED_TRIP = 5, ALTERED_ENABLE = 2, ALTERED_STEP = 2, ALTERED_COUPLE = 3, ALTERED_DECIDE = 2;
  int trip[COPIES] = '{STANDARD_TRIP, ALTERED_TRIP};
  int enable_cycles[COPIES] = '{STANDARD_ENABLE, ALTERED_ENABLE};
  int step_cycles[COPIES] = '{STANDARD_STEP, ALTERED_STEP};
  int couple_cycles[COPIES] = '{STANDARD_COUPLE, ALTERED_COUPLE};
  int decide_cycles[COPIES] = '{STANDARD_DECIDE, ALTERED_DECIDE};

  // The comparators answer 5 ns before the end of the shortest step, so that a flag taken one
  // edge early reads the code before
  time answer_ps[COPIES] = '{STANDARD_STEP * PERIOD_PS - 5000, ALTERED_STEP * PERIOD_PS - 5000};

  logic clk, rst_n, start;
  logic [COPIES-1:0] flag_i, flag_q, selftest, couple, fail, done;
  logic [COPIES-1:0][5:0] zero_i, zero_q;

  self_test standard (
      .clk, .rst_n, .start, .flag_i(flag_i[0]), .flag_q(flag_q[0]), .selftest(selftest[0]), .couple(couple[0]),
      .zero_i(zero_i[0]), .zero_q(zero_q[0]), .fail(fail[0]), .done(done[0]));

  self_test #(
      .TRIP(ALTERED_TRIP), .ENABLE_CYCLES(ALTERED_ENABLE), .STEP_CYCLES(ALTERED_STEP),
      .COUPLE_CYCLES(ALTERED_COUPLE), .DECIDE_CYCLES(ALTERED_DECIDE)
  ) altered (
      .clk, .rst_n, .start, .flag_i(flag_i[1]), .flag_q(flag_q[1]), .selftest(selftest[1]), .couple(couple[1]),
      .zero_i(zero_i[1]), .zero_q(zero_q[1]), .fail(fail[1]), .done(done[1]));

  // Comparator script, in LSBs of the offset DAC. A channel reads offset - (code - 31.5) with the
  // coupling open and the leak's reading more with it closed.
  real offset_lsb[COPIES][2];
  real reading_lsb[COPIES][2];
  // A stray comparator answers 1 whatever its input, even with the detector off
  bit stray = 0;
  bit script_changed = 0;

  function automatic bit channel_flag(input int copy, input int channel, input bit powered, input bit coupled,
                                      input int code);
    real level;
    if (stray) return 1;
    if (!powered) return 0;
    level = offset_lsb[copy][channel] - (real'(code) - 31.5) + (coupled ? reading_lsb[copy][channel] : 0.0);
    return level > 0.0;
  endfunction

  always @(selftest, couple, zero_i, zero_q, script_changed) begin
    for (int k = 0; k < COPIES; k++) begin
      flag_i[k] <= #(answer_ps[k]) channel_flag(k, 0, selftest[k], couple[k], zero_i[k]);
      flag_q[k] <= #(answer_ps[k]) channel_flag(k, 1, selftest[k], couple[k], zero_q[k]);
    end
  end

  // Outputs as one vector, in the co-simulation shell's order
  function automatic logic [15:0] outputs(input int copy);
    return {selftest[copy], couple[copy], zero_i[copy], zero_q[copy], fail[copy], done[copy]};
  endfunction

  function automatic logic [15:0] pack(input bit powered, input bit coupled, input int code_i, input int code_q,
                                       input bit failed, input bit finished);
    return {powered, coupled, 6'(code_i), 6'(code_q), failed, finished};
  endfunction

  function automatic string describe(input logic [15:0] vector);
    return $sformatf("selftest %b couple %b zero_i %0d zero_q %0d fail %b done %b", vector[15], vector[14],
                     vector[13:8], vector[7:2], vector[1], vector[0]);
  endfunction

  int failures = 0;
  int checks = 0;

  function automatic void check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", what);
    end
  endfunction

  // Expected outputs after each rising edge, counted from the edge that takes start, and after
  // the sequence ends
  logic [15:0] timeline[COPIES][MAX_EDGES];
  logic [15:0] final_state[COPIES];
  int sequence_edges[COPIES];
  int found_i[COPIES], found_q[COPIES];

  task automatic plan(input int copy);
    int n, code_i, code_q, test_bit, high_i, high_q, low_i, low_q;
    bit failed;

    n = 0;
    code_i = 32;
    code_q = 32;
    repeat (enable_cycles[copy] + step_cycles[copy]) timeline[copy][n++] = pack(1, 0, 32, 32, 0, 0);

    // Search, one decision at the end of each step
    test_bit = 32;
    for (int b = 5; b >= 0; b--) begin
      if (!channel_flag(copy, 0, 1, 0, code_i)) code_i &= ~test_bit;
      if (!channel_flag(copy, 1, 1, 0, code_q)) code_q &= ~test_bit;
      test_bit >>= 1;
      code_i |= test_bit;
      code_q |= test_bit;
      if (b > 0) repeat (step_cycles[copy]) timeline[copy][n++] = pack(1, 0, code_i, code_q, 0, 0);
    end
    found_i[copy] = code_i;
    found_q[copy] = code_q;
    repeat (couple_cycles[copy]) timeline[copy][n++] = pack(1, 1, code_i, code_q, 0, 0);

    // Decisions
    high_i = code_i + trip[copy] > 63 ? 63 : code_i + trip[copy];
    high_q = code_q + trip[copy] > 63 ? 63 : code_q + trip[copy];
    low_i = code_i + 1 < trip[copy] ? 0 : code_i + 1 - trip[copy];
    low_q = code_q + 1 < trip[copy] ? 0 : code_q + 1 - trip[copy];
    repeat (decide_cycles[copy]) timeline[copy][n++] = pack(1, 1, high_i, high_q, 0, 0);
    failed = channel_flag(copy, 0, 1, 1, high_i) || channel_flag(copy, 1, 1, 1, high_q);
    repeat (decide_cycles[copy]) timeline[copy][n++] = pack(1, 1, low_i, low_q, 0, 0);
    failed |= !channel_flag(copy, 0, 1, 1, low_i) || !channel_flag(copy, 1, 1, 1, low_q);

    sequence_edges[copy] = n;
    final_state[copy] = pack(0, 0, code_i, code_q, failed, 1);
  endtask

  // Largest code that still reads above zero with the coupling open, found by trying every code
  function automatic int best_zero(input int copy, input int channel);
    best_zero = 0;
    for (int code = 0; code < 64; code++)
      if (channel_flag(copy, channel, 1, 0, code)) best_zero = code;
  endfunction

  always #(PERIOD_PS / 2) clk = ~clk;

  // Every output of both copies after the rising edge, with n counted from the edge that took start
  task automatic check_edge(input int n, input string name);
    logic [15:0] expected;
    @(posedge clk);
    #1;
    for (int k = 0; k < COPIES; k++) begin
      expected = n < sequence_edges[k] ? timeline[k][n] : final_state[k];
      check(outputs(k) === expected, $sformatf("%s, copy %0d, edge %0d: expected %s, saw %s", name, k, n,
                                                describe(expected), describe(outputs(k))));
    end
  endtask

  // Start high over one rising edge, edge 0 of the sequence, and moved on falling edges as the
  // tester moves it
  task automatic start_sequence(input string name);
    @(negedge clk);
    start = 1;
    check_edge(0, name);
    @(negedge clk);
    start = 0;
  endtask

  task automatic set_script(input real copy0_i, input real copy0_q, input real reading0_i, input real reading0_q,
                            input real reading1_i, input real reading1_q);
    for (int k = 0; k < COPIES; k++) begin
      offset_lsb[k][0] = copy0_i;
      offset_lsb[k][1] = copy0_q;
    end
    reading_lsb[0][0] = reading0_i;
    reading_lsb[0][1] = reading0_q;
    reading_lsb[1][0] = reading1_i;
    reading_lsb[1][1] = reading1_q;
    script_changed = !script_changed;
  endtask

  // One whole sequence on both copies, with the zero codes and verdicts given by hand checked too.
  // Both copies see the same offsets and each its own reading.
  task automatic run_case(input string name, input real offset_i, input real offset_q, input int zero_i_expected,
                          input int zero_q_expected, input real standard_i, input real standard_q,
                          input bit standard_fails, input real altered_i, input real altered_q,
                          input bit altered_fails);
    int last;
    set_script(offset_i, offset_q, standard_i, standard_q, altered_i, altered_q);
    for (int k = 0; k < COPIES; k++) plan(k);

    for (int k = 0; k < COPIES; k++) begin
      check(found_i[k] == zero_i_expected && found_q[k] == zero_q_expected,
            $sformatf("%s, copy %0d: the bench's own search finds %0d and %0d, the script gives %0d and %0d", name, k,
                      found_i[k], found_q[k], zero_i_expected, zero_q_expected));
      check(best_zero(k, 0) == zero_i_expected && best_zero(k, 1) == zero_q_expected,
            $sformatf("%s, copy %0d: the best zero codes are %0d and %0d, the script gives %0d and %0d", name, k,
                      best_zero(k, 0), best_zero(k, 1), zero_i_expected, zero_q_expected));
    end
    check(final_state[0][1] == standard_fails && final_state[1][1] == altered_fails,
          $sformatf("%s: the bench's own verdicts are %b and %b, the script gives %b and %b", name,
                    final_state[0][1], final_state[1][1], standard_fails, altered_fails));

    start_sequence(name);
    last = sequence_edges[0] > sequence_edges[1] ? sequence_edges[0] : sequence_edges[1];
    for (int n = 1; n <= last; n++) check_edge(n, name);
    check_hold(last, name);
  endtask

  // After done, flags of either level move nothing
  task automatic check_hold(input int last, input string name);
    stray = 1;
    script_changed = !script_changed;
    for (int n = last + 1; n <= last + HOLD_EDGES; n++) check_edge(n, {name, ", stray flags of 1 after done"});
    stray = 0;
    script_changed = !script_changed;
    for (int n = last + HOLD_EDGES + 1; n <= last + 2 * HOLD_EDGES; n++)
      check_edge(n, {name, ", flags of 0 after done"});
  endtask

  // Reset pulsed low between two edges, after the given edge of a sequence, then idle clocks
  task automatic reset_after(input int edges, input string name);
    start_sequence(name);
    for (int n = 1; n <= edges; n++) check_edge(n, name);
    @(negedge clk);
    #3000;
    rst_n = 0;
    #1;
    for (int k = 0; k < COPIES; k++)
      check(outputs(k) === 16'b0, $sformatf("%s, copy %0d, at once after rst_n fell: saw %s", name, k,
                                            describe(outputs(k))));
    @(posedge clk);
    #4000;
    rst_n = 1;
    repeat (HOLD_EDGES) begin
      @(posedge clk);
      #1;
      for (int k = 0; k < COPIES; k++)
        check(outputs(k) === 16'b0, $sformatf("%s, copy %0d, idle after the reset: saw %s", name, k,
                                              describe(outputs(k))));
    end
  endtask

  initial begin
    #(LIMIT_PS);
    $fatal(1, "selftest_bench: no finish by %0.0f ns", LIMIT_PS / 1000.0);
  end

  initial begin
    clk = 0;
    rst_n = 0;
    start = 0;
    set_script(0.2, -10.3, 0.0, 0.0, 0.0, 0.0);
    #15000;
    rst_n = 1;
    for (int k = 0; k < COPIES; k++)
      check(outputs(k) === 16'b0, $sformatf("copy %0d after the first reset: saw %s", k, describe(outputs(k))));

    // Residuals of 0.7 and 0.2 LSB at codes 31 and 21. The trips are 8 and 5 LSBs.
    run_case("no leak", 0.2, -10.3, 31, 21, 0.0, 0.0, 0, 0.0, 0.0, 0);
    run_case("I above the trip", 0.2, -10.3, 31, 21, 9.0, 0.0, 1, 6.0, 0.0, 1);
    run_case("I below the trip", 0.2, -10.3, 31, 21, -9.5, 0.0, 1, -6.5, 0.0, 1);
    run_case("Q above the trip", 0.2, -10.3, 31, 21, 0.0, 9.0, 1, 0.0, 6.0, 1);
    run_case("Q below the trip", 0.2, -10.3, 31, 21, 0.0, -9.0, 1, 0.0, -6.0, 1);
    run_case("inside, I up and Q down", 0.2, -10.3, 31, 21, 6.5, -6.5, 0, 3.5, -3.5, 0);
    run_case("inside, I down and Q up", 0.2, -10.3, 31, 21, -7.0, 7.0, 0, -4.0, 4.0, 0);

    // Zeros at 60 and 3, where both trips clamp to 3 LSBs
    run_case("clamped, no leak", 29.0, -28.0, 60, 3, 0.0, 0.0, 0, 0.0, 0.0, 0);
    run_case("clamped, I 3 LSB up", 29.0, -28.0, 60, 3, 3.0, 0.0, 1, 3.0, 0.0, 1);
    run_case("clamped, I 2 LSB up", 29.0, -28.0, 60, 3, 2.0, 0.0, 0, 2.0, 0.0, 0);
    run_case("clamped, Q 4 LSB down", 29.0, -28.0, 60, 3, 0.0, -4.0, 1, 0.0, -4.0, 1);
    run_case("clamped, Q 3 LSB down", 29.0, -28.0, 60, 3, 0.0, -3.0, 0, 0.0, -3.0, 0);

    // Offsets beyond the DAC's range cannot be zeroed and fail
    run_case("offsets out of range", 40.0, -40.0, 63, 0, 0.0, 0.0, 1, 0.0, 0.0, 1);

    // Resets in the search, with the coupling closed and after done, each followed by a whole run
    reset_after(5, "reset in the search");
    run_case("after a reset in the search", 5.0, -1.0, 36, 30, 0.0, 0.0, 0, 0.0, 0.0, 0);
    reset_after(12, "reset at a decision");
    run_case("after a reset at a decision", 5.0, -1.0, 36, 30, 9.0, 0.0, 1, 6.0, 0.0, 1);
    reset_after(30, "reset after done");

    // A start in the middle of a sequence begins it afresh
    set_script(-3.4, 12.6, 0.0, 0.0, 0.0, 0.0);
    for (int k = 0; k < COPIES; k++) plan(k);
    start_sequence("before a second start");
    for (int n = 1; n <= 7; n++) check_edge(n, "before a second start");
    run_case("a second start in the search", -3.4, 12.6, 28, 44, 0.0, -9.0, 1, 0.0, -6.0, 1);

    $display("sequence_clocks = %0d", sequence_edges[0]);
    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
