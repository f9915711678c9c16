`timescale 1ps / 1fs

// Real-number model of the downmixer for long sweeps and for the trim logic's bench.
// The RF input is the wave on the 50 ohm port, so a tone of peak A carries A*A/100 W of
// available power, and the output is the differential IF voltage on the 100 ohm load:
//
//   if_out = 2 * sqrt(2 * G) * (rf - cubic * rf^3) * cos(2 pi lo_hz t)
//
// G is the power gain 10^(gain_db/10), interpolated from the table at (rf_hz, trim), and
// cubic (1/V^2) comes from a compression sweep. The factor 2 undoes the 1/2 of the mixing
// product, and sqrt(2 G) turns the power gain from 50 ohm into 100 ohm into a voltage ratio.
// The product at rf_hz + lo_hz is left in, because the macro's IF load filters it and the
// model has no such pole. Readers take the IF tone by its Fourier component.

module downmixer_model (
    input  real        rf,
    input  real        rf_hz,
    input  real        lo_hz,
    input  logic [4:0] trim,
    output real        if_out
);

  localparam int MAX_FREQUENCIES = 8;
  localparam int MAX_CODES = 32;
  localparam real PI = 3.141592653589793;

  // Parameters, from load()
  int  frequency_count = 0;
  int  code_count = 0;
  real frequencies_hz[MAX_FREQUENCIES];
  int  codes[MAX_CODES];
  real gains_db[MAX_FREQUENCIES][MAX_CODES];
  bit  given[MAX_FREQUENCIES][MAX_CODES];
  real cubic = 0.0;
  bit  loaded = 0;

  // The parameter file holds '#' comments, one line 'cubic_per_v2 C' and lines 'gain_db HZ CODE DB'.
  // Frequencies and codes are collected from the gain lines, and every pair must be given.
  task automatic load(input string path);
    int file, items, code, f, c, i;
    string line, word;
    real frequency, gain, value;
    bit cubic_seen = 0;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "downmixer_model: cannot open %s", path);
    frequency_count = 0;
    code_count = 0;
    for (f = 0; f < MAX_FREQUENCIES; f++)
      for (c = 0; c < MAX_CODES; c++) given[f][c] = 0;

    while ($fgets(line, file) > 0) begin
      items = $sscanf(line, "%s", word);
      if (items < 1 || word.substr(0, 0) == "#") continue;

      if (word == "cubic_per_v2") begin
        if ($sscanf(line, "%s %f", word, value) != 2) $fatal(1, "downmixer_model: bad line in %s: %s", path, line);
        cubic = value;
        cubic_seen = 1;
      end else if (word == "gain_db") begin
        if ($sscanf(line, "%s %f %d %f", word, frequency, code, gain) != 4)
          $fatal(1, "downmixer_model: bad line in %s: %s", path, line);
        f = index_of_frequency(frequency);
        c = index_of_code(code);
        if (given[f][c]) $fatal(1, "downmixer_model: %s gives %g Hz code %0d twice", path, frequency, code);
        gains_db[f][c] = gain;
        given[f][c] = 1;
      end else begin
        $fatal(1, "downmixer_model: unknown line in %s: %s", path, line);
      end
    end
    $fclose(file);

    if (!cubic_seen) $fatal(1, "downmixer_model: %s has no cubic_per_v2", path);
    if (frequency_count < 1 || code_count < 2) $fatal(1, "downmixer_model: %s needs a frequency and two codes", path);
    for (i = 1; i < frequency_count; i++)
      if (frequencies_hz[i] <= frequencies_hz[i-1]) $fatal(1, "downmixer_model: frequencies in %s must rise", path);
    for (i = 1; i < code_count; i++)
      if (codes[i] <= codes[i-1]) $fatal(1, "downmixer_model: codes in %s must rise", path);
    if (codes[0] != 0 || codes[code_count-1] != 31) $fatal(1, "downmixer_model: codes in %s must span 0 to 31", path);
    for (f = 0; f < frequency_count; f++)
      for (c = 0; c < code_count; c++)
        if (!given[f][c]) $fatal(1, "downmixer_model: %s lacks %g Hz code %0d", path, frequencies_hz[f], codes[c]);
    loaded = 1;
  endtask

  function automatic int index_of_frequency(input real frequency);
    for (int i = 0; i < frequency_count; i++)
      if (frequencies_hz[i] == frequency) return i;
    if (frequency_count == MAX_FREQUENCIES) $fatal(1, "downmixer_model: more than %0d frequencies", MAX_FREQUENCIES);
    frequencies_hz[frequency_count] = frequency;
    frequency_count++;
    return frequency_count - 1;
  endfunction

  function automatic int index_of_code(input int code);
    if (code < 0 || code > 31) $fatal(1, "downmixer_model: code %0d is outside 0 to 31", code);
    for (int i = 0; i < code_count; i++)
      if (codes[i] == code) return i;
    codes[code_count] = code;
    code_count++;
    return code_count - 1;
  endfunction

  // Bilinear interpolation of the table in frequency and code. A table of one frequency
  // serves that frequency alone.
  function automatic real gain_db_at(input real frequency, input int code);
    int f, c;
    real u, v, low, high;
    if (!loaded) $fatal(1, "downmixer_model: no parameters loaded");
    if (frequency < frequencies_hz[0] || frequency > frequencies_hz[frequency_count-1])
      $fatal(1, "downmixer_model: %g Hz is outside the table", frequency);

    f = 0;
    while (f < frequency_count - 2 && frequency > frequencies_hz[f+1]) f++;
    c = 0;
    while (c < code_count - 2 && code > codes[c+1]) c++;
    v = real'(code - codes[c]) / real'(codes[c+1] - codes[c]);
    if (frequency_count == 1) return gains_db[0][c] + v * (gains_db[0][c+1] - gains_db[0][c]);

    u = (frequency - frequencies_hz[f]) / (frequencies_hz[f+1] - frequencies_hz[f]);
    low = gains_db[f][c] + u * (gains_db[f+1][c] - gains_db[f][c]);
    high = gains_db[f][c+1] + u * (gains_db[f+1][c+1] - gains_db[f][c+1]);
    return low + v * (high - low);
  endfunction

  // The output follows every change of the inputs, so a bench drives rf at a fixed step.
  always @(rf, rf_hz, lo_hz, trim) begin
    real voltage_gain, seconds;
    if (loaded && !$isunknown(trim)) begin
      voltage_gain = $sqrt(2.0) * 10.0 ** (gain_db_at(rf_hz, trim) / 20.0);
      seconds = $realtime * 1e-12;
      if_out = 2.0 * voltage_gain * (rf - cubic * rf * rf * rf) * $cos(2.0 * PI * lo_hz * seconds);
    end else begin
      if_out = 0.0;
    end
  end

endmodule
