`timescale 1ps / 1fs

// Phase sweep of the self-test logic on the leak detector's real-number model, in Icarus

module selftest_sweep;

  localparam real PERIOD_PS = 20000.0;
  localparam real PHASE_STEP_DEG = 45.0;
  localparam int PHASES = 8;
  localparam real FAILING_DBM = -39.0;
  localparam real PASSING_DBM = -51.0;

  // The bisection starts from a bracket wide enough for any usable detector and stops at 0.1 dB
  localparam real LOWEST_DBM = -80.0;
  localparam real HIGHEST_DBM = -10.0;
  localparam real RESOLUTION_DB = 0.1;

  // A sequence longer than this many clocks has hung
  localparam int LONGEST_CLOCKS = 100;
  localparam real LIMIT_PS = 100.0e6;

  real leak_v, leak_deg, channel_i, channel_q;
  logic clk, rst_n, start, flag_i, flag_q, selftest, couple, fail, done;
  logic [5:0] zero_i, zero_q;

  leak_detector_model detector (.leak_v, .leak_deg, .selftest, .couple, .zero_i, .zero_q, .flag_i, .flag_q,
                                .channel_i, .channel_q);
  self_test test_logic (.clk, .rst_n, .start, .flag_i, .flag_q, .selftest, .couple, .zero_i, .zero_q, .fail,
                        .done);

  int failures = 0;
  int checks = 0;

  // Channel readings at code 32 with the coupling open, and at the zero codes with no leak
  real before_i, before_q, after_i, after_q;
  int found_i, found_q;
  bit offsets_read = 0;

  // Peak volts at the RF pin for a level in dBm, P = V^2 / (2 * 50 ohm)
  function automatic real peak_v(input real dbm);
    return $sqrt(2.0 * 50.0 * 1e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  always #(PERIOD_PS / 2) clk = ~clk;

  // One whole sequence, started on a falling edge as the tester does, and its verdict
  task automatic run_sequence(input real volts, input real degrees, output bit failed);
    int clocks;
    leak_v = volts;
    leak_deg = degrees;
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
    if (!(selftest === 1'b1 && couple === 1'b0 && zero_i == 6'd32 && zero_q == 6'd32))
      $fatal(1, "selftest_sweep: the sequence did not start");
    if (!offsets_read) begin
      before_i = channel_i;
      before_q = channel_q;
    end

    clocks = 0;
    while (done !== 1'b1) begin
      @(posedge clk);
      #1;
      if (++clocks > LONGEST_CLOCKS) $fatal(1, "selftest_sweep: no done within %0d clocks", LONGEST_CLOCKS);

      // With no leak the closed coupling adds nothing, so the zero's residual reads here
      if (couple === 1'b1 && volts == 0.0 && !offsets_read) begin
        after_i = channel_i;
        after_q = channel_q;
        found_i = zero_i;
        found_q = zero_q;
        offsets_read = 1;
      end
    end
    if (fail !== 1'b0 && fail !== 1'b1) $fatal(1, "selftest_sweep: fail is %b at done", fail);
    failed = fail;
  endtask

  task automatic expect_verdict(input real dbm, input bit has_leak, input real degrees, input bit must_fail);
    bit failed;
    run_sequence(has_leak ? peak_v(dbm) : 0.0, degrees, failed);
    checks++;
    if (failed != must_fail) begin
      failures++;
      if (has_leak)
        $display("FAIL %.0f degrees, %.1f dBm: expected %s, the self-test gave %s", degrees, dbm,
                 must_fail ? "fail" : "pass", failed ? "fail" : "pass");
      else
        $display("FAIL %.0f degrees, no leak: the self-test failed", degrees);
    end
  endtask

  // Lowest failing level at one phase, within the resolution
  task automatic trip_dbm(input real degrees, output real dbm);
    real low, high, middle;
    bit failed;
    low = LOWEST_DBM;
    high = HIGHEST_DBM;
    run_sequence(peak_v(low), degrees, failed);
    if (failed) $fatal(1, "selftest_sweep: the self-test fails at %.1f dBm and %.0f degrees", low, degrees);
    run_sequence(peak_v(high), degrees, failed);
    if (!failed) $fatal(1, "selftest_sweep: the self-test passes at %.1f dBm and %.0f degrees", high, degrees);
    while (high - low > RESOLUTION_DB) begin
      middle = 0.5 * (low + high);
      run_sequence(peak_v(middle), degrees, failed);
      if (failed) high = middle;
      else low = middle;
    end
    dbm = 0.5 * (low + high);
  endtask

  initial begin
    #(LIMIT_PS);
    $fatal(1, "selftest_sweep: no finish by %0.0f ns", LIMIT_PS / 1000.0);
  end

  initial begin
    string path;
    real degrees, dbm, lowest, highest;

    if (!$value$plusargs("parameters=%s", path)) $fatal(1, "selftest_sweep: no +parameters=FILE");
    detector.load(path);

    clk = 0;
    rst_n = 0;
    start = 0;
    leak_v = 0.0;
    leak_deg = 0.0;
    #15000;
    rst_n = 1;

    // At each phase of the leak the whole sequence runs at -39 dBm of fLO at the RF port, which
    // must fail, and at -51 dBm and with no leak, which must pass. The trip level follows.
    lowest = HIGHEST_DBM;
    highest = LOWEST_DBM;
    for (int p = 0; p < PHASES; p++) begin
      degrees = PHASE_STEP_DEG * p;
      expect_verdict(0.0, 0, degrees, 0);
      expect_verdict(FAILING_DBM, 1, degrees, 1);
      expect_verdict(PASSING_DBM, 1, degrees, 0);
      trip_dbm(degrees, dbm);
      $display("trip at %.0f degrees: %.2f dBm", degrees, dbm);
      if (dbm < lowest) lowest = dbm;
      if (dbm > highest) highest = dbm;
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $display("trip_lowest_dbm = %.3f", lowest);
    $display("trip_highest_dbm = %.3f", highest);
    $display("trip_spread_db = %.3f", highest - lowest);
    $display("offset_i_before_mv = %.4f", 1e3 * before_i);
    $display("offset_q_before_mv = %.4f", 1e3 * before_q);
    $display("offset_i_after_mv = %.4f", 1e3 * after_i);
    $display("offset_q_after_mv = %.4f", 1e3 * after_q);
    $display("zero_i_code = %0d", found_i);
    $display("zero_q_code = %0d", found_q);
    $finish;
  end

endmodule
