`timescale 1ps / 1ps

// ivlng maps the d_cosim port lists onto these vectors MSB first.
// inputs = {clk, rst_n, start, flag_i, flag_q}
// outputs = {selftest, couple, zero_i[5:0], zero_q[5:0], fail, done}

module selftest_cosim (
    input  wire [4:0]  inputs,
    output wire [15:0] outputs
);

  self_test test_logic (
      .clk     (inputs[4]),
      .rst_n   (inputs[3]),
      .start   (inputs[2]),
      .flag_i  (inputs[1]),
      .flag_q  (inputs[0]),
      .selftest(outputs[15]),
      .couple  (outputs[14]),
      .zero_i  (outputs[13:8]),
      .zero_q  (outputs[7:2]),
      .fail    (outputs[1]),
      .done    (outputs[0])
  );

endmodule
