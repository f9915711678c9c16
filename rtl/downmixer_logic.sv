// The macro's logic, gain trim and self-test, on the tester's clock and reset

module downmixer_logic (
    input  logic       clk,
    input  logic       rst_n,

    // Gain trim
    input  logic       trim_start,
    input  logic       strobe,
    input  logic       above,
    output logic [4:0] trim,
    output logic       trim_done,

    // Self-test
    input  logic       test_start,
    input  logic       flag_i,
    input  logic       flag_q,
    output logic       selftest,
    output logic       couple,
    output logic [5:0] zero_i,
    output logic [5:0] zero_q,
    output logic       fail,
    output logic       test_done
);

  trim_sar trim_logic (
      .clk,
      .rst_n,
      .start(trim_start),
      .strobe,
      .above,
      .trim,
      .done (trim_done)
  );

  self_test test_logic (
      .clk,
      .rst_n,
      .start(test_start),
      .flag_i,
      .flag_q,
      .selftest,
      .couple,
      .zero_i,
      .zero_q,
      .fail,
      .done (test_done)
  );

endmodule
