# blanketband_downmixer

blanketband_downmixer is a down-conversion mixer macro on IHP SG13G2 for the
ultra-wideband receiver of a wearable patient monitor. It converts 3.1 to
10.6 GHz RF to a 500 MHz IF at a trimmed conversion gain of 8.0 dB, on a 2.25 to
2.75 V supply from -20 to 85 C. Two identical double-balanced npn13G2 Gilbert
cells tap a lumped RF line and a pair of lumped LO lines, which absorb the
cells' input capacitance (the distributed technique), and sum their IF currents
on shared rppd loads. A 5-bit DAC trims the cells' tail current, emitter
followers drive the IF load, and a small SystemVerilog block runs the
production trim.

Conversion gain is the power delivered into the 100 ohm differential IF load
over the power available from the 50 ohm RF source. The LO is always low-side,
0.5 GHz below the RF.

## Block diagram

```
   RF (50 ohm)                         LOP, LON (100 ohm differential)
      |                                       |
   rf_line  L/2 - tap1 - L - tap2 - L/2 - 50R to VBIAS      lo_line x2, 50R to VLOB
      | tap1, tap2                            | tap1, tap2
   +--+---------------------------------------+--------------------------+
   | mixer_core: gilbert_cell A and B, loads RL with CL, QREF, VBIAS cap |
   +--------------------------+---------------------------+--------------+
                              | IFP_C, IFN_C              | VBIAS (IREF)
                          if_buffer                   trim_dac (T[4:0])
                              | IFP, IFN                  |
               100 ohm differential, 1 pF each side      bias (IBIAS, PTAT)
                                                          |
                                              trim_sar (1.2 V logic, d_cosim)
```

| Block | Source | Content |
|---|---|---|
| gilbert_cell | xschem/gilbert_cell.sch | RF pair Q1 (two Nx = 10) and its AC-ground twin Q2 with rppd degeneration, quad Q3 to Q6 |
| mixer_core | xschem/mixer_core.sch | two cells, shared loads with their 1 pF IF low-pass, tail mirror QREF, VBIAS decoupling |
| rf_line, lo_line | xschem/rf_line.sch, lo_line.sch | 5 pF DC block, two constant-k sections with half-sections, tap padding, 50 ohm termination |
| line_inductor | spice/line_inductor.spice | lumped L with series R for a Q of 10 at 6 GHz, the only ideal element |
| bias | xschem/bias.sch | IBIAS master, PMOS turnaround into IREF, VLOB generator, NMOS reference for the sinks |
| trim_dac | xschem/trim_dac.sch | 31 unit HBT mirrors in binary groups, each group switched by an lv NMOS |
| if_buffer | xschem/if_buffer.sch | two emitter followers with degenerated hv NMOS sinks |
| downmixer | xschem/downmixer.sch | the macro |
| trim_sar | rtl/trim_sar.sv | successive-approximation search and code latch |

## Results

All figures below come from `signoff run signoff/downmixer.toml` on the
schematic netlists (the drawn core does not exist yet, so no figure is from an
extracted layout). The typical corner is tt, 2.5 V and 27 C; slow is ss, 2.25 V,
-20 C with wcs resistors, capacitors and HBTs; fast is ff, 2.75 V, 85 C with bcs.
Rows with `at` conditions run at those supplies and temperatures on each
process.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| function_tt | 7.0 to 9.0 dB | 7.953 dB (code 17) | typical only | system |
| function | 7.0 to 9.0 dB | 7.953 dB | 7.953 to 8.055 dB | system |
| gain_6g5 | 7.0 to 9.0 dB | 7.997 dB | 7.997 to 8.108 dB | trimmed |
| flat_3g1 | -1.5 to 1.5 dB | 0.019 dB | -0.304 to 0.355 dB | trimmed |
| flat_4g5 | -1.5 to 1.5 dB | 0.027 dB | -0.174 to 0.243 dB | trimmed |
| flat_8g5 | -1.5 to 1.5 dB | -0.210 dB | -0.360 to 0.006 dB | trimmed |
| flat_10g6 | -1.5 to 1.5 dB | 0.193 dB | -0.031 to 0.415 dB | trimmed |
| s11 | at most -7 dB | -14.37 dB | worst -12.19 dB (slow) | s11 |
| lo_rf_isolation | at least 35 dB | 111.6 dB | worst 104.8 dB (slow) | isolation |
| lo_rf_isolation_mismatch | at least 35 dB | 63.46 dB worst of 5 samples | typical only | isolation |
| trim_code | at most 1 LSB | slow and fast only | 0 (slow), 1 (fast) | trim |
| trim_code_mismatch | at most 1 LSB | 1, 0, 0 over 3 samples | typical only | trim |
| power | at most 53 mW | 38.72 mW of VDD power (code 17) | typical only | power |
| active_cold | at most 0.3 V | 0.149 V | worst 0.160 V (slow) | headroom |
| vce_high | at most 1.5 V | 1.436 V (85 C) | worst 1.459 V (slow, 85 C) | headroom |
| stability_if_buffer | at most 3 dB | 0.004 dB | worst 0.005 dB (slow) | stability |
| nf_dsb_6g5 (stretch) | at most 11 dB | 7.82 dB | worst 8.86 dB (slow) | noise |
| iip3_10g6, model_agreement | | open | | model, not built yet |
| logic_bench, logic_bench_checks, logic_reset | | open | | not built yet |
| route_violations and the four slack rows | | open | | flow, not built yet |

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
noise bench runs `.noise` at 6.5 GHz with the quad held fully switched by DC
pushed into the LO taps, and converts that frozen figure to a DSB figure with
the hard-switching factor of pi^2/8 (0.91 dB).

The power row's figure is the VDD power of the macro at the typical corner
after the trim, with the LO on, taken from a transient. The trim logic runs in
d_cosim, so its VDDD power is not simulated and is not in this figure.

The trimmed bench also reads the untrimmed gain at 6.5 GHz at three codes, in the
same run. 8.0 dB lies between codes 0 and 31 at every process.

| Corner | Code 0 | Code 16 | Code 31 | Trimmed code |
|---|---|---|---|---|
| tt | 9.835 dB | 8.129 dB | 5.682 dB | 17 |
| slow | 8.876 dB | 7.162 dB | 4.647 dB | 8 |
| fast | 10.66 dB | 8.949 dB | 6.52 dB | 22 |

VDD power at code 0 is 49.4 mW at typical. The IF power settles within
0.02 dB of its final value 12 ns (typical, fast) to 20 ns (slow) after a 0 to
16 code step, inside the 40 ns trim step. The whole run took 46 CPU-minutes,
7.6 minutes on 8 cores.

Items that are not built yet, and the reason for each, are in signoff/pending.

## Tools

The project needs `signoff`, the sign-off command of this workplace, which
judges every row of the specification from the project's own benches. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending with its reason.

Besides signoff, the flow uses ngspice 45 with its XSPICE d_cosim and Icarus
Verilog, xschem for the netlists, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make,
Python 3 with numpy and pytest.

## Commands

Run the whole mixer at the typical corner (trim by the logic, then the IF tone
and gain):

    make typical

Run the tests:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/, as CI does
after the tests.

## Trim

The tester applies -40 dBm at 6.5 GHz with the LO at 6.0 GHz and pulses start.
The logic sets code 16. For each of five steps of two clock cycles (40 ns at
50 MHz) the tester waits for the tail to settle, reads the IF power against
-32.0 dBm over five IF periods, and returns above with a one-cycle strobe on the
falling clock edge. The logic keeps the bit under test while the IF power is
above target, clears it otherwise, and sets the next bit. After the fifth strobe
it latches the code and raises done. Trim is set once per process at 27 C and
2.5 V, and gain falls as the code rises.
