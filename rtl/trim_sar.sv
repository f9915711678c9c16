// Successive-approximation search for the 5-bit gain trim code of the mixer.
// A start pulse loads 10000 and puts bit 4 under test. Each strobe keeps the bit under test
// when the IF power is still above target and clears it otherwise, then sets the next lower bit.
// After the fifth strobe the code is held and done stays high until the next start or reset.

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       strobe,
    input  logic       above,
    output logic [4:0] trim,
    output logic       done
);

  // Bit under test, zero when idle
  logic [4:0] test_bit;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      trim     <= '0;
      test_bit <= '0;
      done     <= 1'b0;
    end else if (start) begin
      trim     <= 5'b10000;
      test_bit <= 5'b10000;
      done     <= 1'b0;
    end else if (strobe && test_bit != '0) begin
      trim     <= (above ? trim : trim & ~test_bit) | (test_bit >> 1);
      test_bit <= test_bit >> 1;
      done     <= test_bit[0];
    end
  end

endmodule
