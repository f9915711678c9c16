// Sequence of the LO-leakage self-test, which screens for a leak of fLO out of the RF port.
// A start pulse powers the detector and, after it settles, zeroes both channels at once by a
// 6-bit successive-approximation search of their offset DACs with the coupling open, as in
// trim_sar. The coupling then closes, and a channel fails when its flag is 1 at its zero code
// plus TRIP, or 0 at its zero code plus 1 minus TRIP. At the end the detector is off, the codes
// are back at the zero, and fail and done hold until the next start or reset.

module self_test #(
    // Trip in LSBs of the offset DAC
    parameter int TRIP = 8,
    // Clocks for each step, each at least 1
    parameter int ENABLE_CYCLES = 3,
    parameter int STEP_CYCLES = 1,
    parameter int COUPLE_CYCLES = 1,
    parameter int DECIDE_CYCLES = 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       flag_i,
    input  logic       flag_q,
    output logic       selftest,
    output logic       couple,
    output logic [5:0] zero_i,
    output logic [5:0] zero_q,
    output logic       fail,
    output logic       done
);

  function automatic int longest_step();
    int longest = ENABLE_CYCLES;
    if (STEP_CYCLES > longest) longest = STEP_CYCLES;
    if (COUPLE_CYCLES > longest) longest = COUPLE_CYCLES;
    if (DECIDE_CYCLES > longest) longest = DECIDE_CYCLES;
    return longest;
  endfunction

  localparam int COUNT_WIDTH = $clog2(longest_step() + 1);

  if (TRIP < 0 || TRIP > 63 || ENABLE_CYCLES < 1 || STEP_CYCLES < 1 || COUPLE_CYCLES < 1 || DECIDE_CYCLES < 1)
    $error("self_test: TRIP must be 0 to 63 and every step at least one clock");

  typedef enum logic [2:0] {
    IDLE,
    ENABLE,
    SEARCH,
    COUPLING,
    DECIDE_HIGH,
    DECIDE_LOW
  } step_t;

  step_t step;

  // Clocks left in the step, less one
  logic [COUNT_WIDTH-1:0] count;

  // Bit under test
  logic [5:0] test_bit;

  // Zero codes, kept while the outputs move to the decision codes
  logic [5:0] found_i, found_q;

  // A flag of 1 at the high code
  logic high_failed;

  // Decision codes, clamped to the DAC's range
  function automatic logic [5:0] above_zero(input logic [5:0] code);
    return (int'(code) + TRIP > 63) ? 6'd63 : 6'(int'(code) + TRIP);
  endfunction

  // The channel reads zero between its zero code and the code above, so the low decision code
  // sits TRIP below the code above, and the trip is TRIP - 1/2 LSB either way.
  function automatic logic [5:0] below_zero(input logic [5:0] code);
    return (int'(code) + 1 < TRIP) ? 6'd0 : 6'(int'(code) + 1 - TRIP);
  endfunction

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step        <= IDLE;
      count       <= '0;
      test_bit    <= '0;
      found_i     <= '0;
      found_q     <= '0;
      high_failed <= 1'b0;
      selftest    <= 1'b0;
      couple      <= 1'b0;
      zero_i      <= '0;
      zero_q      <= '0;
      fail        <= 1'b0;
      done        <= 1'b0;
    end else if (start) begin
      step        <= ENABLE;
      count       <= COUNT_WIDTH'(ENABLE_CYCLES - 1);
      test_bit    <= 6'b100000;
      high_failed <= 1'b0;
      selftest    <= 1'b1;
      couple      <= 1'b0;
      zero_i      <= 6'b100000;
      zero_q      <= 6'b100000;
      fail        <= 1'b0;
      done        <= 1'b0;
    end else if (step != IDLE && count != '0) begin
      count <= count - 1'b1;
    end else begin
      case (step)
        ENABLE: begin
          step  <= SEARCH;
          count <= COUNT_WIDTH'(STEP_CYCLES - 1);
        end

        // Keep the bit under test while the channel still reads above zero
        SEARCH: begin
          zero_i   <= (flag_i ? zero_i : zero_i & ~test_bit) | (test_bit >> 1);
          zero_q   <= (flag_q ? zero_q : zero_q & ~test_bit) | (test_bit >> 1);
          test_bit <= test_bit >> 1;
          if (test_bit[0]) begin
            found_i <= flag_i ? zero_i : zero_i & ~test_bit;
            found_q <= flag_q ? zero_q : zero_q & ~test_bit;
            step    <= COUPLING;
            count   <= COUNT_WIDTH'(COUPLE_CYCLES - 1);
            couple  <= 1'b1;
          end else begin
            count <= COUNT_WIDTH'(STEP_CYCLES - 1);
          end
        end

        COUPLING: begin
          zero_i <= above_zero(found_i);
          zero_q <= above_zero(found_q);
          step   <= DECIDE_HIGH;
          count  <= COUNT_WIDTH'(DECIDE_CYCLES - 1);
        end

        DECIDE_HIGH: begin
          high_failed <= flag_i | flag_q;
          zero_i      <= below_zero(found_i);
          zero_q      <= below_zero(found_q);
          step        <= DECIDE_LOW;
          count       <= COUNT_WIDTH'(DECIDE_CYCLES - 1);
        end

        DECIDE_LOW: begin
          fail     <= high_failed | !flag_i | !flag_q;
          done     <= 1'b1;
          selftest <= 1'b0;
          couple   <= 1'b0;
          zero_i   <= found_i;
          zero_q   <= found_q;
          step     <= IDLE;
        end

        default: step <= IDLE;
      endcase
    end
  end

endmodule
