`timescale 1ps / 1fs

// Two-tone test of the model at 10.6 GHz. Tones at 10.55 and 10.6 GHz with the LO at
// 10.1 GHz give IF tones at 450 and 500 MHz and third-order products at 400 and 550 MHz,
// all whole periods of the 20 ns window. The model reads its gain at 10.6 GHz for both.

module two_tone;

  localparam real PI = 3.141592653589793;
  localparam real SAMPLE_PS = 1.0;
  localparam int SAMPLES = 20000;
  localparam real LOAD_OHMS = 100.0;
  localparam real LOW_HZ = 10.55e9;
  localparam real HIGH_HZ = 10.6e9;
  localparam real LO_HZ = 10.1e9;

  real rf, rf_hz, lo_hz, if_out;
  logic [4:0] trim;
  string parameters;
  int code;
  real tone_dbm, amplitude, seconds;
  real bins_hz[4] = '{0.40e9, 0.45e9, 0.50e9, 0.55e9};
  real in_phase[4], quadrature[4];

  downmixer_model model (.rf, .rf_hz, .lo_hz, .trim, .if_out);

  function automatic real dbm_of(input int k);
    real peak;
    peak = 2.0 * $sqrt(in_phase[k] * in_phase[k] + quadrature[k] * quadrature[k]) / SAMPLES;
    return 10.0 * $log10(peak * peak / (2.0 * LOAD_OHMS) / 1e-3);
  endfunction

  initial begin
    if (!$value$plusargs("parameters=%s", parameters)) $fatal(1, "two_tone: give +parameters=FILE");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 31) $fatal(1, "two_tone: give +code=N, 0 to 31");
    if (!$value$plusargs("tone_dbm=%f", tone_dbm)) $fatal(1, "two_tone: give +tone_dbm=P");
    model.load(parameters);

    trim = code[4:0];
    rf_hz = HIGH_HZ;
    lo_hz = LO_HZ;
    amplitude = $sqrt(100.0 * 1e-3 * 10.0 ** (tone_dbm / 10.0));
    for (int k = 0; k < 4; k++) begin
      in_phase[k] = 0.0;
      quadrature[k] = 0.0;
    end

    // Drive on the grid, read half a step later
    for (int n = 0; n < SAMPLES; n++) begin
      seconds = n * SAMPLE_PS * 1e-12;
      rf = amplitude * ($sin(2.0 * PI * LOW_HZ * seconds) + $sin(2.0 * PI * HIGH_HZ * seconds));
      #(SAMPLE_PS / 2);
      for (int k = 0; k < 4; k++) begin
        in_phase[k] += if_out * $cos(2.0 * PI * bins_hz[k] * seconds);
        quadrature[k] += if_out * $sin(2.0 * PI * bins_hz[k] * seconds);
      end
      #(SAMPLE_PS / 2);
    end

    $display("tone_dbm = %.4f", tone_dbm);
    $display("low_product_dbm = %.4f", dbm_of(0));
    $display("low_fundamental_dbm = %.4f", dbm_of(1));
    $display("high_fundamental_dbm = %.4f", dbm_of(2));
    $display("high_product_dbm = %.4f", dbm_of(3));
    $finish;
  end

endmodule
