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

The released macro is variant two, with two distributed sections. Variant
three splits the same tail current over three smaller cells on lines of three
sections, and is built, drawn and signed off beside it (see Variant three).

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
| variant three | xschem/three/ | gilbert_cell (14 units a side, RD 60 ohm, RS 12 ohm with CP 1.6 pF across it, CC 5.5 pF, quad Nx = 3), mixer_core of three cells, rf_line and lo_line of three sections of 0.43 nH, and the macro; the other blocks are shared |
| trim_sar | rtl/trim_sar.sv | successive-approximation search and code latch |

## Drawn core

mixer_core is drawn by one Magic script, layout/mixer_core.tcl, from devices
that IHP's KLayout PCells draw one at a time (layout/device.py). `make layout`
builds build/layout/two/mixer_core.gds and build/layout/three/mixer_core.gds,
the script drawing two or three cells as the variable VARIANT says. Each Gilbert cell is drawn as two mirror
images about its own axis, so that nc1, e1 and the RF input have the same
wiring as nc2, e2 and the reference input, and their extracted capacitances
agree within 0.25 fF. The cell's 40 RF units stand in 4 rows of 10, in the
order Q1, Q2, Q2, Q1, so that both halves share one centroid. Each row is
symmetric about the axis, has an RD unit at both ends, and takes its straps to
trunks on its own half's side, with grounded shields between the rows. The
quad is a cross-coupled 2 by 2 above the array, nc1 in the left column and nc2
in the right, and RS and CC lie below the array. The two cells are mirrored
about the IF axis, QREF1 to QREF4 stand between them, and the loads are split
in 4 um wide halves in the order P, N, N, P. The core measures 198.0 by
212.0 um. Variant three draws each cell's 28 units in 4 rows of 7, puts the
middle cell on the IF axis with the outer two mirrored about it, and QREF1 to
QREF4 in two mirrored columns between the cells. Its core measures 249.5 by
234.5 um (the drawn GDS, as `make signoff` at ecd359d reads it), with CP under
each cell's RS. The script's comments say what each placement matches, and
`python3 -m layout.capacitance NETLIST NET ...` lists the extracted capacitance
of chosen nets. doc/mixer_core.png, variant two on the left and
three on the right at one scale, is drawn from the built GDS by
layout/picture.py (`make picture`).

![mixer_core](doc/mixer_core.png)

`signoff run signoff/mixer_core.toml` checks the core alone: zero DRC errors in
the kit's KLayout deck, an LVS match, and the specification's S11 row on the
extracted core (s11_core), -14.30 dB at typical and -12.68 dB at worst (slow).
With `-D variant=three` it reads -14.21 and -12.66 dB. Both end with
`SIGNOFF PASS` in `make signoff` at ecd359d. Its planted fault straps one quad
base of each cell to the wrong LO phase, and LVS catches it in both variants.

## Results

doc/datasheet.rst is the datasheet for a designer who places the macro: ports,
operating conditions, results with the source of each figure, power, the trim
procedure step by step and the main curves. `make signoff` on this tree gives
`SIGNOFF OPEN` for variant two's downmixer configuration, open only for its
three rows in signoff/pending, and `SIGNOFF PASS` for the mixer_core
configuration of both variants.

All figures below are of variant two and come from `make signoff` at ecd359d,
which gave every value of the earlier run at 2a49caf again. mixer_core is the extracted layout in every run, and the other blocks
are their schematics, since only the core is drawn. signoff's own table and values.csv mark these rows "met
on the schematic", which seems to follow the undrawn blocks in the same run. The
runs do simulate the extracted core, whose wiring capacitors stand in each
run's cells.spice. The typical corner is tt, 2.5 V and 27 C; slow is ss, 2.25 V,
-20 C with wcs resistors, capacitors and HBTs; fast is ff, 2.75 V, 85 C with
bcs. Rows with `at` conditions run at those supplies and temperatures on each
process. Every bench feeds IBIAS 50 uA at 27 C, PTAT and inversely proportional
to the rppd sheet resistance (260 ohm/sq at typical, 286 at wcs and 234 at
bcs), as from an on-chip reference built on rppd. The slow and fast figures
hold with that current.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| function_tt | 7.0 to 9.0 dB | 7.955 dB (code 16) | typical only | system |
| function | 7.0 to 9.0 dB | 7.955 dB | 7.955 to 8.049 dB | system |
| gain_6g5 | 7.0 to 9.0 dB | 8.006 dB | 7.953 to 8.061 dB | trimmed |
| flat_3g1 | -1.5 to 1.5 dB | 0.323 dB | -0.158 to 0.808 dB | trimmed |
| flat_4g5 | -1.5 to 1.5 dB | 0.276 dB | -0.025 to 0.591 dB | trimmed |
| flat_8g5 | -1.5 to 1.5 dB | -0.507 dB | -0.759 to -0.208 dB | trimmed |
| flat_10g6 | -1.5 to 1.5 dB | -0.687 dB | -0.822 to -0.394 dB | trimmed |
| s11 | at most -7 dB | -14.30 dB | worst -12.68 dB (slow) | s11 |
| lo_rf_isolation | at least 35 dB | 84.98 dB | worst 82.19 dB (slow) | isolation |
| lo_rf_isolation_mismatch | at least 35 dB | 58.75 dB worst of 5 samples | typical only | isolation |
| trim_code | at most 1 LSB | slow and fast only | 1 (slow), 0 (fast) | trim |
| trim_code_mismatch | at most 1 LSB | 1, 0, 0 over 3 samples | typical only | trim |
| iip3_10g6 (model) | at least -18 dBm | -5.57 dBm | worst -7.22 dBm (slow) | model |
| model_agreement | at most 0.5 dB | 0.003 dB | worst 0.112 dB (fast) | model |
| power | at most 53 mW | 38.69 mW of VDD power (code 16) | typical only | power |
| active_cold | at most 0.3 V | 0.176 V | worst 0.181 V (slow process at -20 C), IBIAS following rppd | headroom |
| vce_high | at most 1.5 V | 1.407 V (-20 C) | worst 1.430 V (slow process at 85 C), IBIAS following rppd | headroom |
| stability_if_buffer | at most 3 dB | 0.032 dB | worst 0.165 dB (fast) | stability |
| nf_dsb_6g5 (stretch) | at most 11 dB | 9.59 dB | worst 10.13 dB (slow) | noise |
| logic_bench | 0 failures | 0 | no analog corner | logic_bench |
| logic_bench_checks | at least 32 | 32 | no analog corner | logic_bench |
| logic_reset | 0 unknown bits | 0 | no analog corner | logic_reset |
| route_violations | 0 | 0 | one flow run | flow |
| setup_slack_slow, hold_slack_slow | at least 0 ns | 3.841 ns, 0.353 ns | one flow run | flow |
| setup_slack_fast, hold_slack_fast | at least 0 ns | 4.517 ns, 0.118 ns | one flow run | flow |

Seven rows are the project's own and stand in signoff/downmixer.toml, not in the
locked limits. The LO-leak bench (benches/lo_leak.sp) runs the macro at code 16
at each of three LOs, 2.6, 6.0 and 10.1 GHz, each with -40 dBm of RF 0.5 GHz
above it, and reads the LO in the IF load. The 2.6 GHz leak, the closest to its
limit, is read over 2 to 12 ns, and the other two over one IF period from 2 ns.
Both leak rows judge all three LOs. The IF-response bench (benches/if_response.sp) puts
five -40 dBm RF tones at 6.125 to 7.0 GHz on one source with the LO at 6.0 GHz,
so that the IF tones fall at 0.125, 0.25, 0.5, 0.75 and 1.0 GHz, and reads each
gain over 2 to 10 ns. A UWB channel is 499.2 MHz wide, so the 0.5 GHz IF
carries 0.25 to 0.75 GHz. The model bench's own trimmed gain at 6.5 GHz is held
to the gain band, so that a circuit fault shows in the model. lo_if_leak_matched
holds the matched leak of the drawn core to -70 dBm, flat_dense holds the
trimmed bench's largest deviation from the 6.5 GHz gain over 3.1 to 10.6 GHz in
0.5 GHz steps (dense_dev_db), and active_hot runs the headroom bench at 2.25 V
and 85 C, the hot end that active_cold leaves out.

| Row | Limit | Typical | Over all runs | Bench |
|---|---|---|---|---|
| lo_if_leak | at most -50 dBm | -79.79, -81.13, -75.55 dBm at LO 2.6, 6.0, 10.1 GHz | worst -63.99 dBm (fast, LO 2.6 GHz) | lo_leak |
| lo_if_leak_mismatch | at most -50 dBm | worst of 10 samples -55.13 dBm (LO 2.6 GHz), -68.83 dBm (6.0 GHz), -68.08 dBm (10.1 GHz) | typical only | lo_leak |
| if_flatness | -1.0 to 1.0 dB | 0.036 dB (0.25 GHz), -0.182 dB (0.75 GHz) | -0.604 to 0.231 dB, both at slow | if_response |
| model_gain_6g5 | 7.0 to 9.0 dB | 8.003 dB | 8.003 to 8.130 dB | model |
| lo_if_leak_matched | at most -70 dBm | as lo_if_leak | -72.12 dBm at slow, missed at fast (-63.99 dBm, LO 2.6 GHz), pending | lo_leak |
| flat_dense | -0.75 to 0.75 dB | -0.727 dB | -0.397 dB at fast, missed at slow (-0.955 dB at 9.5 GHz), pending | trimmed |
| active_hot | at most 0.3 V | 0.204 V | worst 0.212 V (slow), IBIAS following rppd | headroom |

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

The first drawing of the RF units leaked -61 to -64 dBm of a 2.6 GHz LO on the
matched netlists, against -89 dBm on the schematic core, because the quad
emitter nodes nc1 and nc2 of each cell were wired differently. Each fF of
difference between them is about -80 dBm at the IF load. Each cell is now drawn
as two mirror images, nc1 and nc2 agree within 0.25 fF, and the matched leak at
typical fell by 9 to 18 dB. At fast with a 2.6 GHz LO it still reads
-63.99 dBm, and the same run with every extracted capacitor of the core taken
out reads -63.0 dBm. That leak follows the replica line's 50 ohm source, an
rppd that the kit's resistor corner moves by 10 percent while the RF source
stays at 50 ohm, so lo_if_leak_matched stands in signoff/pending. e1 and e2
still differ by CC's bottom plate, 63.1 against 17.3 fF to ground. Balancing
them on copies of the sign-off runs brought the typical leak to the schematic
core's but not the fast one, and would cost a second plate of CC's size in each
cell. The design notes give the capacitances before and after, the three
drawings tried and these trials.

The trimmed band at slow falls from 8.87 dB at 3.1 GHz to 7.11 dB at 9.5 GHz.
The redraw cut the wiring on each RF tap from about 46 to 40 fF, but with every
extracted capacitor of the core taken out the slow fall from 6.5 to 9.5 GHz is
still 0.69 dB, which lies in the devices and lines at slow process. Smaller or
larger tap pads, a smaller CC and other LO pads did not bring the slow
deviation inside 0.75 dB without costing another corner or the trim range, so
flat_dense stands in signoff/pending too.

RD of the bias block went from 800 to 760 ohm, which raises VLOB by about 40 mV,
because without the load capacitors the quad collectors carry the 2 fLO and sum
products unfiltered. VLOB's sink then went from 12 to 11 units, which cuts the
drop D = VDD - VLOB at typical from 0.74 to 0.71 V. A larger D forward biases
the RF units at 2.25 V and widens the quads' V_CE at 2.75 V, and the quads' own
base-collector junction at the LO's peak bounds it from below when cold. The
worst collector-emitter voltage is on a quad transistor, xcore.xa_xq6 (Q6 of
cell A), at code 31 with the LO at 6.0 GHz and 85 C, and the worst
base-collector bias on an RF unit at code 0, 2.25 V and 85 C, as the headroom
bench's log names them. Over the sign-off corners and the crossings the
base-collector bound keeps 65 mV and the collector-emitter bound 66 mV. The stability bench also prints
rise_above_1g_db, the buffer's largest gain above 1 GHz against its 0.5 GHz
gain, so that peaking stays visible whatever the low-pass does: -0.070 dB at
typical, -0.582 dB at slow and 0.165 dB at fast.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the
noise bench runs `.noise` at 6.5 GHz with the quad held fully switched by DC
pushed into the LO taps, and converts that frozen figure to a DSB figure with
the hard-switching factor of pi^2/8 (0.91 dB). The IF chain's own noise (buffer,
low-pass and IF load) comes from a second `.noise` run at 0.5 GHz and is referred
with the loads' transimpedance at both frequencies. The estimate is 9.59 dB at
typical and 10.13 dB at slow, against 9.50 and 9.96 dB for the released design,
so the smaller low-pass did not win the noise back. Its resistors and the
smaller loads take what the RC sections took.

The power row's figure is the VDD power of the macro at the typical corner
after the trim, with the LO on, taken from a transient. The trim logic runs in
d_cosim, so its VDDD power is not simulated and is not in this figure. The
OpenROAD flow estimates the logic at 42.7 uW on VDDD with the clock at 50 MHz,
which brings the sum to 38.73 mW.

The system, trim and power benches run the whole 450 ns production trim with
trim_sar in d_cosim. The trimmed and model benches take their code from trim_sar
in Icarus, stepped strobe by strobe. Each strobe is answered by the tester's
detector, evaluated on the steady state of a 4 ns fixed-code run at 27 C and
2.5 V over the same interval as in the whole trim. At the trim
conditions the d_cosim trims (the system bench at tt, the trim bench at slow and
fast) latch 16, 4 and 23 in this run, and the stepped trims 16, 5 and 23, so the
two ways differ by one LSB at slow. Both lie within one LSB of the exhaustive
sweep's code. The d_cosim runs set ngspice's `rshunt` to 1 Tohm,
without which the system bench's operating point failed at fast.

The trim bench's settling run steps the code from 0 to 16 and goes on 150 ns
past the step. The IF power settles within 0.02 dB of its settled value 64 ns
after the step at slow and 46 ns at fast (the trim bench at 27 C and 2.5 V,
`signoff sim signoff/downmixer.toml trim` at each corner, extracted core, other
blocks schematic). The larger RREF raised the impedance of VBIAS against its
10 pF, and the DC blocks of the RF line and of its replica load VBIAS as well,
through their 50 ohm terminations. With the tester's first 40 ns steps, which
read the IF 20 ns after each code step, the redrawn core's slow trim latched
2 LSB from the exhaustive sweep. The tester's step is now 80 ns and it reads 60
to 70 ns after each code step. At slow that reading begins 4 ns before the tail
has settled, and it lies 0.017 dB above the settled value, about a fifth of the
smallest DAC step (0.083 dB), so the same runs still latched within one LSB of
the sweep. The row trim_settle of the project's own holds the settling to the
tester's 60 ns wait at slow and fast. It is missed at slow and stands in
signoff/pending. A faster VBIAS would let the step shrink again.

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
It is -81.17 dBm at typical, -86.93 dBm at slow and -73.30 dBm at fast (LO at
6.0 GHz), against the IF tone at -32 dBm.

The isolation bench also prints the 2 fLO (12 GHz) that reaches the RF source,
lo2_rf_dbm, which no row judges. It is -31.57 dBm at typical, -31.83 dBm at slow,
-31.62 dBm at fast and -31.71 to -31.29 dBm over the five mismatch samples, about
3.5 dB above the design before the RF units. Tying each half's emitters to one node took
2.7 dB of that on the schematic copies. With the LO below 5.3 GHz it falls
inside 3.1 to 10.6 GHz.

The trimmed bench also reads the untrimmed gain at 6.5 GHz at three codes, in the
same run, with IBIAS following the rppd sheet resistance as above. 8.0 dB lies
between codes 0 and 31 at every process.

| Corner | Code 0 | Code 16 | Code 31 | Trimmed code |
|---|---|---|---|---|
| tt | 9.561 dB | 8.006 dB | 5.742 dB | 16 |
| slow | 8.499 dB | 6.872 dB | 4.496 dB | 5 |
| fast | 10.34 dB | 8.834 dB | 6.688 dB | 23 |

It also reads the trimmed gain across the band, at 3.1 and 10.6 GHz and at every
0.5 GHz from 3.5 to 12 GHz (band_3p5_db and so on), which gain_band.png draws.
From 3.1 to 12 GHz it spans 7.279 to 8.332 dB at typical, 7.105 to 8.869 dB at
slow and 7.556 to 7.965 dB at fast. The extracted core puts about 40 fF of wiring
on each RF tap, and the band tilts more than on the schematic core.

VDD power at code 0 is 46.58 mW at typical.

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

`make signoff` runs two bench runs a core at once (SIGNOFF_JOBS), so that each
of the five planted faults, which share the sign-off's cores, runs its three
corners side by side (design notes, "CI on a slower host"). CPU time here also
moves with the load on the machine's host. The same 4 ns run took 1.8 to 3.7
CPU-s over one evening.

Before the redraw and the 80 ns trim steps, three .ci/run of the same benches on
fresh clones with an empty HOME, from the package installs to the last verdict,
gave the same values.csv. They ran before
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
but above the 60 aimed at for one variant, and signoff/pending says so. The
80 ns trim steps add about 45 CPU-s to each of the nine d_cosim runs of a
sign-off. CI does not run `make typical`, whose run the sign-off
makes as well. The transient benches use ngspice's KLU solver, which gives the
same tones to eight digits. The command benches count the CPU time of each
ngspice, Icarus and flow run, and the decks count ngspice's own run time, which
this build reports as elapsed time.

The corner crossings (slow and cold at both supplies, fast and hot at low
supply, and passives against transistors) are in doc/crossings.rst, written by
`make crossings`, which CI does not run. Its runs use the extracted core and
the other blocks' schematics, as the sign-off does. The table there comes from
the design of 2a49caf. A sixth crossing runs the headroom bench at tt process
with wcs resistors and HBTs and bcs capacitors, where active_hot reads 0.215 V.
The crossings also judge the rows of the project's own whose benches they run,
active_hot and flat_dense, taken from signoff/downmixer.toml. Every row of the
specification and active_hot met its limit there. The closest were vce_high at
1.434 V with bcs passives and wcs HBTs and at the sixth crossing, active_hot at
0.235 V with bcs passives and wcs HBTs, and gain_6g5 at 7.542 dB at the sixth
crossing. flat_dense missed at the four crossings with wcs resistors, -0.836
to -0.958 dB, as it does at slow.

Four planted faults, each a patch in tests/faults/ that signoff applies to a copy
of the project, must be caught in every sign-off run.

| Fault | Slip | Caught by |
|---|---|---|
| rf_termination_length | the RF line's termination drawn ten times too long | s11 |
| turnaround_width | the PMOS turnaround that sources IREF at 65 um for 130 um | model_gain_6g5 on the model |
| quad_base_lo_phase | a quad base of the drawn core strapped to the wrong LO phase | LVS of mixer_core |
| sar_above_inverted | trim_sar keeping the bit under test when above is low | logic_bench |

In the same run every fault was caught. The S11 fault read -1.59 to -1.79 dB,
and the model's trimmed gain under turnaround_width read 4.74 dB at typical,
3.53 dB at slow and 5.68 dB at fast, at least 1.3 dB outside the band. The
patches reach both variants, and `make signoff-three` caught each of them too
(S11 -1.47 to -1.70 dB, the model's gain 3.92 to 5.86 dB). The
model's intercept hardly moves with any slip outside the drawn core, because a
slip that cuts the clipping currents also cuts the gain, so no planted case aims
at iip3_10g6. The design notes give the slips that were tried.

signoff/pending lists what is not met or not built, with the reason for each.
In this release it holds four items of the project's own: ci_cpu, the CI time
against its aim, the rows lo_if_leak_matched and flat_dense, each missed at
one corner after three recorded attempts, and trim_settle, missed at slow,
where no change has been tried since the trim rows hold. lo_if_leak_matched is
missed in both variants and flat_dense in variant two alone. Every row of the
specification is met in variant two, and `signoff run signoff/downmixer.toml`
ends with `SIGNOFF OPEN` for those rows alone. Variant three's two failed
operating points stand there too (see LO-leakage self-test).

## Variant three

Variant three keeps variant two's tail current, loads, buffer, bias, DAC and
trim, and splits the transconductance over three Gilbert cells on RF and LO
lines of three 0.43 nH sections, which move the lines' cutoff from about 25 to
about 37 GHz. Each cell is variant two's scaled to 2/3 of its current, with a
1.6 pF capacitor CP across RS that lifts the top of the band. Its blocks that
differ stand in xschem/three under the names of variant two's blocks, and the
sign-off configurations take the variant from their `[vars]` entry, so that
`-D variant=three` runs the same locked rows, rows of the project's own and
planted faults on it. The design notes ("Variant three" and the sections after
it) give its sizes, the trials behind CP and the extracted capacitances of
every cell.

Both variants together with the self-test would not fit CI's budget of
200 CPU-minutes, so CI runs variant three's mixer_core configuration only, and
its downmixer configuration runs from `make signoff-three`. Its last run, at
ecd359d, ended with `SIGNOFF OPEN downmixer-three`, open only for
lo_if_leak_matched at fast with the LO at 2.6 GHz (-63.51 dBm), which stands in
signoff/pending with variant two's. Every other row of its 33 was met, and its
three planted faults were caught. It took 45.2 CPU-minutes in its benches and
faults, and about 15 minutes on 8 cores beside `make signoff`.

The table gives both variants side by side, from `make signoff` and `make
signoff-three` at ecd359d, on the extracted core with the other blocks
schematic. A cell with three figures gives tt, slow and fast in that order,
except in the LO-leak rows, which give LO 2.6, 6.0 and 10.1 GHz.

| Figure | Limit | Variant two | Variant three |
|---|---|---|---|
| function, system bench (tt, slow, fast) | 7.0 to 9.0 dB | 7.955, 8.028, 8.049 dB | 7.995, 8.060, 8.036 dB |
| gain_6g5 | 7.0 to 9.0 dB | 8.006, 8.061, 7.953 dB | 8.035, 8.134, 7.930 dB |
| flat_3g1 | -1.5 to 1.5 dB | 0.323, 0.808, -0.158 dB | 0.023, 0.423, -0.375 dB |
| flat_4g5 | -1.5 to 1.5 dB | 0.276, 0.591, -0.025 dB | 0.122, 0.385, -0.139 dB |
| flat_8g5 | -1.5 to 1.5 dB | -0.507, -0.759, -0.208 dB | -0.278, -0.512, 0.005 dB |
| flat_10g6 | -1.5 to 1.5 dB | -0.687, -0.822, -0.394 dB | -0.436, -0.564, -0.122 dB |
| s11 (largest over 3.1 to 10.6 GHz) | at most -7 dB | -14.30, -12.68, -15.91 dB | -14.21, -12.66, -15.87 dB |
| S11 at 10.6 GHz, tt | | -15.59 dB | -17.92 dB |
| lo_rf_isolation | at least 35 dB | 84.98, 82.19, 87.60 dB | 81.11, 78.03, 83.90 dB |
| lo_rf_isolation_mismatch, worst of 5 | at least 35 dB | 58.75 dB | 64.49 dB |
| trim_code (slow, fast) | at most 1 LSB | 1, 0 | 0, 0 |
| trim_code_mismatch, 3 samples | at most 1 LSB | 1, 0, 0 | 0, 1, 0 |
| iip3_10g6 (model) | at least -18 dBm | -5.57, -7.22, -3.98 dBm | -6.80, -8.61, -5.18 dBm |
| model_agreement | at most 0.5 dB | 0.003, 0.070, 0.112 dB | 0.109, 0.024, 0.149 dB |
| power, VDD at tt after the trim | at most 53 mW | 38.69 mW (code 16) | 37.53 mW (code 19) |
| active_cold, worst | at most 0.3 V | 0.181 V | 0.181 V |
| vce_high, worst | at most 1.5 V | 1.430 V | 1.428 V |
| stability_if_buffer, worst | at most 3 dB | 0.165 dB | 0.165 dB |
| nf_dsb_6g5, estimate | at most 11 dB | 9.59, 10.13, 9.15 dB | 9.47, 9.95, 9.07 dB |
| logic rows and flow rows | as in Results | the same | the same |
| lo_if_leak_matched, tt at LO 2.6, 6.0, 10.1 GHz | at most -70 dBm | -79.79, -81.13, -75.55 dBm | -77.48, -84.72, -86.57 dBm |
| lo_if_leak_matched, slow | at most -70 dBm | -72.12, -88.64, -85.07 dBm | -70.06, -79.24, -81.07 dBm |
| lo_if_leak_matched, fast | at most -70 dBm | -63.99, -72.39, -71.62 dBm (pending) | -63.51, -73.74, -79.84 dBm (pending) |
| lo_if_leak_mismatch, worst of 10 at LO 2.6, 6.0, 10.1 GHz | at most -50 dBm | -55.13, -68.83, -68.08 dBm | -50.27, -64.28, -63.82 dBm |
| if_flatness, worst | -1.0 to 1.0 dB | -0.604 dB (slow) | -0.597 dB (slow) |
| model_gain_6g5 | 7.0 to 9.0 dB | 8.003 to 8.130 dB | 8.079 to 8.144 dB |
| flat_dense | -0.75 to 0.75 dB | -0.727, -0.955 (pending), -0.397 dB | -0.437, -0.609, -0.375 dB |
| active_hot, worst | at most 0.3 V | 0.212 V | 0.209 V |
| trimmed gain from 3.1 to 12 GHz, tt | | 7.279 to 8.332 dB | 7.598 to 8.157 dB |
| the same, slow | | 7.105 to 8.869 dB | 7.526 to 8.571 dB |
| the same, fast | | 7.556 to 7.965 dB | 7.555 to 7.942 dB |
| 2 fLO at the RF port, LO 6.0 GHz | | -31.57, -31.83, -31.62 dBm | -31.35, -31.60, -31.42 dBm |
| code 0 at slow, code 31 at fast (6.5 GHz) | brackets 8.0 dB | 8.499, 6.688 dB | 9.171, 6.909 dB |
| mixer_core area | | 41976 um2 (198.0 by 212.0 um) | 58517 um2 (249.5 by 234.5 um) |
| CPU of the downmixer sign-off, benches and faults | | 40.3 CPU-minutes | 45.2 CPU-minutes |

The third section with CP made the band flatter and met flat_dense at every
corner, and lowered the noise estimate and the power a little. It cost area,
about 1.3 dB of IIP3 at 10.6 GHz, about 4 dB of LO-to-RF isolation and about
5 dB of the LO at the IF under mismatch, whose worst sample lies 0.27 dB inside
its row. Without CP variant three's extracted band was steeper than variant
two's.

## LO-leakage self-test

leak_detector (xschem/leak_detector.sch, with two leak_comparator blocks) finds
a gross defect that puts fLO on the RF port, with the LO running and no RF
instrument. Two synchronous channels, I and Q, driven from an RC-CR split of
each LO pin, read the RF pin through a switch that is open in normal operation.
self_test (rtl/self_test.sv, beside trim_sar and built with it by the OpenROAD
flow as downmixer_logic) powers the detector, zeroes both channels with a 6-bit
search with the coupling open, closes the coupling and tests each channel 7.5
LSB either side of its zero. The sequence takes 12 clocks at 50 MHz. The macro
gains the pins selftest, couple, zero_i5 to zero_i0, zero_q5 to zero_q0,
flag_i, flag_q and vddd. The design notes ("The LO-leakage self-test") give
the blocks and the failures met while they were built.

| Row of the project's own | Limit | Variant two (CI at 7c5af97) | Variant three (make signoff-three at ac53eff) |
|---|---|---|---|
| selftest_healthy, verdict at tt, slow, fast and 5 samples | no flag | no flag | no flag |
| selftest_margin, tt, slow, fast | at most -6 dB | -39.79, -38.18, -47.46 dB | -36.14, -33.20, -39.56 dB |
| selftest_margin_mismatch, worst of 5 | at most -6 dB | -7.32 dB | -10.50 dB |
| selftest_trip_flag and selftest_trip_flag_band, -39 dBm at the weakest phase | flags | flags at every corner and LO | flags at every corner and LO |
| selftest_trip_quiet and selftest_trip_quiet_band, -51 dBm at the strongest phase | no flag | no flag | no flag |
| selftest_model and selftest_model_band, phase sweep in 45-degree steps | 0 failures | 0 | 0 |
| selftest_2flo, -30 dBm of 2 fLO | no flag | no flag | no flag |
| selftest_2flo_margin, tt, slow, fast | at most -6 dB | -43.53, -37.05, -45.28 dB | -38.42, -35.79, -40.20 dB |
| selftest_off_current, tt, slow, fast | at most 1 uA | 3.1e-5, 5.4e-6, 5.3e-3 uA | the same |
| selftest_noise, tt, slow, fast | at most -20 dB | -29.73, -29.32, -29.98 dB | -29.74, -29.32, -29.98 dB |
| selftest_logic | 0 failures | 0 | 0 |

All figures are on the extracted core with the other blocks schematic. The
two planted defects, Q3's base open in every cell (alike in the schematics and
the layout script, so that LVS matches) and 30 fF from LO tap 1 to RF tap 1,
flag at every corner in both variants. Variant two's healthy reading under
mismatch keeps only 1.3 dB beyond the 6 dB the row asks.

![self-test channels](doc/selftest_channels.png)

The self-test rows and planted defects run for variant two in CI. CI on
7c5af97 took 246.3 CPU-minutes, over the budget of 200, and this stands in
signoff/pending. CI at 48e3361 took 618.3 CPU-minutes on a host that ran the
same self-test sequences two to three times slower. CI at 0b53cb9, with one run
a core, took 641.6 CPU-minutes and 103 minutes on 8 cores, and CI at 51f667c,
with two runs a core, 678.9 CPU-minutes and 101 minutes (design notes, "CI on a
slower host"). Variant three's last `make signoff-three`, at ac53eff, ended
with `SIGNOFF FAIL downmixer-three`: every self-test row was met and all five
planted faults were caught, but two operating points of the extracted
three-cell core failed (the system bench at fast and one headroom run with the
self-test on at tt, 85 C and 2.75 V), besides lo_if_leak_matched at fast.
These stand in signoff/pending.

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
both configurations of variant two and on variant three's mixer_core
configuration, as CI does after `make test`. `make signoff-three` runs variant
three's downmixer configuration (`signoff run signoff/downmixer.toml -D
variant=three`), which CI leaves out for its CPU budget. `make plots`
redraws the datasheet's curves from its result folders. `make layout` builds the drawn core, `make picture` redraws
doc/mixer_core.png from it, and `make crossings` runs the benches at the corner
crossings and writes doc/crossings.rst. `make clean` removes what was built but
the Python environment, and `make distclean` removes that too.

## Trim

The tester applies -40 dBm at 6.5 GHz with the LO at 6.0 GHz, pulses start,
and answers five strobes, 80 ns apart, with the IF power against -32.0 dBm.
trim_sar keeps each bit while the gain is still above target, latches the code
after the fifth strobe and raises done. Trim is set once per process at 27 C and
2.5 V, and gain falls as the code rises. The datasheet gives the sequence step
by step with its timing.
