`timescale 1ps / 1fs

// Production tester around the real-number model. It keeps the transistor tester's 50 MHz
// clock, moves start and strobe on falling edges and reads the IF power as its Fourier
// component over 10 ns before each strobe. Its steps are 40 ns, half the transistor tester's,
// since the model has no tail to settle.

module production_tester #(
    parameter real RF_HZ = 6.5e9,
    parameter real LO_HZ = 6.0e9,
    parameter real IF_HZ = 0.5e9,
    parameter real RF_DBM = -40.0,
    parameter real TARGET_DBM = -32.0,
    // Step of the RF samples and of the IF read
    parameter real SAMPLE_PS = 1.0
) (
    output real  rf,
    output real  rf_hz,
    output real  lo_hz,
    output logic clk,
    output logic start,
    output logic strobe,
    output logic above,
    input  real  if_out
);

  localparam real PI = 3.141592653589793;
  localparam real CLOCK_PS = 20000.0;
  localparam real DETECT_PS = 10000.0;
  localparam real LOAD_OHMS = 100.0;
  localparam int STEPS = 5;

  real amplitude;

  initial begin
    rf_hz = RF_HZ;
    lo_hz = LO_HZ;
    amplitude = $sqrt(100.0 * 1e-3 * 10.0 ** (RF_DBM / 10.0));
    clk = 0;
    start = 0;
    strobe = 0;
    above = 0;
  end

  // RF tone on the sample grid. Readers sample half a step later, when the model has settled.
  always begin
    rf = amplitude * $sin(2.0 * PI * rf_hz * $realtime * 1e-12);
    #(SAMPLE_PS);
  end

  always #(CLOCK_PS / 2) clk = ~clk;

  // Power of the IF tone in the differential load over a window of whole periods.
  // The task returns half a sample before the window ends, ahead of any clock edge there.
  task automatic if_dbm(input real window_ps, output real dbm);
    real in_phase, quadrature, angle, peak;
    int samples;
    samples = $rtoi(window_ps / SAMPLE_PS + 0.5);
    in_phase = 0.0;
    quadrature = 0.0;
    #(SAMPLE_PS / 2);
    for (int n = 0; n < samples; n++) begin
      if (n > 0) #(SAMPLE_PS);
      angle = 2.0 * PI * IF_HZ * ($realtime - SAMPLE_PS / 2) * 1e-12;
      in_phase += if_out * $cos(angle);
      quadrature += if_out * $sin(angle);
    end
    peak = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / samples;
    dbm = 10.0 * $log10(peak * peak / (2.0 * LOAD_OHMS) / 1e-3);
  endtask

  // Start pulse over one rising edge
  task automatic pulse_start();
    @(negedge clk);
    start = 1;
    @(negedge clk);
    start = 0;
  endtask

  // One search step. The code moves on a rising edge, the IF power is read over the half
  // cycle after the next rising edge, and the answer is strobed on the falling edge after that.
  task automatic step(output real dbm);
    @(posedge clk);
    if_dbm(DETECT_PS, dbm);
    @(negedge clk);
    above = dbm > TARGET_DBM;
    strobe = 1;
    @(negedge clk);
    strobe = 0;
  endtask

  // A strobe outside any search, over one rising edge, with the given answer
  task automatic stray_strobe(input logic answer);
    @(negedge clk);
    above = answer;
    strobe = 1;
    @(negedge clk);
    strobe = 0;
  endtask

  // The whole production trim after reset: start, then five steps
  task automatic trim();
    real dbm;
    pulse_start();
    repeat (STEPS) step(dbm);
  endtask

endmodule
