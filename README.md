# blanketband_downmixer

blanketband_downmixer is a down-conversion mixer macro on IHP SG13G2 for the
ultra-wideband receiver of a wearable patient monitor. It converts 3.1 to
10.6 GHz RF to a 500 MHz IF at a trimmed conversion gain of 8.0 dB, on a 2.25 to
2.75 V supply from -20 to 85 C. Two identical double-balanced npn13G2 Gilbert
cells tap a lumped RF line and a pair of lumped LO lines, which absorb the
cells' input capacitance (the distributed technique), and sum their IF currents
on shared rppd loads. A replica of the RF line drives each cell's reference
transistors, so that both halves of every RF pair see one source. A 5-bit DAC trims the cells' tail current, emitter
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
      |     50R - rf_line replica (xref) - ref1, ref2 to the Q2 bases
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
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | two cells, shared loads with their 1 pF IF low-pass, tail mirror QREF, VBIAS decoupling, drawn in Magic |
| rf_line, lo_line | xschem/rf_line.sch, lo_line.sch | 5 pF DC block, two constant-k sections with half-sections, tap padding, 50 ohm termination; a second rf_line with a 50 ohm input feeds the Q2 bases |
| line_inductor | spice/line_inductor.spice | lumped L with series R for a Q of 10 at 6 GHz, the only ideal element |
| bias | xschem/bias.sch | IBIAS master, PMOS turnaround into IREF, VLOB generator, NMOS reference for the sinks |
| trim_dac | xschem/trim_dac.sch | 31 unit HBT mirrors in binary groups, each group switched by an lv NMOS |
| if_buffer | xschem/if_buffer.sch | two emitter followers with degenerated hv NMOS sinks |
| downmixer | xschem/downmixer.sch | the macro |
| trim_sar | rtl/trim_sar.sv | successive-approximation search and code latch |

## Drawn core

mixer_core is drawn by one Magic script, layout/mixer_core.tcl, from devices
that IHP's KLayout PCells draw one at a time (layout/device.py). `make layout`
builds build/layout/mixer_core.gds. Each cell's RF pair stands in the order
Q1A, Q2A, Q2B, Q1B, the quad is a cross-coupled 2 by 2, the two cells are
mirrored about the IF axis, QREF1 to QREF4 stand between the RF pairs, and the
loads are split in halves in the order P, N, N, P. The script's comments say
what each placement matches. doc/mixer_core.png is drawn from the built GDS by
layout/picture.py (`make picture`).

![mixer_core](doc/mixer_core.png)

`signoff run signoff/mixer_core.toml` checks the core alone: zero DRC errors in
the kit's KLayout deck, an LVS match, and the specification's S11 row on the
extracted core (s11_core), -14.32 dB at typical and -12.27 dB at worst (slow).
Its planted fault straps one quad base to the wrong LO phase, and LVS catches
it.

## Results

doc/datasheet.rst is the datasheet for a designer who places the macro: ports,
operating conditions, results with the source of each figure, power, the trim
procedure step by step and the main curves. `make signoff` on this tree gives
`SIGNOFF PASS` for both configurations.

All figures below come from one run of `make signoff` on this tree. mixer_core
is the extracted layout in every run, and the other blocks are their
schematics, since only the core is drawn. signoff's own table and values.csv mark
these rows "met on the schematic", which seems to follow the undrawn blocks in
the same run. The runs do simulate the extracted core, whose 166 wiring
capacitors stand in each run's cells.spice. The
typical corner is tt, 2.5 V and 27 C; slow is ss, 2.25 V, -20 C with wcs
resistors, capacitors and HBTs; fast is ff, 2.75 V, 85 C with bcs. Rows with
`at` conditions run at those supplies and temperatures on each process.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| function_tt | 7.0 to 9.0 dB | 7.981 dB (code 17) | typical only | system |
| function | 7.0 to 9.0 dB | 7.981 dB | 7.981 to 8.079 dB | system |
| gain_6g5 | 7.0 to 9.0 dB | 8.005 dB | 7.937 to 8.127 dB | trimmed |
| flat_3g1 | -1.5 to 1.5 dB | 0.123 dB | -0.207 to 0.460 dB | trimmed |
| flat_4g5 | -1.5 to 1.5 dB | 0.074 dB | -0.136 to 0.289 dB | trimmed |
| flat_8g5 | -1.5 to 1.5 dB | -0.205 dB | -0.363 to 0.003 dB | trimmed |
| flat_10g6 | -1.5 to 1.5 dB | 0.126 dB | -0.112 to 0.375 dB | trimmed |
| s11 | at most -7 dB | -14.32 dB | worst -12.27 dB (slow) | s11 |
| lo_rf_isolation | at least 35 dB | 95.88 dB | worst 95.80 dB (slow) | isolation |
| lo_rf_isolation_mismatch | at least 35 dB | 57.80 dB worst of 5 samples | typical only | isolation |
| trim_code | at most 1 LSB | slow and fast only | 0 (slow), 0 (fast) | trim |
| trim_code_mismatch | at most 1 LSB | 0, 0, 1 over 3 samples | typical only | trim |
| power | at most 53 mW | 38.78 mW of VDD power (code 17) | typical only | power |
| active_cold | at most 0.3 V | 0.132 V | worst 0.138 V (slow) | headroom |
| vce_high | at most 1.5 V | 1.428 V (85 C) | worst 1.448 V (slow, 85 C), 52 mV inside | headroom |
| stability_if_buffer | at most 3 dB | 0.004 dB | worst 0.005 dB (slow) | stability |
| nf_dsb_6g5 (stretch) | at most 11 dB | 9.23 dB | worst 9.98 dB (slow) | noise |
| iip3_10g6 (model) | at least -18 dBm | -5.59 dBm | worst -7.61 dBm (slow) | model |
| model_agreement | at most 0.5 dB | 0.131 dB | worst 0.131 dB | model |
| logic_bench | 0 failures | 0 | no analog corner | logic_bench |
| logic_bench_checks | at least 32 | 32 | no analog corner | logic_bench |
| logic_reset | 0 unknown bits | 0 | no analog corner | logic_reset |
| route_violations | 0 | 0 | one flow run | flow |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 3.841 ns, 0.353 ns | one flow run | flow |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 4.517 ns, 0.118 ns | one flow run | flow |

The worst collector-emitter voltage is on the quad, xcore.xb_xq3 (Q3 of cell B)
at code 31 with the LO at 6.0 GHz, as the headroom bench's log names it.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
noise bench runs `.noise` at 6.5 GHz with the quad held fully switched by DC
pushed into the LO taps, and converts that frozen figure to a DSB figure with
the hard-switching factor of pi^2/8 (0.91 dB). The replica line's termination
adds noise at the Q2 bases, which raised the estimate from the first cut's
7.82 dB.

The power row's figure is the VDD power of the macro at the typical corner
after the trim, with the LO on, taken from a transient. The trim logic runs in
d_cosim, so its VDDD power is not simulated and is not in this figure. The
OpenROAD flow estimates the logic at 42.7 uW on VDDD with the clock at 50 MHz,
which brings the sum to 38.82 mW.

The model bench fits the real-number model (model/downmixer_model.sv) at each
corner to transistor runs: gains at the five band frequencies and codes 0, 8,
16, 24 and 31, the same gains at 6.5 GHz at the trim conditions, and a
compression sweep at 10.6 GHz. The model trims with the logic, and its IIP3 comes
from a two-tone run in Icarus. The input 1 dB compression point at 10.6 GHz is
-15.26 dBm at typical, set by the emitter followers' class-A current.

The logic bench trims the model with trim_sar to each of the 32 codes and checks
every step, the hold after done, a restart and a reset in the middle of a
search. The flow bench takes trim_sar through the kit's stock OpenROAD flow at
50 MHz (flow/run.py) and times it at the slow and fast Liberty with a 5 % derate.
Its 60 cells sit in a core of 102 by 102 um, which the power ring needs.

The system bench also prints the LO at the IF load, lo_if_dbm, which no row
judges. It is -66.76 dBm at typical, -63.13 dBm at slow and -62.85 dBm at fast,
against the IF tone at -32 dBm.

The trimmed bench also reads the untrimmed gain at 6.5 GHz at three codes, in the
same run. 8.0 dB lies between codes 0 and 31 at every process.

| Corner | Code 0 | Code 16 | Code 31 | Trimmed code |
|---|---|---|---|---|
| tt | 9.855 dB | 8.139 dB | 5.647 dB | 17 |
| slow | 8.904 dB | 7.164 dB | 4.580 dB | 8 |
| fast | 10.65 dB | 8.945 dB | 6.501 dB | 23 |

VDD power at code 0 is 49.4 mW at typical. The IF power settles within
0.02 dB of its final value 18 to 22 ns after a 0 to 16 code step, inside the
40 ns trim step. The run of both configurations took 21.4 minutes on 8 cores.
In downmixer, signoff's spec check took 9.9 minutes and its three planted
faults 11.3 minutes. The whole of .ci/run on a fresh clone with an empty HOME,
from the package installs to the last verdict, took 21.3 minutes on 8 cores and
gave the same figures.

The corner crossings (slow and cold at both supplies, fast and hot at low
supply, and passives against transistors) are in doc/crossings.rst, written by
`make crossings`, which CI does not run. Its runs use the extracted core and
the other blocks' schematics, as the sign-off does. Every figure there met its
limit. The closest were vce_high at 1.466 V, with resistors and capacitors bcs and HBTs
wcs, and gain_6g5 at 7.685 dB at ff, 85 C and 2.25 V.

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy
of the project, must be caught in every sign-off run.

| Fault | Slip | Caught by |
|---|---|---|
| rf_termination_length | the RF line's termination drawn ten times too long | s11 |
| buffer_sink_feed_width | the PMOS feeding the IF-buffer sink reference at 2 um for 20 um | iip3_10g6 on the model |
| quad_base_lo_phase | a quad base of the drawn core strapped to the wrong LO phase | LVS of mixer_core |
| sar_above_inverted | trim_sar keeping the bit under test when above is low | logic_bench |

In the same run every fault was caught. The model's fault is caught with little
margin: its intercept read -19.65 dBm at slow and -17.85 dBm at fast, and two
of the three corners fell below the limit. The intercept is set by the
followers' current, and the gain falls with it. The design notes give the
search for this fault.

signoff/pending lists what is not met or not built, with the reason for each.
It is empty in this release.

## Tools

The project needs `signoff`, the sign-off command of this workplace, which
judges every row of the specification from the project's own benches. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is listed in signoff/pending with its reason.

Besides signoff, the flow uses ngspice 45 with its XSPICE d_cosim and Icarus
Verilog, xschem for the netlists, Magic for the drawn core, the Python of
`$PYTHON_EXE` with the klayout module for the kit's PCells and the core's
picture, Yosys, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` for the
trim logic, KLayout, the IHP SG13G2 kit under `$PDK_ROOT`, GNU make, and Python 3
with numpy, matplotlib and pytest.

## Commands

Run the whole mixer at the typical corner (trim by the logic, then the IF tone
and gain):

    make typical

Run the tests:

    make test

`make signoff` runs `signoff run` on every configuration in signoff/, as CI does
after the tests. `make plots` redraws the datasheet's curves from its result
folders. `make layout` builds the drawn core, `make picture` redraws
doc/mixer_core.png from it, and `make crossings` runs the benches at the corner
crossings and writes doc/crossings.rst.

## Trim

The tester applies -40 dBm at 6.5 GHz with the LO at 6.0 GHz, pulses start,
and answers five strobes, 40 ns apart, with the IF power against -32.0 dBm.
trim_sar keeps each bit while the gain is still above target, latches the code
after the fifth strobe and raises done. Trim is set once per process at 27 C and
2.5 V, and gain falls as the code rises. The datasheet gives the sequence step
by step with its timing.
