# blanketband_downmixer

blanketband_downmixer is a down-conversion mixer macro on IHP SG13G2 for the
ultra-wideband receiver of a wearable patient monitor. It converts 3.1 to
10.6 GHz RF to a 500 MHz IF at a trimmed conversion gain of 8.0 dB, on a 2.25 to
2.75 V supply from -20 to 85 C. Two identical double-balanced npn13G2 Gilbert
cells tap a lumped RF line and a pair of lumped LO lines, which absorb the
cells' input capacitance (the distributed technique), and sum their IF currents
on shared rppd loads. A replica of the RF line drives each cell's reference
transistors, so that both halves of every RF pair see one source. A 5-bit DAC
trims the cells' tail current. Emitter followers behind a three-section RC
low-pass drive the IF load, and a small SystemVerilog block runs the production
trim.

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
                   if_buffer (RC low-pass)            trim_dac (T[4:0])
                              | IFP, IFN                  |
               100 ohm differential, 1 pF each side      bias (IBIAS, PTAT)
                                                          |
                                              trim_sar (1.2 V logic, d_cosim)
```

| Block | Source | Content |
|---|---|---|
| gilbert_cell | xschem/gilbert_cell.sch | RF pair Q1 (two Nx = 10) and its AC-ground twin Q2 with rppd degeneration, quad Q3 to Q6 |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | two cells, shared 86 ohm loads with 1 pF across each, tail mirror QREF, VBIAS decoupling, drawn in Magic |
| rf_line, lo_line | xschem/rf_line.sch, lo_line.sch | 5 pF DC block, two constant-k sections with half-sections, tap padding, 50 ohm termination; a second rf_line with a 50 ohm input feeds the Q2 bases |
| line_inductor | spice/line_inductor.spice | lumped L with series R for a Q of 10 at 6 GHz, the only ideal element |
| bias | xschem/bias.sch | IBIAS master, PMOS turnaround into IREF, VLOB generator with its decoupling in four MIM squares, NMOS reference for the sinks |
| trim_dac | xschem/trim_dac.sch | 31 unit HBT mirrors in binary groups, each group switched by an lv NMOS |
| if_buffer | xschem/if_buffer.sch | three RC sections of IF low-pass at each input, two emitter followers with 40 ohm in each collector and degenerated hv NMOS sinks |
| downmixer | xschem/downmixer.sch | the macro |
| trim_sar | rtl/trim_sar.sv | successive-approximation search and code latch |

## Drawn core

mixer_core is drawn by one Magic script, layout/mixer_core.tcl, from devices
that IHP's KLayout PCells draw one at a time (layout/device.py). `make layout`
builds build/layout/mixer_core.gds. Each cell's RF pair stands in the order
Q1A, Q2A, Q2B, Q1B, the quad is a cross-coupled 2 by 2, the two cells are
mirrored about the IF axis, QREF1 to QREF4 stand between the RF pairs, and the
loads are split in 4 um wide halves in the order P, N, N, P. The script's comments say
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

All figures below come from the `make signoff` of one .ci/run on a fresh clone
of this tree. mixer_core
is the extracted layout in every run, and the other blocks are their
schematics, since only the core is drawn. signoff's own table and values.csv mark
these rows "met on the schematic", which seems to follow the undrawn blocks in
the same run. The runs do simulate the extracted core, whose wiring capacitors
stand in each run's cells.spice. The typical corner is tt, 2.5 V and 27 C; slow
is ss, 2.25 V, -20 C with wcs resistors, capacitors and HBTs; fast is ff,
2.75 V, 85 C with bcs. Rows with `at` conditions run at those supplies and
temperatures on each process.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| function_tt | 7.0 to 9.0 dB | 8.034 dB (code 19) | typical only | system |
| function | 7.0 to 9.0 dB | 8.034 dB | 8.023 to 8.034 dB | system |
| gain_6g5 | 7.0 to 9.0 dB | 8.062 dB | 8.040 to 8.273 dB | trimmed |
| flat_3g1 | -1.5 to 1.5 dB | 0.032 dB | -0.328 to 0.455 dB | trimmed |
| flat_4g5 | -1.5 to 1.5 dB | 0.085 dB | -0.174 to 0.371 dB | trimmed |
| flat_8g5 | -1.5 to 1.5 dB | -0.285 dB | -0.496 to -0.032 dB | trimmed |
| flat_10g6 | -1.5 to 1.5 dB | -0.034 dB | -0.356 to 0.293 dB | trimmed |
| s11 | at most -7 dB | -14.32 dB | worst -12.27 dB (slow) | s11 |
| lo_rf_isolation | at least 35 dB | 96.42 dB | worst 95.87 dB (slow) | isolation |
| lo_rf_isolation_mismatch | at least 35 dB | 57.60 dB worst of 5 samples | typical only | isolation |
| trim_code | at most 1 LSB | slow and fast only | 0 (slow), 1 (fast) | trim |
| trim_code_mismatch | at most 1 LSB | 1, 1, 0 over 3 samples | typical only | trim |
| power | at most 53 mW | 37.59 mW of VDD power (code 19) | typical only | power |
| active_cold | at most 0.3 V | 0.140 V | worst 0.175 V (fast process at -20 C) | headroom |
| vce_high | at most 1.5 V | 1.388 V (-20 C) | worst 1.428 V (fast process at -20 C) | headroom |
| stability_if_buffer | at most 3 dB | 0.789 dB | worst 1.091 dB (slow) | stability |
| nf_dsb_6g5 (stretch) | at most 11 dB | 9.50 dB | worst 9.96 dB (slow) | noise |
| iip3_10g6 (model) | at least -18 dBm | -3.59 dBm | worst -6.59 dBm (slow) | model |
| model_agreement | at most 0.5 dB | 0.035 dB | worst 0.035 dB | model |
| logic_bench | 0 failures | 0 | no analog corner | logic_bench |
| logic_bench_checks | at least 32 | 32 | no analog corner | logic_bench |
| logic_reset | 0 unknown bits | 0 | no analog corner | logic_reset |
| route_violations | 0 | 0 | one flow run | flow |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 3.841 ns, 0.353 ns | one flow run | flow |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 4.517 ns, 0.118 ns | one flow run | flow |

Two rows are the project's own and stand in signoff/downmixer.toml, not in the
locked limits. The LO-leak bench (benches/lo_leak.sp) runs the macro for 8 ns at
code 16 with -40 dBm of RF at 6.5 GHz and reads the 6.0 GHz LO in the IF load.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| lo_if_leak | at most -50 dBm | -87.86 dBm | worst -78.52 dBm (fast) | lo_leak |
| lo_if_leak_mismatch | at most -50 dBm | -51.41 dBm worst of 10 samples, -65.45 dBm best | typical only | lo_leak |

The leak under mismatch comes from the RF pairs' area draws. They leave a DC
difference between the tails of each cell's two quad pairs, and the quads chop
it to fLO. No balancing holds that without matching, so the buffer inputs carry
three RC sections of IF low-pass (150 ohm with 0.2 pF, 49 ohm with 0.2 pF,
400 ohm with 0.15 pF), and the loads grew from 69 to 86 ohm to win back the
gain that the low-pass takes at 0.5 GHz. Each follower collector carries 40 ohm
of rppd, so that the larger loads keep the followers below 1.5 V
collector-emitter. On the released design the same samples read -45.3 to
-31.3 dBm. The design notes give the runs that found the path and each option
that was tried, with its leak and noise figures.

The worst base-collector bias is on the quad, xcore.xb_xq3 (Q3 of cell B), at
code 0 with the LO at 10.1 GHz, and the worst collector-emitter voltage is on
the bias block's QT at code 31, both at fast process and -20 C, as the headroom
bench's log names them. The
stability row's largest gain now lies at 0.1 GHz, above the low-pass's droop at
0.5 GHz. Above 1 GHz the gain stays 1.46 to 2.48 dB below its 0.5 GHz value, so
the follower shows no peaking.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
noise bench runs `.noise` at 6.5 GHz with the quad held fully switched by DC
pushed into the LO taps, and converts that frozen figure to a DSB figure with
the hard-switching factor of pi^2/8 (0.91 dB). In that frozen run the tone
reaches the loads at 6.5 GHz, where the IF low-pass cuts it, so the bench takes
the IF chain's own noise (buffer, low-pass and IF load) from a second `.noise`
run at 0.5 GHz and refers it with the loads' transimpedance at both
frequencies. On copies of the released design's sign-off runs this method reads
8.61 dB at typical and 8.86 dB at slow, against 9.23 and 9.98 dB by the old one.

The power row's figure is the VDD power of the macro at the typical corner
after the trim, with the LO on, taken from a transient. The trim logic runs in
d_cosim, so its VDDD power is not simulated and is not in this figure. The
OpenROAD flow estimates the logic at 42.7 uW on VDDD with the clock at 50 MHz,
which brings the sum to 37.63 mW.

The system, trim and power benches run the whole 250 ns production trim with
trim_sar in d_cosim. The trimmed and model benches take their code from trim_sar
in Icarus, stepped strobe by strobe, and each strobe is answered by the tester's
own detector in a 31 ns fixed-code run at 27 C and 2.5 V. Both ways latch the
same codes in this run: 19 at tt, 5 at slow and 27 at fast.

The model bench fits the real-number model (model/downmixer_model.sv) at each
corner to transistor runs: gains at the five band frequencies and codes 0, 8,
16, 24 and 31, the same gains at 6.5 GHz at the trim conditions, and a
compression sweep at 10.6 GHz. The model trims with the logic, and its IIP3 comes
from a two-tone run in Icarus. The input 1 dB compression point at 10.6 GHz is
-13.53 dBm at typical, set by the emitter followers' class-A current.

The logic bench trims the model with trim_sar to each of the 32 codes and checks
every step, the hold after done, a restart and a reset in the middle of a
search. The flow bench takes trim_sar through the kit's stock OpenROAD flow at
50 MHz (flow/run.py) and times it at the slow and fast Liberty with a 5 % derate.
Its 60 cells sit in a core of 102 by 102 um, which the power ring needs.

The system bench also prints the LO at the IF load after the trim, lo_if_dbm.
It is -87.99 dBm at typical, -85.19 dBm at slow and -83.00 dBm at fast, against
the IF tone at -32 dBm.

The isolation bench also prints the 2 fLO (12 GHz) that reaches the RF source,
lo2_rf_dbm, which no row judges. It is -35.26 dBm at typical, -36.03 dBm at slow,
-34.88 dBm at fast and -35.82 to -34.78 dBm over the five mismatch samples. With
the LO below 5.3 GHz it falls inside 3.1 to 10.6 GHz. The design notes give the
tries to lower it, and why none was kept.

The trimmed bench also reads the untrimmed gain at 6.5 GHz at three codes, in the
same run. 8.0 dB lies between codes 0 and 31 at every process.

| Corner | Code 0 | Code 16 | Code 31 | Trimmed code |
|---|---|---|---|---|
| tt | 10.22 dB | 8.479 dB | 5.952 dB | 19 |
| slow | 8.750 dB | 6.971 dB | 4.339 dB | 5 |
| fast | 11.45 dB | 9.739 dB | 7.270 dB | 27 |

It also reads the trimmed gain across the band, at 3.1 and 10.6 GHz and at every
0.5 GHz from 3.5 to 12 GHz (band_3p5_db and so on), which gain_band.png draws.
From 3.1 to 12 GHz it spans 7.777 to 8.147 dB at typical, 7.772 to 8.727 dB at
slow and 7.712 to 8.576 dB at fast.

VDD power at code 0 is 49.37 mW at typical. The IF power settles within
0.02 dB of its final value 18 to 22 ns after a 0 to 16 code step, inside the
40 ns trim step.

The whole of .ci/run on a fresh clone with an empty HOME, from the package
installs to the last verdict, took 15.6 minutes on 8 cores and 54.6 CPU-minutes.
.ci/run prints each bench's CPU sum and the whole run's at its end
(measure/cpu.py). In that run the largest sums were the trim bench (774 CPU-s
over its 5 runs), the model bench (636 CPU-s) and its planted fault (664 CPU-s),
the trimmed bench (336 CPU-s) and the system bench (252 CPU-s, and 79 CPU-s more
for `make typical`). The command benches count the CPU time of each ngspice,
Icarus and flow run, and the decks count ngspice's own run time, which this
build reports as elapsed time.

The released macro's CI took 91 CPU-minutes. The trimmed and model benches now
step trim_sar in Icarus on short transistor runs instead of the 250 ns
d_cosim trim, the d_cosim runs keep ngspice's truncation tolerance at 7, and the
trim bench's mismatch samples skip the settling run. The design notes give the
runs that show that none of these moved a code or a gain.

The corner crossings (slow and cold at both supplies, fast and hot at low
supply, and passives against transistors) are in doc/crossings.rst, written by
`make crossings`, which CI does not run. Its runs use the extracted core and
the other blocks' schematics, as the sign-off does. The table there is from this
design, and every figure met its limit. The closest were gain_6g5 at 7.79 dB at
ff, 85 C and 2.25 V, and vce_high at 1.428 V on the fast process at the row's own
2.75 V and -20 C, as in the sign-off. The LO-leak rows are the project's own and
are not run at the crossings.

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy
of the project, must be caught in every sign-off run.

| Fault | Slip | Caught by |
|---|---|---|
| rf_termination_length | the RF line's termination drawn ten times too long | s11 |
| buffer_sink_feed_width | the PMOS feeding the IF-buffer sink reference at 2 um for 20 um | iip3_10g6 on the model |
| quad_base_lo_phase | a quad base of the drawn core strapped to the wrong LO phase | LVS of mixer_core |
| sar_above_inverted | trim_sar keeping the bit under test when above is low | logic_bench |

In the same run every fault was caught. The model's fault is caught with little
margin: its intercept read -18.84 dBm at typical, -19.22 dBm at slow and
-18.26 dBm at fast, so every corner fell below the limit. The intercept is set
by the followers' current, and the gain falls with it. The design notes give the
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
with numpy, matplotlib and pytest. The make targets install those three packages
from requirements.txt into build/venv on first use and put it first on PATH, so
that signoff's command benches run the same Python.

## Commands

Run the whole mixer at the typical corner (trim by the logic, then the IF tone
and gain):

    make typical

Run the tests:

    make test

Both commands set up the Python environment themselves, so they are all that a
fresh clone needs besides the tools above. `make signoff` runs `signoff run` on
every configuration in signoff/, as CI does after the two commands. `make plots`
redraws the datasheet's curves from its result folders. `make layout` builds the drawn core, `make picture` redraws
doc/mixer_core.png from it, and `make crossings` runs the benches at the corner
crossings and writes doc/crossings.rst. `make clean` removes what was built but
the Python environment, and `make distclean` removes that too.

## Trim

The tester applies -40 dBm at 6.5 GHz with the LO at 6.0 GHz, pulses start,
and answers five strobes, 40 ns apart, with the IF power against -32.0 dBm.
trim_sar keeps each bit while the gain is still above target, latches the code
after the fifth strobe and raises done. Trim is set once per process at 27 C and
2.5 V, and gain falls as the code rises. The datasheet gives the sequence step
by step with its timing.
