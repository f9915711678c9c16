`timescale 1ps / 1fs

// Production trim on the model with the trim logic at the trim conditions, then the IF tone
// at the latched code with the corner's own parameters

module model_trim;

  localparam real RF_DBM = -40.0;

  real rf, rf_hz, lo_hz, if_out;
  logic clk, rst_n, start, strobe, above, done;
  logic [4:0] trim;
  logic [4:0] latched;
  string trim_parameters, parameters;
  real dbm;

  downmixer_model model (.rf, .rf_hz, .lo_hz, .trim, .if_out);
  production_tester #(.RF_DBM(RF_DBM)) tester (.rf, .rf_hz, .lo_hz, .clk, .start, .strobe, .above, .if_out);
  trim_sar trim_logic (.clk, .rst_n, .start, .strobe, .above, .trim, .done);

  initial begin
    if (!$value$plusargs("trim_parameters=%s", trim_parameters)) $fatal(1, "model_trim: give +trim_parameters=FILE");
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "model_trim: give +parameters=FILE");
    model.load(trim_parameters);

    // Reset released at 15 ns, as on transistors
    rst_n = 0;
    #15000;
    rst_n = 1;
    tester.trim();

    // done rises on the rising edge that takes the fifth strobe
    @(posedge clk);
    #1;
    if (done !== 1'b1) $fatal(1, "model_trim: done did not rise after the fifth strobe");
    latched = trim;

    model.load(parameters);
    @(posedge clk);
    tester.if_dbm(10000.0, dbm);
    if (trim !== latched || done !== 1'b1) $fatal(1, "model_trim: the code moved after done");

    $display("model_code = %0d", latched);
    $display("model_if_dbm = %.4f", dbm);
    $display("model_gain_db = %.4f", dbm - RF_DBM);
    $finish;
  end

endmodule
