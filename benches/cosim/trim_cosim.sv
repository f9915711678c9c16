`timescale 1ps / 1ps

// ivlng maps the d_cosim port lists onto these vectors MSB first.
// inputs = {clk, rst_n, start, strobe, above}, outputs = {trim[4:0], done}

module trim_cosim (
    input  wire [4:0] inputs,
    output wire [5:0] outputs
);

  trim_sar trim_logic (
      .clk   (inputs[4]),
      .rst_n (inputs[3]),
      .start (inputs[2]),
      .strobe(inputs[1]),
      .above (inputs[0]),
      .trim  (outputs[5:1]),
      .done  (outputs[0])
  );

endmodule
