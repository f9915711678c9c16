`timescale 1ps / 1fs

// Reset of the trim logic from unknown inputs, in Icarus

module logic_reset;

  localparam int CASES = 2;
  localparam real HALF_PS = 10000.0;

  logic [CASES-1:0] clk, rst_n, start, strobe, above, done;
  logic [4:0] trim[CASES];

  int unknown_outputs = 0;
  int samples = 0;

  // One copy of the logic for each case, so that each starts from its own power-up state
  for (genvar k = 0; k < CASES; k++) begin : cases
    trim_sar trim_logic (.clk(clk[k]), .rst_n(rst_n[k]), .start(start[k]), .strobe(strobe[k]),
                         .above(above[k]), .trim(trim[k]), .done(done[k]));
  end

  // Count the output bits of one copy that are not 0 or 1
  task automatic sample(input int k, input string when);
    logic [5:0] outputs;
    int unknown;
    outputs = {trim[k], done[k]};
    unknown = 0;
    foreach (outputs[i]) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown++;
    samples++;
    if (unknown > 0) begin
      unknown_outputs += unknown;
      $display("FAIL case %0d, %s: trim %b and done %b", k, when, trim[k], done[k]);
    end
  endtask

  task automatic clock_cycle(input int k, input string when);
    clk[k] = 1;
    #(HALF_PS);
    sample(k, {when, ", clock high"});
    clk[k] = 0;
    #(HALF_PS);
    sample(k, {when, ", clock low"});
  endtask

  // Clock edges through the unknown level: 0 to unknown and unknown to 1 are both rising edges
  task automatic unknown_edges(input int k, input logic unknown, input string when);
    clk[k] = 0;
    #(HALF_PS);
    clk[k] = unknown;
    #(HALF_PS);
    sample(k, {when, ", clock from 0 to unknown"});
    clk[k] = 1;
    #(HALF_PS);
    sample(k, {when, ", clock from unknown to 1"});
    clk[k] = unknown;
    #(HALF_PS);
    sample(k, {when, ", clock from 1 to unknown"});
  endtask

  // Every input of copy k at the unknown level, X or Z. Outputs count from the moment rst_n falls.
  task automatic reset_case(input int k, input logic unknown);
    rst_n[k] = 1'bx;
    clk[k] = unknown;
    start[k] = unknown;
    strobe[k] = unknown;
    above[k] = unknown;
    #(4 * HALF_PS);

    // Reset with the clock stuck unknown
    rst_n[k] = 0;
    #1;
    sample(k, "at once after rst_n fell");
    #(2 * HALF_PS);
    sample(k, "in reset, clock stuck unknown");

    // Reset through clock edges, with start, strobe and above still unknown
    unknown_edges(k, unknown, "in reset");
    repeat (2) clock_cycle(k, "in reset");

    // A clock edge with start unknown may rightly begin a search, which Icarus would hide by
    // taking the else branch of an unknown if. So start goes low before the release, as the
    // tester holds it. strobe and above are read only while a bit is under test and stay unknown.
    clk[k] = unknown;
    start[k] = 0;
    #(HALF_PS);
    rst_n[k] = 1;
    #1;
    sample(k, "at once after rst_n rose, clock stuck unknown");
    #(2 * HALF_PS);
    sample(k, "after reset, clock stuck unknown");
    unknown_edges(k, unknown, "after reset");
    repeat (4) clock_cycle(k, "after reset");
  endtask

  initial begin
    // Both copies sit at power-up, with every input floating, until their case begins
    rst_n = 'z;
    clk = 'z;
    start = 'z;
    strobe = 'z;
    above = 'z;

    reset_case(0, 1'bx);
    reset_case(1, 1'bz);

    $display("samples taken: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
