`timescale 1ps / 1ps

// Production trim of the logic in Icarus, with each above decision read from standard input.
// Clock, reset, start and strobe follow the transistor tester's timeline. Before each strobe the
// bench prints the code under test and waits for a line holding 1 (above target) or 0, and it
// prints the code and done whenever either changes, for the caller's checks.

module trim_steps;

  localparam time PERIOD_PS = 20000;
  localparam time RESET_PS = 15000;
  localparam time START_SAMPLE_PS = 40000;
  localparam time STEP_PS = 80000;
  // Two rising edges past the transistor trim's end, for the caller's check that the code holds
  localparam time END_PS = 490000;
  localparam int STEPS = 5;
  localparam int STANDARD_INPUT = 32'h8000_0000;

  logic clk, rst_n, start, strobe, above, done;
  logic [4:0] trim;
  int answer;
  int count;

  trim_sar trim_logic (.clk, .rst_n, .start, .strobe, .above, .trim, .done);

  initial $monitor("level %0t %b %b", $time, trim, done);

  // The clock rises at every multiple of the period. The first edge is deferred past the other
  // processes' start, so that it finds reset low.
  initial begin
    clk = 1'b0;
    #0 clk = 1'b1;
    forever begin
      #(PERIOD_PS / 2) clk = 1'b0;
      #(PERIOD_PS / 2) clk = 1'b1;
    end
  end

  // Inputs move half a period before the rising edge that takes them, as the tester's do
  initial begin
    rst_n = 1'b0;
    start = 1'b0;
    strobe = 1'b0;
    above = 1'b0;
    #(RESET_PS) rst_n = 1'b1;
    #(START_SAMPLE_PS - PERIOD_PS / 2 - $time) start = 1'b1;
    #(PERIOD_PS) start = 1'b0;

    for (int k = 0; k < STEPS; k++) begin
      #(START_SAMPLE_PS + (k + 1) * STEP_PS - PERIOD_PS / 2 - $time);
      $display("step %0d code %0d", k, trim);
      $fflush();
      count = $fscanf(STANDARD_INPUT, "%d", answer);
      if (count != 1 || (answer != 0 && answer != 1)) $fatal(1, "trim_steps: no answer of 0 or 1 at step %0d", k);
      above = answer[0];
      strobe = 1'b1;
      #(PERIOD_PS) strobe = 1'b0;
    end

    #(END_PS - $time);
    $display("end %0t", $time);
    $fflush();
    $finish;
  end

endmodule
