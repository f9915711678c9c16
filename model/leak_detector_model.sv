`timescale 1ps / 1fs

// Real-number model of the LO-leakage detector for the self-test's phase sweep

module leak_detector_model (
    input  real        leak_v,
    input  real        leak_deg,
    input  logic       selftest,
    input  logic       couple,
    input  logic [5:0] zero_i,
    input  logic [5:0] zero_q,
    output logic       flag_i,
    output logic       flag_q,
    output real        channel_i,
    output real        channel_q
);

  localparam real PI = 3.141592653589793;
  localparam int CHANNELS = 2;
  localparam int KEYS = 4;

  // Parameters of each channel, from load(), in the order of key_name
  real values[CHANNELS][KEYS];
  bit  given[CHANNELS][KEYS];
  int  loads = 0;

  function automatic string channel_name(input int channel);
    return channel == 0 ? "i" : "q";
  endfunction

  function automatic string key_name(input int key);
    case (key)
      0: return "gain_v_per_v";
      1: return "phase_deg";
      2: return "offset_v";
      default: return "lsb_v";
    endcase
  endfunction

  // The parameter file holds '#' comments and lines 'KEY CHANNEL VALUE', with KEY one of
  // gain_v_per_v, phase_deg, offset_v and lsb_v and CHANNEL i or q. Every pair must be given once.
  task automatic load(input string path);
    int file, channel, key;
    string line, word, name, rest;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "leak_detector_model: cannot open %s", path);
    foreach (given[c, k]) given[c][k] = 0;

    while ($fgets(line, file) > 0) begin
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#") continue;

      // A fourth word means a garbled line
      rest = "";
      if ($sscanf(line, "%s %s %f %s", word, name, value, rest) != 3)
        $fatal(1, "leak_detector_model: bad line in %s: %s", path, line);
      key = -1;
      for (int k = 0; k < KEYS; k++) if (word == key_name(k)) key = k;
      channel = -1;
      for (int c = 0; c < CHANNELS; c++) if (name == channel_name(c)) channel = c;
      if (key < 0 || channel < 0) $fatal(1, "leak_detector_model: unknown line in %s: %s", path, line);
      if (value != value || value - value != 0.0)
        $fatal(1, "leak_detector_model: %s gives %s %s as %f", path, word, name, value);
      if (given[channel][key]) $fatal(1, "leak_detector_model: %s gives %s %s twice", path, word, name);
      values[channel][key] = value;
      given[channel][key] = 1;
    end
    $fclose(file);

    foreach (given[c, k])
      if (!given[c][k]) $fatal(1, "leak_detector_model: %s lacks %s %s", path, key_name(k), channel_name(c));
    for (int c = 0; c < CHANNELS; c++)
      if (values[c][3] <= 0.0) $fatal(1, "leak_detector_model: lsb_v %s in %s must be positive", channel_name(c), path);
    loads++;
  endtask

  // DC differential output of one channel at the comparator's inputs, in volts:
  //
  //   gain * leak_v * cos(leak_deg - phase) + offset - (code - 32) * lsb
  //
  // with the first term only while the coupling is closed. leak_v is the peak of the fLO voltage
  // at the RF pin, and gain the channel's output for each volt of it at the channel's own phase.
  // offset is the reading at code 32 with the coupling open and the LO running. Both outputs are
  // 0 V while selftest is low.
  function automatic real reading(input int channel, input int code);
    real leak;
    leak = couple ? values[channel][0] * leak_v * $cos((leak_deg - values[channel][1]) * PI / 180.0) : 0.0;
    return leak + values[channel][2] - (real'(code) - 32.0) * values[channel][3];
  endfunction

  always @(leak_v, leak_deg, selftest, couple, zero_i, zero_q, loads) begin
    // Icarus's $isunknown reads some known concatenations as unknown, so an XOR reduction finds
    // an unknown bit instead
    if (loads == 0 || (^{selftest, couple, zero_i, zero_q}) === 1'bx) begin
      channel_i = 0.0;
      channel_q = 0.0;
      flag_i = selftest === 1'b0 ? 1'b0 : 1'bx;
      flag_q = flag_i;
    end else if (!selftest) begin
      channel_i = 0.0;
      channel_q = 0.0;
      flag_i = 1'b0;
      flag_q = 1'b0;
    end else begin
      channel_i = reading(0, zero_i);
      channel_q = reading(1, zero_q);
      flag_i = channel_i > 0.0;
      flag_q = channel_q > 0.0;
    end
  end

endmodule
