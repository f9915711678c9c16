# blanketband_downmixer

blanketband_downmixer is a down-conversion mixer macro on IHP SG13G2 for the
ultra-wideband receiver of a wearable patient monitor. It converts 3.1 to
10.6 GHz RF to a 500 MHz IF at a trimmed conversion gain of 8.0 dB, on a 2.25 to
2.75 V supply from -20 to 85 C. Two identical double-balanced npn13G2 Gilbert
cells tap a lumped RF line and a pair of lumped LO lines, which absorb the
cells' input capacitance (the distributed technique), and sum their IF currents
on shared rppd loads. Each half of every RF pair is 20 repeated Nx = 1 units
on one emitter node, with its DC degeneration to ground and its RF
degeneration in a resistor and capacitor between the two halves' nodes, so
that the kit's per-device area draws average out and their offset is held by a
larger DC drop. A replica of the RF line drives each cell's reference
transistors, so that both halves of every RF pair see one source. A 5-bit DAC
trims the cells' tail current. Two emitter followers, each wrapped in a
Sallen-Key low-pass, drive the IF load, and a small SystemVerilog block runs
the production trim.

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
   | mixer_core: gilbert_cell A and B, loads RL, QREF, VBIAS cap         |
   +--------------------------+---------------------------+--------------+
                              | IFP_C, IFN_C              | VBIAS (IREF)
                   if_buffer (Sallen-Key)             trim_dac (T[4:0])
                              | IFP, IFN                  |
               100 ohm differential, 1 pF each side      bias (IBIAS, PTAT)
                                                          |
                                              trim_sar (1.2 V logic, d_cosim)
```

| Block | Source | Content |
|---|---|---|
| gilbert_cell | xschem/gilbert_cell.sch | RF pair Q1 (20 Nx = 1 units) and its AC-ground twin Q2, each half on one emitter node with 40 ohm of rppd to ground (RD), RS and CC between the nodes, quad Q3 to Q6 |
| mixer_core | xschem/mixer_core.sch, layout/mixer_core.tcl | two cells, shared 68 ohm loads, tail mirror QREF, VBIAS decoupling, drawn in Magic |
| rf_line, lo_line | xschem/rf_line.sch, lo_line.sch | 5 pF DC block, two constant-k sections with half-sections, tap padding, 50 ohm termination; a second rf_line with a 50 ohm input feeds the Q2 bases |
| line_inductor | spice/line_inductor.spice | lumped L with series R for a Q of 10 at 6 GHz, the only ideal element |
| bias | xschem/bias.sch | IBIAS master, PMOS turnaround into IREF, VLOB generator with its decoupling in four MIM squares, NMOS reference for the sinks |
| trim_dac | xschem/trim_dac.sch | 31 unit HBT mirrors in binary groups, each group switched by an lv NMOS |
| if_buffer | xschem/if_buffer.sch | two emitter followers, each a unity-gain Sallen-Key low-pass with poles near 1.9 GHz, 40 ohm in each collector, degenerated hv NMOS sinks |
| downmixer | xschem/downmixer.sch | the macro |
| trim_sar | rtl/trim_sar.sv | successive-approximation search and code latch |

## Drawn core

mixer_core is drawn by one Magic script, layout/mixer_core.tcl, from devices
that IHP's KLayout PCells draw one at a time (layout/device.py). `make layout`
builds build/layout/mixer_core.gds. Each cell's 40 RF units stand in 8 rows of
5, the rows in the order Q1, Q2, Q2, Q1, Q1, Q2, Q2, Q1, so that both halves
share one centroid, with an RD unit at the end of each row. RS lies under the
array and CC over it, so that the path from e1 through RS and CC to e2 closes
near the array's middle. The quad is a cross-coupled 2 by 2, the two cells are
mirrored about the IF axis, QREF1 to QREF4 stand between the two arrays, and
the loads are split in 4 um wide halves in the order P, N, N, P. The core
measures 171.2 by 162.6 um. The script's comments say what each placement
matches. doc/mixer_core.png is drawn from the built GDS by
layout/picture.py (`make picture`).

![mixer_core](doc/mixer_core.png)

`signoff run signoff/mixer_core.toml` checks the core alone: zero DRC errors in
the kit's KLayout deck, an LVS match, and the specification's S11 row on the
extracted core (s11_core), -14.23 dB at typical and -12.61 dB at worst (slow).
Its planted fault straps one quad base to the wrong LO phase, and LVS catches
it.

## Results

doc/datasheet.rst is the datasheet for a designer who places the macro: ports,
operating conditions, results with the source of each figure, power, the trim
procedure step by step and the main curves. `make signoff` on this tree gives
`SIGNOFF PASS` for both configurations.

All figures below come from the `make signoff` of .ci/run on a fresh clone of
this tree. mixer_core is the extracted layout in every run, and the other blocks
are their schematics, since only the core is drawn. signoff's own table and values.csv mark these rows "met
on the schematic", which seems to follow the undrawn blocks in the same run. The
runs do simulate the extracted core, whose wiring capacitors stand in each
run's cells.spice. The typical corner is tt, 2.5 V and 27 C; slow is ss, 2.25 V,
-20 C with wcs resistors, capacitors and HBTs; fast is ff, 2.75 V, 85 C with
bcs. Rows with `at` conditions run at those supplies and temperatures on each
process.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| function_tt | 7.0 to 9.0 dB | 7.884 dB (code 16) | typical only | system |
| function | 7.0 to 9.0 dB | 7.884 dB | 7.884 to 8.147 dB | system |
| gain_6g5 | 7.0 to 9.0 dB | 8.061 dB | 8.031 to 8.088 dB | trimmed |
| flat_3g1 | -1.5 to 1.5 dB | 0.373 dB | -0.118 to 0.853 dB | trimmed |
| flat_4g5 | -1.5 to 1.5 dB | 0.301 dB | 0.007 to 0.622 dB | trimmed |
| flat_8g5 | -1.5 to 1.5 dB | -0.550 dB | -0.795 to -0.242 dB | trimmed |
| flat_10g6 | -1.5 to 1.5 dB | -0.734 dB | -0.847 to -0.459 dB | trimmed |
| s11 | at most -7 dB | -14.23 dB | worst -12.61 dB (slow) | s11 |
| lo_rf_isolation | at least 35 dB | 85.39 dB | worst 84.34 dB (slow) | isolation |
| lo_rf_isolation_mismatch | at least 35 dB | 63.45 dB worst of 5 samples | typical only | isolation |
| trim_code | at most 1 LSB | slow and fast only | 1 (slow), 0 (fast) | trim |
| trim_code_mismatch | at most 1 LSB | 1, 1, 1 over 3 samples | typical only | trim |
| iip3_10g6 (model) | at least -18 dBm | -5.58 dBm | worst -7.24 dBm (slow) | model |
| model_agreement | at most 0.5 dB | 0.014 dB | worst 0.069 dB (slow) | model |
| power | at most 53 mW | 38.77 mW of VDD power (code 16) | typical only | power |
| active_cold | at most 0.3 V | 0.200 V | worst 0.206 V (slow process at -20 C) | headroom |
| vce_high | at most 1.5 V | 1.442 V (85 C) | worst 1.467 V (slow process at 85 C) | headroom |
| stability_if_buffer | at most 3 dB | 0.032 dB | worst 0.165 dB (fast) | stability |
| nf_dsb_6g5 (stretch) | at most 11 dB | 9.60 dB | worst 10.14 dB (slow) | noise |
| logic_bench | 0 failures | 0 | no analog corner | logic_bench |
| logic_bench_checks | at least 32 | 32 | no analog corner | logic_bench |
| logic_reset | 0 unknown bits | 0 | no analog corner | logic_reset |
| route_violations | 0 | 0 | one flow run | flow |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 3.841 ns, 0.353 ns | one flow run | flow |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 4.517 ns, 0.118 ns | one flow run | flow |

Four rows are the project's own and stand in signoff/downmixer.toml, not in the
locked limits. The LO-leak bench (benches/lo_leak.sp) runs the macro at code 16
at each of three LOs, 2.6, 6.0 and 10.1 GHz, each with -40 dBm of RF 0.5 GHz
above it, and reads the LO in the IF load. The 2.6 GHz leak, the closest to its
limit, is read over 2 to 12 ns, and the other two over one IF period from 2 ns.
Both leak rows judge all three LOs. The IF-response bench (benches/if_response.sp) puts
five -40 dBm RF tones at 6.125 to 7.0 GHz on one source with the LO at 6.0 GHz,
so that the IF tones fall at 0.125, 0.25, 0.5, 0.75 and 1.0 GHz, and reads each
gain over 2 to 10 ns. A UWB channel is 499.2 MHz wide, so the 0.5 GHz IF
carries 0.25 to 0.75 GHz. The model bench's own trimmed gain at 6.5 GHz is held
to the gain band, so that a circuit fault shows in the model.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| lo_if_leak | at most -50 dBm | -61.40, -72.08, -64.85 dBm at LO 2.6, 6.0, 10.1 GHz | worst -61.19 dBm (fast, LO 2.6 GHz) | lo_leak |
| lo_if_leak_mismatch | at most -50 dBm | worst of 10 samples -54.59 dBm (LO 2.6 GHz), -64.81 dBm (6.0 GHz), -60.37 dBm (10.1 GHz) | typical only | lo_leak |
| if_flatness | -1.0 to 1.0 dB | 0.035 dB (0.25 GHz), -0.180 dB (0.75 GHz) | -0.602 to 0.230 dB, both at slow | if_response |
| model_gain_6g5 | 7.0 to 9.0 dB | 8.047 dB | 8.006 to 8.157 dB | model |

The leak under mismatch comes from the RF pairs' area draws. The kit draws each
HBT's area alone, 10 percent at one sigma whatever its size, which leaves a DC
difference between Q1 and Q2 of a cell that the quads chop to fLO. A filter
can hold that only where fLO lies far above the IF, which fails at a 2.6 GHz LO,
so the imbalance is now removed where it starts. Each half of every RF pair is
20 repeated Nx = 1 units on one emitter node, so that the side current averages
20 draws. Each node goes to ground through RD (four 160 ohm rppd, about 95 mV at
typical), which divides each draw's V_BE error by V_T plus that drop, and at RF
the two nodes are joined by RS (8 ohm) and CC (8.2 pF), so that the RF pair stays
a differential pair with about 4 ohm of degeneration a side. RREF of the tail
mirror grew to 1.9 kohm to match the RD drop. Each emitter follower is a
unity-gain Sallen-Key stage (R1 114 ohm after the load, R2 200 ohm, C1 1.26 pF
back to the follower's output, C2 0.14 pF), whose poles near 1.9 GHz cut about
12 dB more at 2.6 GHz than the load pole alone while the channel stays flat. The
1 pF load capacitors were removed and the loads went from 86 to 68 ohm. The
three RC sections of the released design read -35.3 dBm in the worst of the same
10 samples at a 2.6 GHz LO, and tilted the channel by 1.8 dB at typical and 2.3 dB
at slow, on copies of the netlists with every block schematic. The design notes
give each option that was tried with its leak, tilt, noise, trim range and 2 fLO.

The matched core itself now leaks -61 to -64 dBm at a 2.6 GHz LO at every
corner, against -89 dBm on the schematic core, so the drawing adds an imbalance
that no run has isolated. It stays 11 dB under the limit.

RD of the bias block went from 800 to 760 ohm, which raises VLOB by about 40 mV,
because without the load capacitors the quad collectors carry the 2 fLO and sum
products unfiltered. The worst collector-emitter voltage is on a quad
transistor, xcore.xa_xq5 (Q5 of cell A), at code 31 with the LO at 6.0 GHz, and
the worst base-collector bias on an RF-pair unit at code 0 and 2.25 V, -20 C, as
the headroom bench's log names them. The stability bench also prints
rise_above_1g_db, the buffer's largest gain above 1 GHz against its 0.5 GHz
gain, so that peaking stays visible whatever the low-pass does: -0.070 dB at
typical, -0.582 dB at slow and 0.165 dB at fast.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
noise bench runs `.noise` at 6.5 GHz with the quad held fully switched by DC
pushed into the LO taps, and converts that frozen figure to a DSB figure with
the hard-switching factor of pi^2/8 (0.91 dB). The IF chain's own noise (buffer,
low-pass and IF load) comes from a second `.noise` run at 0.5 GHz and is referred
with the loads' transimpedance at both frequencies. The estimate is 9.60 dB at
typical and 10.14 dB at slow, against 9.50 and 9.96 dB for the released design,
so the smaller low-pass did not win the noise back. Its resistors and the
smaller loads take what the RC sections took.

The power row's figure is the VDD power of the macro at the typical corner
after the trim, with the LO on, taken from a transient. The trim logic runs in
d_cosim, so its VDDD power is not simulated and is not in this figure. The
OpenROAD flow estimates the logic at 42.7 uW on VDDD with the clock at 50 MHz,
which brings the sum to 38.81 mW.

The system, trim and power benches run the whole 250 ns production trim with
trim_sar in d_cosim. The trimmed and model benches take their code from trim_sar
in Icarus, stepped strobe by strobe. Each strobe is answered by the tester's
detector, evaluated on the steady state of a 4 ns fixed-code run at 27 C and
2.5 V over the same interval as in the whole trim. At the trim
conditions the d_cosim trims (the system bench at tt, the trim bench at slow and
fast) latch 16, 3 and 22 in this run, and the stepped trims 15, 4 and 22, so the
two ways now differ by one LSB at tt and slow. Both lie within one LSB of the
exhaustive sweep's code. The d_cosim runs set ngspice's `rshunt` to 1 Tohm,
without which the system bench's operating point failed at fast.

The trim bench's tail settling after a 0 to 16 code step is now 48 ns at slow and
42 ns at fast, longer than the tester's 40 ns step. The larger RREF raised the
impedance of VBIAS against its 10 pF, and the DC blocks of the RF line and of
its replica load VBIAS as well, through their 50 ohm terminations. Half of CDEC
shortened the settling at typical only from 50 to 42 ns, so the fix needs a
lower impedance at VBIAS. The trim still lands within one LSB of the exhaustive
sweep at slow, fast and in the three samples, but the step has no margin left,
and a longer step or a faster VBIAS is open work.

The model bench fits the real-number model (model/downmixer_model.sv) at each
corner to transistor runs: gains at the five band frequencies and codes 0, 8,
16, 24 and 31, the same gains at 6.5 GHz at the trim conditions, and a
compression sweep at 10.6 GHz. The model trims with the logic, and its IIP3 comes
from a two-tone run in Icarus. The input 1 dB compression point at 10.6 GHz is
-15.24 dBm at typical.

The logic bench trims the model with trim_sar to each of the 32 codes and checks
every step, the hold after done, a restart and a reset in the middle of a
search. The flow bench takes trim_sar through the kit's stock OpenROAD flow at
50 MHz (flow/run.py) and times it at the slow and fast Liberty with a 5 % derate.
Its 60 cells sit in a core of 102 by 102 um, which the power ring needs.

The system bench also prints the LO at the IF load after the trim, lo_if_dbm.
It is -72.06 dBm at typical, -66.94 dBm at slow and -73.23 dBm at fast (LO at
6.0 GHz), against the IF tone at -32 dBm.

The isolation bench also prints the 2 fLO (12 GHz) that reaches the RF source,
lo2_rf_dbm, which no row judges. It is -31.82 dBm at typical, -32.03 dBm at slow,
-31.92 dBm at fast and -31.90 to -31.68 dBm over the five mismatch samples, about
3.5 dB above the released design. Tying each half's emitters to one node took
2.7 dB of that on the schematic copies. With the LO below 5.3 GHz it falls
inside 3.1 to 10.6 GHz.

The trimmed bench also reads the untrimmed gain at 6.5 GHz at three codes, in the
same run. 8.0 dB lies between codes 0 and 31 at every process.

| Corner | Code 0 | Code 16 | Code 31 | Trimmed code |
|---|---|---|---|---|
| tt | 9.515 dB | 7.942 dB | 5.627 dB | 15 |
| slow | 8.440 dB | 6.775 dB | 4.346 dB | 4 |
| fast | 10.30 dB | 8.783 dB | 6.609 dB | 22 |

It also reads the trimmed gain across the band, at 3.1 and 10.6 GHz and at every
0.5 GHz from 3.5 to 12 GHz (band_3p5_db and so on), which gain_band.png draws.
From 3.1 to 12 GHz it spans 7.275 to 8.440 dB at typical, 7.093 to 8.941 dB at
slow and 7.568 to 8.059 dB at fast. The extracted core puts about 46 fF of wiring
on each RF tap against 13.5 fF before, and the band tilts more than on the
schematic core.

VDD power at code 0 is 46.67 mW at typical.

The 20 units a side raised the macro from 55 to 127 HBTs and about doubled the
CPU time of every transistor run, so the benches simulate less without moving a
gain by more than 0.03 dB or a leak figure by more than 0.1 dB. Fixed-code runs
are read over one IF period from 2 ns after their start. At 3.1 and 10.6 GHz,
where 2 ns holds no whole number of RF and LO periods, a least-squares fit reads
the IF beside the LO products. Each command bench's transient takes a step limit of 1/(20 f) of
its highest stimulus (7 ps at 6.5 GHz, 16 ps at 3.1 GHz, 4 ps at 10.6 GHz) with
ngspice's truncation tolerance at 20, so that the limit and not the error
estimate sets the step. The stepped trim reads the tester's detector from 4 ns
runs, the LO-leak deck's runs at 6.0 and 10.1 GHz end at 4 ns, and the
compression sweep has seven levels. The design notes give the comparisons
behind each change, and two netlist changes that were tried and not kept.

`make signoff` runs four bench runs at once (SIGNOFF_JOBS), since eight at once
took about a fifth more CPU time each on this machine. CPU time here also moves
with the load on the machine's host. The same 4 ns run took 1.8 to 3.7 CPU-s
over one evening.

Three .ci/run of these benches on fresh clones with an empty HOME, from the
package installs to the last verdict, gave the same values.csv. They ran before
the model bench took its 6.5 GHz gains at typical from the trim runs, which
saves up to twelve fixed-code runs a sign-off (six at typical in the model
bench and six in its planted fault) and moves no figure. The first took 24.0
minutes on 8 cores and 71.0 CPU-minutes (67.7 in the benches and faults),
although other runs shared the machine for part of it. The second and third,
alone on the machine, took 29.6 and 32.4 minutes and 87.5 and 97.9 CPU-minutes
(83.3 and 93.4 in the benches and faults), and their pytest took 73 and 71 s
against 57 s in the first. The largest sums over the three were the trim bench
(1430 to 2062 CPU-s), the model bench (528 to 667 CPU-s) and its planted fault
(403 to 540 CPU-s), the system bench (454 to 688 CPU-s) and the trimmed bench
(305 to 450 CPU-s). The previous release's .ci/run took 122.7
CPU-minutes here. .ci/run prints each bench's CPU sum and the whole run's at its
end (measure/cpu.py). This is within the project's budget of 200 CPU-minutes,
but above the 60 that this release aimed at for one variant, and
signoff/pending says so. CI does not run `make typical`, whose run the sign-off
makes as well. The transient benches use ngspice's KLU solver, which gives the
same tones to eight digits. The command benches count the CPU time of each
ngspice, Icarus and flow run, and the decks count ngspice's own run time, which
this build reports as elapsed time.

The corner crossings (slow and cold at both supplies, fast and hot at low
supply, and passives against transistors) are in doc/crossings.rst, written by
`make crossings`, which CI does not run. Its runs use the extracted core and
the other blocks' schematics, as the sign-off does. The table there is from this
design, and every figure met its limit. The closest were vce_high at 1.472 V
with bcs passives and wcs HBTs, active_cold at 0.225 V at the same corner, and
gain_6g5 at 7.848 dB at ff, 85 C and 2.25 V. The rows of the project's own
(the LO leak and the IF flatness) are not run at the crossings. Those runs
predate the shorter windows and step limits of the command benches.

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy
of the project, must be caught in every sign-off run.

| Fault | Slip | Caught by |
|---|---|---|
| rf_termination_length | the RF line's termination drawn ten times too long | s11 |
| turnaround_width | the PMOS turnaround that sources IREF at 65 um for 130 um | model_gain_6g5 on the model |
| quad_base_lo_phase | a quad base of the drawn core strapped to the wrong LO phase | LVS of mixer_core |
| sar_above_inverted | trim_sar keeping the bit under test when above is low | logic_bench |

In the same run every fault was caught. The S11 fault read -1.61 to -1.81 dB,
and the model's trimmed gain under turnaround_width read 4.60 dB at typical,
3.37 dB at slow and 5.58 dB at fast, at least 1.4 dB outside the band. The
model's intercept hardly moves with any slip outside the drawn core, because a
slip that cuts the clipping currents also cuts the gain, so no planted case aims
at iip3_10g6. The design notes give the slips that were tried.

signoff/pending lists what is not met or not built, with the reason for each.
In this release it holds one row of the project's own, ci_cpu, the CI time
against its aim. Every row of the specification is met.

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
every configuration in signoff/, as CI does after `make test`. `make plots`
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
