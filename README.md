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

RESULTS_TABLE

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
