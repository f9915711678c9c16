Design notes
============

These notes keep each design failure met while the macro was built, with its
cause and the fix. Figures come from ngspice on the schematic netlists, unless
a note names the extracted core. Runs named "fixed-code transient" were 12 ns transients of the whole macro at one
code with the IF tone read over 10 to 12 ns; they were made on the schematic
netlist of the day, before the change the note describes, and are not kept as
benches. Runs named by a ``signoff sim`` command can be repeated from the
project.

Slips in the first netlist
--------------------------

The first netlist had four slips, all fixed before the schematics were drawn.
The first two showed at the first operating point at typical. The other two were
found by reading the netlist against the plan's ratios.

- The bias block's master diode node was not brought out to the DAC bases, so
  the DAC mirror bases floated at 0.37 V.
- The NMOS reference node was not brought out to the IF-buffer sinks, so ngspice
  stopped on a singular matrix at the sink gates.
- The QREF emitter resistor was drawn at twice its ratio value (80 ohm for
  40 ohm), so the RF pair ran above its planned current and the first gains
  read 1.5 dB high at code 16 (8.19 against 6.69 dB in fixed-code transients
  at typical with the same loads).
- The IF-buffer sinks were drawn at twice the reference's current density
  with a larger degeneration, which does not mirror to 2.5 mA. They are now 50
  times the reference in width and in conductance, and the next operating point
  showed 2.35 mA in each follower.

Slow process could not reach 8.0 dB
-------------------------------------

With the loads at 74 ohm, the slow process gave 7.12 dB at code 0 in a
fixed-code transient at ss, 27 C and 2.5 V, so no code met the target. The
slower hbt wcs devices and the lower bias current (IBIAS scales with
260 / rsh_rppd) take about 1.4 dB from the typical gain. We raised the loads so
that every process brackets 8.0 dB between codes 0 and 31 with margin, and set
them again after the IF low-pass below.

RF pair above 1.5 V collector-emitter
-------------------------------------

The headroom bench at slow process, 2.75 V and -20 C found 1.544 V across an RF
pair transistor at code 31 with the LO at 10.1 GHz
(``signoff sim signoff/downmixer.toml headroom --corner slow``), the case of
finding R4 of the design review. VLOB followed VDD minus a PTAT drop D, which is
smallest when cold.

The first fix, 80 ohm of rppd in each RF pair collector, brought the worst case
to 1.473 V but cost 1.4 dB of gain at 6.5 GHz, because at typical the RF pair
then sat near zero base-collector bias, where the model's quasi-saturation takes
gain. It also steepened the gain slope over the band.

The fix kept is in the bias block. RV (4.5 kohm from VLOB to ground) adds a
nearly flat share to the current through RD, so D grows about 1.6 mV/K instead
of PTAT, and it rises with VDD, where both the RF pair and the quad want it. RD
is now 800 ohm and the PTAT sink 0.6 mA. The collector resistors were removed.
The same headroom bench then gave at most 1.43 V collector-emitter and at most
0.155 V base-collector at the slow and fast corners.

Gain falling 2.9 dB over the band
---------------------------------

Fixed-code transients at typical and code 16 gave 9.74, 8.31 and 6.88 dB at 3.1,
6.5 and 10.6 GHz. The differential IF at the core loads was flat within 0.1 dB
over the same runs, so the loss came from the emitter followers. LO feedthrough
and the sum products at the loads slewed the followers into their 1 pF loads.
We added the IF low-pass that the plan left optional, 1 pF cmim across each load
(CLP, CLN). The same runs then gave 9.95, 9.93 and 10.10 dB, and the loads were
lowered to 69 ohm to bring 8.0 dB back near mid code.

Tail mirror spread over mismatch
--------------------------------

The kit's HBT mismatch model varies each device's area by 10 percent at one
sigma, whatever its size. With QREF a single Nx = 2 device mirrored into eight
RF pair devices, the untrimmed gain at code 16 of the three mismatch samples of
the trim bench at typical (``signoff run signoff/downmixer.toml``, row
trim_code_mismatch) spread up to 1.5 dB from nominal, and one sample latched
code 31, the end of the range. QREF is now four repeated Nx = 1 diodes, each with
477 ohm of rppd (about 30 mV, against 13.6 mV on the RF side at twice the current
density), which averages the area error over four devices and damps it by the
larger degeneration. The same samples
(``signoff sim signoff/downmixer.toml trim --corner tt``) then stayed within
0.63 dB of nominal at code 16 and latched codes 19 to 21.

Simulator settings
------------------

With ``method=gear``, the damping of the second-order backward formula read the
6.5 GHz gain up to 0.7 dB low. The benches use the default trapezoidal method.
The first benches took the default tolerances with a 4 ps step limit, which
agreed with a 2 ps, reltol 1e-4 run within 0.003 dB in a fixed-code transient at
typical. The command benches now take a step limit that follows each run's
stimulus, with a looser truncation tolerance (CI time with the RF units, below).

d_cosim lowercases the path of the compiled logic, so each trim run copies the
``.vvp`` file into its own run folder under a plain name.

With the RF units and the Sallen-Key followers, the system bench's operating
point failed at fast on the extracted core: dynamic and true gmin stepping and
source stepping all failed, and ngspice reported a NaN in the HBT
self-heating. The same deck converged with the T pins held by plain sources at
0, 0.66 or 1.32 V, so the trouble lies in the first solution under the logic's
bridges. Every d_cosim run now sets ``rshunt=1e12`` (1 Tohm from every node to
ground, at most 3 pA), with which the bench gave 7.997 dB at fast
(``signoff sim signoff/downmixer.toml system --corner fast``). The fixed-code
runs converge without it and do not set it.

The trim logic runs in d_cosim, which draws no supply current, so the power
bench reads the VDD supply alone. The power row's figure is the VDD power of the
macro at the typical corner after the trim, with the LO on, taken from a
transient, and holds no VDDD power.

LO leaking to the IF
--------------------

The system bench at typical on the first cut's schematic netlists read the
6.0 GHz LO at the IF load at -33.2 dBm (``lo_if_dbm``, from ``signoff sim
signoff/downmixer.toml system --corner tt``), as strong as the -32 dBm IF tone. The DC offset
between the quad's emitter nodes was under 34 uA, so the cause was at 2 fLO.
The quad's emitter nodes swing about 90 mV at 12 GHz, which couples back through
Q1's collector-base capacitance into the RF line. The line's tap impedance turns
that into 6 to 13 mV at the Q1 bases, and Q1 amplifies it back into nc1. The Q2
bases sat on the decoupled VBIAS with 0.75 mV, so nc2 carried far less 2 fLO
current than nc1, and the quad turned the difference into fLO. These currents
and voltages come from 20 ns transients at code 17 on copies of the first cut's
schematic netlists, read over 16 to 20 ns. In the same transients, giving the Q2 bases the Q1 bases' AC
drive brought the leak to -56.4 dBm, while giving them the Q1 bases' DC left it at
-32.8 dBm.

The fix is a replica of the RF line (xref in downmixer) whose taps drive each
cell's Q2 bases through the new core ports ref1 and ref2, with its input held at
the source's 50 ohm by RREF. Each Q2 base now sees the same source network as
its Q1 base. The system bench at typical then read -71.9 dBm on the schematic
(``--schematic``) and -66.8 dBm on the extracted core. A plain resistor from
VBIAS to the Q2 bases, tried in the system bench on copies of the first cut's
schematic netlists, reached only -36.5 dBm at 12 ohm and -39.9 dBm at 25 ohm,
because the two taps need different impedances. The replica's termination adds
noise at the Q2 bases. The noise bench's DSB estimate on copies of the first
cut's schematic netlists, with and without the replica, went from 7.82 to
9.21 dB at typical and from 8.86 to 9.95 dB at slow, inside the stretch row's
11 dB.

LO leaking to the IF under mismatch
-----------------------------------

The released macro put -66.8 dBm of the 6.0 GHz LO into the IF load on the
matched netlist, but -45.6 to -31.0 dBm in 10 fixed-seed mismatch samples at
typical. The LO-leak bench (benches/lo_leak.sp) reads the same figure from an
8 ns transient at code 16 with -40 dBm of RF at 6.5 GHz, without the trim
transient. On the released netlists it read -66.48 dBm matched and -45.31 to
-31.31 dBm over the same 10 samples (``signoff sim signoff/downmixer.toml
lo_leak --corner tt --samples 10``, extracted core), within 0.5 dB of the
system bench sample by sample.

We found the mechanism with copies of those 10 sample runs in which the kit's
mismatch switch (``mm_ok=0``) was set on every device outside one group, so that
only that group drew. These runs were made with a scratch script that is not
committed.

.. list-table::
   :header-rows: 1

   * - Devices that draw mismatch
     - LO at the IF load, 10 samples
   * - All
     - -45.3 to -31.3 dBm
   * - None
     - -66.4 to -65.7 dBm
   * - RF pairs (Q1A, Q1B, Q2A, Q2B of both cells)
     - -54.5 to -32.8 dBm
   * - Quads
     - -69.3 to -61.1 dBm
   * - RF-pair degeneration RE
     - -69.1 to -62.2 dBm
   * - Loads RL, tail mirror, every block outside the core
     - -65.8 dBm or lower

The RF pairs' area draws set the leak. Each cell's Q1 and Q2 take their DC
current from VBIAS through their own degeneration, so an area error of the
kit's 10 percent at one sigma moves a transistor's current by about 7 percent.
The DC difference between nc1 and nc2 then flows through quads that switch at
the LO, which chop it into a square wave at fLO in the differential load current.
A DC current drawn from nc1 of cell A in the matched netlist showed that path
directly: 50, 100 and 200 uA gave -55.4, -48.4 and -42.0 dBm, against
-66.5 dBm with none, and left the IF tone where it was. A difference of 0.2 to
0.7 mA, which the samples' draws give, accounts for the whole spread. The quads'
own offsets mostly change their duty cycle, which gives 2 fLO rather than fLO.

Since the leak is a DC offset translated to fLO, no balancing at the RF pair
holds it without matching, and the fix is a steeper IF low-pass. The IF stays at
0.5 GHz, while the LO is at least 2.6 GHz. The options below were tried on copies
of the released sign-off netlists, with the extracted core. The noise figures
use the noise bench's method described under "Noise estimate with an IF
low-pass". The last two columns show whether the trim still brackets 8.0 dB
at the trim conditions, at the two ends of the process.

.. list-table::
   :header-rows: 1

   * - Option
     - Worst of 10 samples
     - Noise estimate, tt and slow
     - Slow, code 0
     - Fast, code 31
   * - A: released design
     - -31.3 dBm
     - 8.61 and 8.86 dB
     - 8.83 dB
     - 6.54 dB
   * - B: A without the replica line
     - -26.8 dBm
     - 6.99 and 7.43 dB
     - 8.79 dB
     - 6.48 dB
   * - C: A with one RC section (150 ohm, 0.3 pF) at each buffer input
     - -38.2 dBm
     - 8.95 and 9.26 dB
     - 8.53 dB
     - 6.51 dB
   * - D: A with two RC sections
     - -47.1 dBm
     - 9.77 and 10.24 dB
     - 7.70 dB
     - 6.12 dB
   * - E: A with three RC sections
     - -51.6 dBm
     - 9.94 and 10.46 dB
     - 6.98 dB
     - 5.71 dB
   * - F: E with 86 ohm loads and 40 ohm in each follower collector
     - -51.4 dBm
     - 9.51 and 9.97 dB
     - 8.50 dB
     - 7.40 dB
   * - G: F without the replica line
     - -47.0 dBm
     - 8.22 and 8.89 dB
     - 8.48 dB
     - 7.38 dB

Options C to E cost 0.3 to 1.9 dB of IF gain at slow, where the passives' wcs
corner lowers the poles, and E leaves the slow process short of 8.0 dB even at
code 0. Option F wins that gain back with larger loads (86 ohm, the rppd halves
4 um wide instead of 5 um). The loads' extra drop would take the followers past
1.5 V collector-emitter at 2.75 V, 85 C and code 0 (1.391 V on the released
design, plus about 0.13 V), so each follower collector now has 40 ohm of rppd
that takes 0.1 V. The three sections are 150 ohm with 0.2 pF, 49 ohm with
0.2 pF and 400 ohm with 0.15 pF, all rppd and cap_cmim, in if_buffer.

The replica line still earns its place. Without it the matched leak rises by
about 35 dB, and option G misses the -50 dBm aim by 3 dB, for 1.3 dB less noise
estimate at typical. Option F is the design.

Noise estimate with an IF low-pass
----------------------------------

The noise bench freezes the quad by DC on the LO taps and runs ``.noise`` at
6.5 GHz, so in that run the RF tone passes the whole IF path at 6.5 GHz. With the
IF low-pass of option F in the buffer, the tone and every noise source ahead of
the core loads were cut by more than 20 dB there, while the buffer's own noise
was not, and the first estimate read 25.7 dB at typical. In the mixer the wanted
tone reaches the loads at 0.5 GHz, where the low-pass passes it.

The bench now keeps the frozen run at 6.5 GHz for everything ahead of the loads
and takes the IF chain (the buffer with its low-pass, and the IF load) at the
IF. It runs ``.noise`` at 6.5 GHz and at 0.5 GHz with each device's share, and
an ``.ac`` run of the transimpedance from a differential current at the core
loads to the IF load. The post adds up the device totals, checks that they make
the total output noise, and replaces the chain's share at 6.5 GHz by its share
at 0.5 GHz scaled by the squared transimpedance ratio between 6.5 and 0.5 GHz.
The old reading is still printed as ``nf_frozen_uncorrected_6p5_db``.

On the released design the correction lowers the estimate from 9.23 to 8.61 dB
at typical and from 9.98 to 8.86 dB at slow, because the 1 pF across each load
already cut the tone at 6.5 GHz by about 11 dB against 0.5 GHz. These figures
come from copies of the released sign-off runs of the noise bench with the new
deck, extracted core.

LO at the IF at the bottom of the band
--------------------------------------

The three RC sections held the LO at the IF load under -50 dBm in 10 mismatch
samples with the LO at 6.0 GHz, but not at 2.6 GHz, where the same samples
read up to -35.3 dBm (six of ten above -50 dBm). The low-pass also tilted the
gain across the 499.2 MHz channel around the 0.5 GHz IF by 3.3 dB at typical
and 4.2 dB at slow. A filter holds a DC offset chopped to fLO only where fLO is
far from the IF, so the imbalance is now removed where it starts.

The imbalance is the difference between the DC currents of Q1 and Q2 of a
cell. The kit draws each HBT's area alone, with 10 percent at one sigma
whatever the size, which is about 2.5 mV of V_BE. Two levers act on it. Each
side split into more instances averages the draws, by the square root of their
number. A larger DC drop in the emitters divides the V_BE error by V_T plus
that drop, so the side current moves less for the same draw. The drop cannot
also be RF degeneration, or the gain would fall with it. We therefore tied the
emitters of each side to one node, took the DC to ground through RD, and
joined the two nodes at RF through RS and CC, so that at RF Q1 and Q2 form a
degenerated differential pair while at DC each side sees RD.

The options were run on copies of the sign-off netlists with every block
schematic, code 16, each change added to the one above it unless the row says
otherwise. The leak is the worst and the power mean of the 10 mismatch samples
at typical with the LO at 2.6 GHz (``signoff sim signoff/downmixer.toml
lo_leak --schematic --samples 10``). The tilt is the larger of the gains at
0.25 and 0.75 GHz against the gain at 0.5 GHz, at typical and slow (bench
if_response). The noise is the stretch row's estimate at typical and slow
(bench noise). The code-0 and code-31 gains at 6.5 GHz come from 12 ns
fixed-code transients at slow and fast, read over 10 to 12 ns. 2 fLO is the
isolation bench's lo2_rf_dbm at typical. None of these copies is kept.

.. list-table::
   :header-rows: 1
   :widths: 24 13 11 11 14 14 13

   * - Option
     - Leak at 2.6 GHz, worst (mean)
     - Tilt tt, slow
     - Noise tt, slow
     - Slow code 0, code 31
     - Fast code 0, code 31
     - 2 fLO at RF
   * - A, released (three RC sections, 86 ohm loads)
     - -35.3 (-41.2) dBm
     - -1.80, -2.25 dB
     - 9.45, 9.89 dB
     - 8.93, 4.69 dB
     - 11.55, 7.40 dB
     - -35.3 dBm
   * - B, A without the RC sections
     - -24.8 (-30.4) dBm
     - -0.48, -0.68 dB
     - 8.58, 8.81 dB
     - 10.81, 6.67 dB
     - 12.57, 8.47 dB
     - not run
   * - C, each RF transistor as ten Nx = 1 units with their own degeneration
     - -32.9 (-40.9) dBm
     - -0.48, -0.68 dB
     - 8.55, 8.78 dB
     - 10.76, 6.51 dB
     - 12.52, 8.41 dB
     - -34.7 dBm
   * - D, C with each side's 20 units on one emitter node, 40 ohm RD, RS and CC
     - -43.0 (-48.2) dBm
     - -0.48, -0.67 dB
     - 8.54, 8.77 dB
     - 10.66, 6.97 dB
     - 12.31, 8.76 dB
     - -32.0 dBm
   * - E, D with 40 units a side
     - -46.4 (-50.5) dBm
     - -0.56, -0.77 dB
     - 8.44, 8.72 dB
     - 10.13, 6.64 dB
     - 12.45, 9.19 dB
     - -28.2 dBm
   * - F, E with the Sallen-Key low-pass, no load capacitors, 68 ohm loads
     - -54.6 (-58.7) dBm
     - -0.22, -0.65 dB
     - 9.35, 9.94 dB
     - 8.65, 5.12 dB
     - 10.87, 7.60 dB
     - -28.2 dBm
   * - G, D with the Sallen-Key low-pass, no load capacitors, 68 ohm loads
     - -52.1 (-56.9) dBm
     - -0.15, -0.55 dB
     - 9.43, 9.90 dB
     - 9.03, 5.33 dB
     - 10.60, 7.06 dB
     - -31.7 dBm

The units alone (C) bought 10.5 dB on the mean, as twenty draws a side against
two predict. The DC drop (D) bought 7.3 dB more, against the 10 dB that 94 mV of RD drop
against 13 mV before would give if V_BE were the only error. Twice the units (E) bought 2.3 dB more,
but doubled Q1's collector-base capacitance and with it the 2 fLO that reaches
the RF port, which the self-test must not mistake for a leak. We kept the 20
units of G.

D and E leave too little margin without a low-pass, and the IF channel allows
only about 1 dB of tilt at slow. Passive RC sections have real poles and droop
across the channel long before they cut 2.6 GHz. Each follower is therefore
also a unity-gain Sallen-Key stage: R1 (114 ohm, after the 68 ohm load) and R2
(200 ohm) lead to the base, C1 (1.26 pF) returns from their junction to the
follower's own output, and C2 (0.14 pF) sits from the base to VDD. With the
follower's gain of about 0.8 into its 50 ohm half of the load, the pole pair
sits near 1.9 GHz with a Q of about 0.7. It gives about 12 dB at 2.6 GHz at
typical against the load pole alone, and tilts the channel by 0.15 dB at
typical and 0.55 dB at slow. The 1 pF load capacitors of the core were removed,
since with the new filter they only added tilt. A smaller R1 and R2 were tried
for noise (R2 of 120 ohm with the capacitors scaled up): the estimate fell by
0.3 dB and the slow tilt grew to 0.79 dB, so the values above were kept.

The emitter tie costs 2.7 dB of 2 fLO at the RF port against C (option D), and
the low-pass and smaller loads cost about 0.9 dB of the noise estimate against
D, so the noise returns to the released figure rather than to the figure
before any low-pass.

RD is four 160 ohm rppd units a side. Its drop raised VBIAS, so RREF1 to RREF4
grew from 477 ohm to 1.9 kohm, which keeps the tail current and makes the mirror
one of matched drops. The loads went from 86 to 68 ohm, so that 8.0 dB falls
near code 20 at typical.

Without the load capacitors the quad collectors carry the 2 fLO and sum
products unfiltered, and the headroom bench found 1.496 V across a quad
transistor at slow process, 85 C, 2.75 V and code 31. RD of the bias block went
from 800 to 760 ohm, which raises VLOB by about 40 mV. The same bench then gave
at most 1.456 V collector-emitter and 0.207 V base-collector forward bias, the
latter on an RF-pair unit at 2.25 V and -20 C (``signoff sim
signoff/downmixer.toml headroom --schematic``).

2 fLO at the RF port
--------------------

The isolation bench now also prints the 12 GHz power that reaches the RF
source, ``lo2_rf_dbm``. On the released design it read -35.26, -36.03 and
-34.89 dBm at tt, slow and fast and -35.83 to -34.79 dBm over the five mismatch
samples (``signoff sim signoff/downmixer.toml isolation``, extracted core). In
hand-run copies of the schematic isolation deck at tt, each quad's common
emitters swung 89 mV at 12 GHz, the RF taps carried 6.6 and 13.4 mV, and the
IF loads' common mode carried 22 mV at 12 GHz, close to antiphase with the
emitters. The tries below were made in such copies at tt with the LO at
6 GHz, schematic core, and the gain is that of fixed-code transients at code 16.
With no change they read -34.57 dBm and 8.325, 8.294 and 8.508 dB at 3.1, 6.5
and 10.6 GHz.

.. list-table::
   :header-rows: 1

   * - Try
     - 2 fLO at the RF port
     - Gain at 3.1, 6.5 and 10.6 GHz
   * - LO 3 dB weaker at the quads
     - -37.8 dBm
     - 8.206, 8.158 and 8.237 dB
   * - LO 6 dB weaker at the quads
     - -41.4 dBm
     - 7.922, 7.859 and 7.835 dB
   * - 100 fF from each quad emitter node to ground
     - -35.1 dBm
     - 8.182, 7.834 and 7.828 dB
   * - 300 fF from each quad emitter node to ground
     - -37.1 dBm
     - 7.512, 6.555 and 6.537 dB
   * - Cascode of 2 x Nx = 10 over each RF pair, base on an ideal 1.25 V
     - -78.6 dBm
     - 8.175, 7.999 and 7.687 dB
   * - RF line at 40 ohm
     - -36.2 dBm
     - 8.066, 7.521 and 7.188 dB
   * - 75 fF cmim from each tap of both RF lines to both IF loads, tap pads
       10.5 to 3.5 um
     - -47.1 dBm
     - 8.184, 8.041 and 8.312 dB

The weaker LO costs gain and band slope. Capacitance on the emitter nodes does
little, since they behave as a voltage source. The cascode nearly removes the
path, but it already puts the RF pair 0.35 V and itself 0.23 V into forward
bias at typical, which active_cold cannot hold at 2.25 V and -20 C.

The last try cancels the current that Q1's collector-base capacitance drives
into each tap with the loads' common mode, which carries the 2 fLO in antiphase.
On copies of the released sign-off netlists with the extracted core it read
-50.94, -53.19 and -49.76 dBm at tt, slow and fast, with every row met. It
cost three codes of the trim range at slow (the slow trim latched code 5 instead
of 8), 0.55 dB of noise estimate at slow (10.53 dB by the old method) and 1.3 dB
of S11 at tt, and it rests on the phase of the loads' common mode. The IF
low-pass against the LO leak needs that slow trim range, since with it the slow
trim already latches code 5, and its larger loads move that phase. So the change
was not kept, and 2 fLO at the RF port stays at about -35 dBm. It gates nothing.

MIM area limit
--------------

The first drawing of the core placed CDEC as one 82 um square cap_cmim, and the
kit's DRC refused it (MIM.g, at most 5625 um2 a device) in ``signoff run
signoff/mixer_core.toml --only drc,lvs``. CDEC is now four 41 um
squares in the schematic and in the layout, with the same total area.
Bias's VLOB capacitor CD, one 82 um square as well, is split the same way into
CD1 to CD4 in its schematic, before the bias is drawn. The stability bench at
typical and the isolation bench at every corner read the same figures before
and after the split (``signoff sim signoff/downmixer.toml stability --corner
tt`` and ``signoff sim signoff/downmixer.toml isolation``, extracted core).

Slips in the drawing
--------------------

When the Q2 bases moved to the new ports ref1 and ref2, the VBIAS line under
the cells was shortened, and the vbias port label was left outside it on a patch
of its own. LVS (``signoff run signoff/mixer_core.toml --only drc,lvs``)
reported the port vbias without the QREF bases and collectors and CDEC's top
plate. The
label now sits on the line.

The drawn core against its schematic
------------------------------------

Magic's extraction of the drawn core (``signoff extract signoff/mixer_core.toml
mixer_core``) adds 13.5 fF of wiring at each RF tap,
17 fF at each LO tap, about 39 fF on each IF load node and about 24 fF on each
quad emitter node. The tap wiring lowered the RF line's impedance, so the line
pads were made smaller by the same capacitance (RF 10.9 to 10.5 um, LO 11.5 to
11.0 um). The table gives the figures at typical from ``signoff sim
signoff/downmixer.toml BENCH --corner tt``, on the schematic netlists with
``--schematic`` and on the extracted core without it. All three columns have the
replica RF line.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic, first pads
     - Extracted, first pads
     - Extracted, pads re-sized
   * - Trimmed gain at 6.5 GHz (trimmed)
     - 8.076 dB, code 17
     - 8.049 dB, code 16
     - 8.005 dB, code 17
   * - Flatness at 3.1 GHz
     - 0.087 dB
     - 0.186 dB
     - 0.123 dB
   * - Flatness at 4.5 GHz
     - 0.053 dB
     - 0.118 dB
     - 0.074 dB
   * - Flatness at 8.5 GHz
     - -0.168 dB
     - -0.214 dB
     - -0.205 dB
   * - Flatness at 10.6 GHz
     - 0.218 dB
     - 0.125 dB
     - 0.126 dB
   * - Largest S11 (s11)
     - -14.29 dB
     - -13.89 dB
     - -14.32 dB
   * - LO-to-RF isolation (isolation)
     - 113.8 dB
     - 96.48 dB
     - not run
   * - Worst of 5 mismatch samples (isolation)
     - 63.78 dB
     - 57.93 dB
     - not run
   * - LO at the IF load (system)
     - -71.9 dBm
     - -66.7 dBm
     - -66.8 dBm

The isolation drops by 17 dB once extracted and stays far above the 35 dB
limit. The drawing routes the two LO phases of each cell alike but not
identically, and the extraction gives LON 0.4 fF more than LOP in each cell,
which is a likely cause. No run has isolated it. The pad change does not touch the LO-to-RF path, so isolation was not
run again for the last column; the full sign-off run gives it.

Compression at 10.6 GHz
-----------------------

The model bench's compression sweep at typical (``signoff sim
signoff/downmixer.toml model --corner tt``, extracted core) put the input 1 dB
compression point at -15.2 dBm and the fitted intercept at -5.5 dBm. At that
point the IF tone is about 0.28 V peak across the 100 ohm load, so each
follower swings about 2.8 mA into its 50 ohm half of the load, which is the
2.5 mA that its sink carries. The compression is therefore set by the emitter
followers' class-A current and not by the degenerated RF pair. Short sweeps at
typical and code 16, with the sweep levels of the model bench on copies of
the sign-off netlists, moved the fitted intercept very little for slips in the
RF path's bias. VLOB lowered by 0.53 V (RD twice its length) left it at
-5.6 dBm. Slips in the followers moved it, but not far. The sinks' reference
NMOS at ten times its width gave -14.2 dBm, and a follower at Nx = 1, on one
side or on both, raised it to -4.9 and -2.7 dBm, because it also took gain.

Only slips that cut both follower sinks by about ten times took the intercept
below -18 dBm, and then only just, because the gain falls with the current. The
planted fault of the model (the PMOS that feeds the sink reference at 2 um for
20 um) gave -18.74 dBm at typical, -19.65 dBm at slow and -17.85 dBm at fast
on a patched copy (``signoff sim signoff/downmixer.toml model``), with the gain
at 6.5 GHz down to 0.1 to 3.4 dB at code 0. It is caught at typical and slow
with 0.7 and 1.7 dB to spare.

The first sweep ran from -40 dBm in steps of 3 to 5 dB. With a fault that
compresses early, fewer than two of its levels lay within the fit's 1 dB, and
the bench stopped instead of printing a low intercept. The sweep now holds -35
and -30 dBm as well. Later the sweep dropped -35, -30, -5 and -2 dBm again
to save CPU time, and kept -25 and -20 dBm for that case.

The model's planted fault on the new RF pairs
---------------------------------------------

With the RF units, the Sallen-Key followers and 68 ohm loads, the fault above
no longer took the intercept below the limit. On copies of the sign-off
netlists with every block schematic (``signoff sim signoff/downmixer.toml
model --schematic``), the design read -5.93, -7.71 and -4.02 dBm at typical,
slow and fast. The PMOS at 2 um for 20 um read -13.53 dBm at typical and
-13.79 dBm at slow, with the gain at 6.5 GHz down to -1.2 dB, and the fast
run stopped at -2 dBm with a time step too small. We tried six more slips
outside the drawn core, each patched into a copy of the project and run with
the drawn core extracted (``signoff sim signoff/downmixer.toml model``).

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Slip
     - Intercept tt, slow, fast
     - Trimmed gain tt, slow, fast
   * - Follower sink degeneration RSP and RSN ten times too long
     - -11.41, -12.12, -10.02 dBm
     - 6.21, 4.59, 7.52 dB
   * - LO line termination ten times too long
     - -3.62, -5.32, -2.94 dBm
     - 8.07, 7.99, 8.10 dB
   * - RD of the bias block at half its length (VLOB about 0.3 V up)
     - -5.62, -7.24, -4.08 dBm
     - 7.99, 8.05, 8.10 dB
   * - RD of the bias block at 1.5 times its length (VLOB about 0.3 V down)
     - -5.53, -7.22, -3.94 dBm
     - 8.00, 8.11, 7.97 dB
   * - Follower collector resistors five times too long
     - -5.58, -7.17, -4.07 dBm
     - 8.04 dB at typical
   * - Turnaround PMOS MP1 at w=65u for 130u
     - -5.73, -6.58, -4.08 dBm
     - 4.60, 3.38, 5.58 dB

None came near -18 dBm. At 10.6 GHz the RF pairs and the followers clip at
about the same input (about -15 to -17 dBm for 1 dB of compression), and a
slip that cuts either one's current also cuts the gain, so the input-referred
intercept hardly moves. MP1 at a tenth of its width stopped the model bench,
because its sweep then never compressed by 1 dB.

The planted case is now MP1 at half its width, which halves the tail current.
Even code 0 cannot bring the gain back, and the model, fitted to the transistor
runs at each corner, reports it. A row of the project's own, model_gain_6g5,
holds the model's trimmed gain at 6.5 GHz to the specification's gain band of
7.0 to 9.0 dB at every corner, and the fault is aimed at it. On its copy above
it is caught by at least 1.4 dB (fast). The intercept row itself is not the
target of any planted case.

The model's trim conditions
---------------------------

The first model bench trimmed the model on the corner's own gain table, while
the transistors trim at 27 C and 2.5 V. At slow and fast the two trims would then
run at different temperatures and supplies, and agree_6p5_db would hold the
gain's drift as well as the model's error. The bench now also reads the gains at
6.5 GHz at the trim conditions, the model trims on those, and its IF tone is then
read with the corner's table at the latched code, as the transistors' is.

Flow traps
----------

Four traps of the stock OpenROAD flow were met while closing the trim logic
(``python3 -m flow.run``).

- A core area of 20 to 124 um snapped to rows of 3.78 um and came out 98.28 um
  high, under the 100 um that the power ring needs. The core's edges are now set
  on the site grid.
- This version of the flow places the fill cells after detailed routing, so the
  router's violation count would not cover them. A hook places them before
  routing. The router then went from 35 violations in its first pass to none in
  its fourth.
- The final metrics file names the instance count twice (with and without
  fill), and a plain JSON reader keeps the last. The script refuses a repeated
  name and reads the standard-cell count.
- check_setup warned that rst_n had no input delay although it carries a
  5 ns maximum-delay bound. It now has a zero input delay, and the script
  fails on any check_setup warning.

CI time
-------

CI on a clean clone of the released macro took 91 CPU-minutes, and the 250 ns
production-trim transient in d_cosim cost about 200 CPU-s each time it ran. Two
changes took most of that out without moving a figure.

The trimmed and model benches now take their code from trim_sar in Icarus
(benches/logic/trim_steps.sv), driven strobe by strobe from Python. Each
strobe is answered by one 31 ns fixed-code run at 27 C and 2.5 V that holds the
tester's own band-pass and square-law detector, read 20 ns after the code is
set as in the whole trim. The system, trim and power benches keep the whole
trim in d_cosim, the power bench because the specification's power row reads
the power after a trim with the logic in d_cosim. A shorter read was tried first, the IF power over 2 ns after 6 ns. It
latched code 22 instead of 23 at fast on the released design, because the
tester's detector integrates for about 10.1 ns (it starts 40 ps before its
window and the flop samples 60 ps after it) and reads up to 0.09 dB above the
IF power, while the deciding steps lay 0.023 to 0.049 dB from the threshold. On
the released design the stepped trim gave the same codes as the whole trim at
tt, slow and fast (17, 8 and 23) and the same figures in the trimmed and model
benches to the last printed digit (``signoff sim signoff/downmixer.toml
trimmed model``, old and new benches, extracted core). On the current design the
stepped trim latched 19, 5 and 27 at tt, slow and fast, the codes of the system
bench at tt and of the trim bench at slow and fast.

ngspice drops its truncation tolerance from 7 to 1 as soon as any event-driven
device is in the deck. A run of the macro at a fixed code read 20,286 time points
in 80 ns without such a device and 33,359 with a lone digital clock that drives
nothing, and the same 33,359 without one when trtol was set to 1. The d_cosim
runs now set ngspice's ``xtrtol`` to 7, the tolerance of every fixed-code run.
The system bench then gave the same codes (19, 7 and 27) and gains within
0.001 dB at tt, slow and fast, and the trim bench the same codes at slow, fast
and its three samples (``signoff sim signoff/downmixer.toml system trim``,
extracted core). A trim transient fell from about 180 to 95 CPU-s.

The trim bench also skips its settling run in mismatch samples, since
settle_ns is read at slow and fast, and the logic bench's model tester samples
the IF every 4 ps instead of every 1 ps, with the same 32 landings and the same
166 failures under the planted logic fault.

With the IF low-pass, the LO-leak bench and the band sweep added, the whole of
.ci/run on a fresh clone took 54.6 CPU-minutes and 15.6 minutes on 8 cores, by
its own CPU summary.

The RF units raised the macro from 55 to 127 HBTs. A 16 ns run of the LO-leak
deck at typical took 3.65 CPU-s on the released netlists, 6.83 CPU-s with 20
Nx = 1 units a side and 5.24 CPU-s with 10 Nx = 2 units a side, the last with
its RD drop raised to about 120 mV (schematic copies, run one after another on a loaded machine).
That last variant read -57.6 dBm power mean and -52.8 dBm worst over the same 10
samples at a 2.6 GHz LO, against -56.9 and -52.1 dBm for the 20 units, but it
was found after the core was drawn and is not built. KLU, now set in every
transient bench, took the run with 20 units from 7.8 to 5.8 CPU-s with the LO
and IF tones equal to eight digits, and it saved about 15 percent of the whole
sign-off. ``make signoff`` then summed 88.6 CPU-minutes over its benches and
faults, against the 60 that this step aimed at.

CI time with the RF units
-------------------------

A ``make signoff`` with the fixed-code runs already read from 2 ns, but the
step limit still at 4 ps, summed 177.7 CPU-minutes over its benches and faults. The
machine was slower per run than the one of the CI figure above (the system
bench at typical took 237 CPU-s alone against 163), and eight runs at once
slowed each by a further third or more. The changes below cut the simulated
work without moving a figure by more than 0.03 dB.

The runs quoted below, unless named otherwise, were ngspice runs of the bench
decks at typical on copies of the sign-off netlists, with the extracted core
and the other blocks schematic. The gain of a fixed-code run settles within
2 ns of its start, once the lines and the IF low-pass have filled. A 40 ns run at typical, code 16 and 6.5 GHz
read 7.9466 dB over 2 to 4 ns and 7.9369 dB over 6 to 8 ns, and then drifted
slowly to 7.915 dB at 40 ns as VBIAS follows the LO's rectified base current.
At 10.6 GHz (-40, -8 and -2 dBm) and 3.1 GHz the 10 ns windows from 2 and 6 ns
differed by 0.007 dB at most. Every fixed-code run is now read from 2 ns, the
LO-leak deck over 2 to 12 ns and the IF-response deck over 2 to 10 ns. On the
same records the three leak figures at typical moved by under 0.01 dB and the
five IF gains by 0.008 dB at most.

At the default truncation tolerance of 7, ngspice held an 8 ns run at 6.5 GHz
near 5 ps whatever the step limit. A 7 ps limit took 7836 iterations against
6883 at 4 ps, because it only added rejected steps. With the tolerance at 20
the step limit governs. The command benches now take a limit of 1/(20 f) of
the run's highest stimulus, in whole ps (7 ps at 6.5 GHz, 16 ps at 3.1 GHz,
4 ps at 10.6 GHz), with the tolerance at 20.

.. list-table::
   :header-rows: 1

   * - Run at typical, code 16
     - Step limit, tolerance
     - Gain
     - Iterations
   * - 6.5 GHz, 8 ns
     - 2 ps, 7
     - 7.9428 dB
     -
   * - 6.5 GHz, 8 ns
     - 4 ps, 7
     - 7.9369 dB
     - 6883
   * - 6.5 GHz, 8 ns
     - 7 ps, 20
     - 7.9320 dB
     - 4395
   * - 3.1 GHz, 12 ns
     - 4 ps, 7
     - 8.2990 dB
     - 10980
   * - 3.1 GHz, 12 ns
     - 16 ps, 20
     - 8.3173 dB
     - 3536

The system bench's whole trim at typical latched code 16 either way, with the
gain 7.884 against 7.890 dB and the LO at the IF -72.06 against -72.10 dBm, and
took 128 CPU-s against 237. The headroom bench keeps 4 ps, because it reads
peaks from the time points. The decks keep the default tolerance. With the
tolerance at 20 and the same step limits, the LO-leak deck read the leak at a
2.6 GHz LO 0.16 dB lower at typical and 0.23 dB lower in the worst sample, so
it was not changed that way. Its 2.6 GHz run alone now takes a 10 ps limit,
which read the same leak at typical and -54.59 against -54.51 dBm in the worst
sample, for a sixth less CPU time over the deck's 11 runs at typical.

Reading the gains at 10.6 GHz over one IF period (2 to 4 ns) was tried and
not taken. On the circuit it agreed with the 10 ns window within 0.01 dB, as
the LO and the RF plus LO product at the IF load lie 29 to 36 dB under the IF at
-40, -8 and -2 dBm of RF, and a tone that does not fit 2 ns leaks into the IF
bin at most 1/60 of its amplitude from 19 bins away. The benches' behavioural
stand-in, an ideal multiplier without a low-pass, carries the RF plus LO product
at the level of the IF, and its 10.6 GHz deviation then read 0.11 dB against a
test that allows 0.05 dB. A reading that holds for the circuit but not for the
stand-in was not worth the saving. The sweep keeps -40, -25, -20, -17, -14,
-11 and -8 dBm at 10.6 GHz with its 10 ns window. In the CI run below it gave
an intercept of -5.57 dBm and a 1 dB point of -15.24 dBm at typical, against
-5.59 and -15.24 dBm with eleven levels.

Two other savings were measured and not taken. A trim DAC with one device for
each bit group, 9 HBTs in place of 31, ran no faster than the 31 units. Half of
CDEC shortened the tail settling after a 0 to 16 step from 50 to 42 ns at
typical, but only that much, because the DC blocks of the RF line and of its
replica load VBIAS through their 50 ohm terminations. From the 12 ns time
constant we estimate about 20 pF on VBIAS with CDEC. It cost 1.5 dB of S11 at
typical. The 10 Nx = 2 units a side above would save
about a fifth of every transistor run, but need another drawing of the core.

In .ci/run on a fresh clone the benches and faults then summed 118.8
CPU-minutes, and the whole run 122.7 CPU-minutes in 28.3 minutes on 8 cores.
That is still twice the aim of 60 CPU-minutes on this machine. The next saving
would be the 10 Nx = 2 units, and the tail settling needs a lower impedance at
VBIAS in any case.

CI time with fewer and shorter runs
-----------------------------------

The stepped trim of the trimmed and model benches made five 31 ns runs with
the tester's detector at each corner, about a third of those benches' time.
Each strobe is now answered from a 4 ns fixed-code run at 27 C and 2.5 V, the
run that the model bench already makes for its trim table at codes 0, 8, 16,
24 and 31. From 2 to 4 ns the run holds whole periods of the IF, RF and LO, so
its IF there is periodic. The bench evaluates the tester's band-pass and
square law on that steady state (tester.detector_margin_db), over the same
interval as in the whole trim, from 40 ps before the window to the flop's
sample. On the records of the CI run of the section above it read the detector
0.02 to 0.03 dB higher than the 31 ns runs at codes 0, 8, 16, 24 and 31 at tt,
slow and fast, because the gain of a fixed-code run still drifts down slowly
between 4 and 30 ns as VBIAS follows the LO. Every decision of the three
stepped trims in that run lay further from the threshold than that (the
closest, code 16 at tt, read -0.042 dB in the 31 ns run and -0.016 dB from the
steady state), so the same codes follow. At typical, whose conditions are the
trim conditions, the model bench also takes its 6.5 GHz table and trimmed gain
from those runs, and the trim bench's exhaustive sweep uses the same run.

Gains at 3.1 and 10.6 GHz were read over 10 ns, the shortest window of whole
RF, LO and IF periods. They are now read over one IF period from 2 ns, as at
the other frequencies, by a least-squares fit that holds the IF with its second
and third harmonics and the first three LO harmonics with up to two IF periods
either side (tester.products). On the records of the same CI run (the model
bench's band table and compression sweep and the trimmed bench's gains, at
every corner) the fit read within 0.015 dB of the 10 ns DFT. It also reads the
behavioural stand-in exactly, whose ideal multiplier puts the RF plus LO
product at the IF's level, where a plain DFT over 2 ns read 0.11 dB off. A fit
with a linear drift term was tried first. Over one IF period a ramp resembles
the IF itself, and that fit read up to 0.53 dB off at 3.1 GHz.

The LO-leak deck's runs at 6.0 and 10.1 GHz now end at 4 ns and are read over
one IF period from 2 ns, the 10.1 GHz one by the same fit. On the records of
the same CI run they moved by at most 0.11 dB against the 10 ns window, with
both leaks 10 dB or more under the limit. The 2.6 GHz leak, 4.6 dB from its
limit in the worst sample, keeps its 10 ns window, because a 2 ns fit there
read up to 0.5 dB off.

CPU time on this machine moves with the load on its host. The same 4 ns run
took 1.8 to 3.7 CPU-s during this work, and the trimmed bench at typical took
72 CPU-s once and 120 CPU-s an hour later with the same figures. The netlist
trials below were therefore compared by callgrind's instruction count for a
1 ns fixed-code run at typical, which was 4.06 billion for the design. Eight
runs at once then took about a fifth more CPU time each than four, so `make
signoff` ran four at once until the change in "CI on a slower host". CI no
longer runs `make typical`, whose run is the system bench at typical, which the
sign-off makes as well.

Two netlist changes were tried for CPU time and not kept.

- Each of the trim DAC's bit groups as one HBT and one resistor instance with
  the multiplier m of its unit count: the same gain to 5e-6 dB and 3.45 billion
  instructions. With it, a fresh-clone .ci/run summed 61.3 CPU-minutes, but
  trim_code_mismatch read 2 LSB in its first sample. A mismatch sample then
  draws one error for a whole group, four times the spread of the sixteen
  units' own draws in the MSB, and the step from code 15 to 16 of that sample
  shrank to 0.065 dB. The unsettled tail at the first step (review row L5) then
  kept the MSB. The units stay separate, because the multiplier misstates their
  mismatch.
- Ten Nx = 2 units a side instead of twenty Nx = 1, in four rows of five, with
  RD at two 100 ohm units a side (117 mV) and RREF at 2.3 kohm: 2.82 billion
  instructions with the DAC change above. The redrawn core passed DRC and LVS
  at the first try and its trimmed gain at typical was 8.056 dB at code 17. The
  matched leak at a 2.6 GHz LO fell to -73.0 dBm at typical, but two of the ten
  mismatch samples read -48.5 and -49.6 dBm (``signoff sim
  signoff/downmixer.toml lo_leak --samples 10`` on a copy of the project with
  that change, which is not kept), against -54.6 dBm at worst for the twenty
  units. Half the draws a side cost more than the larger drop won back, so
  the core keeps its twenty units.

Three .ci/run of the kept changes on fresh clones gave the same values.csv and
summed 71.0, 87.5 and 97.9 CPU-minutes, in 24.0, 29.6 and 32.4 minutes on 8
cores, against 122.7 CPU-minutes for the release before them. Other runs shared
the machine for part of the first. In the other two, alone on the machine,
pytest took 73 and 71 s against 57 s, so the spread is the host's. Against the
CI run of the section above, the gains moved by at most 0.009 dB (flat_10g6 at
typical from -0.743 to -0.734 dB), the intercept by at most 0.006 dB and the
leaks at 6.0 and 10.1 GHz by at most 0.1 dB, in a sample at -73.5 dBm. The aim
of 60 CPU-minutes is not met after three recorded attempts, and
signoff/pending holds it.

Tail settling
-------------

The tail settles within 0.02 dB 64 ns (slow) and 46 ns (fast) after a 0 to
16 code step, longer than the tester's 40 ns step (review row L5). One fix was
tried on copies of the trim bench's settling decks at slow and fast from the CI
run of "CI time with the RF units", with the extracted core and the other
blocks schematic: four times the reference
current, with MP1 at 52 fingers, RREF at a quarter (w = 4 um), each DAC
resistor four times as wide and each switch four times as wide. The settling
fell to 32 ns at slow and 22 ns at fast. VBIAS then moved with a time constant
near 3 ns, but the gain at code 16 rose by about 2 dB, because QREF then ran at
twice the RF units' current density, and a tail of about 0.05 dB stayed for
30 ns. The DAC's switches kick its base node (IBIAS, about 75 mV for 1 ns)
when a group turns on, QT passes the kick to the turnaround's gate gp, and gp
recovered over some 20 ns with MP1's fourfold gate. The change was not kept. A
fix needs the DAC's kick kept off the bias block as well as a lower impedance
at VBIAS.

Settling read from a short record
---------------------------------

The settling run first ended 54 ns after its 0 to 16 code step and took its
final value as the mean of its last three 2 ns readings. The tail decays with
a time constant of about 13 ns (VBIAS against QREF), so at slow the IF power
was still falling there, and the final value moved with the record. That run
gave 48 ns at slow and 42 ns at fast, and the documents said that the tester
read 12 ns after the slowest corner had settled.

The run now goes on to 150 ns past the step and takes its final value from the
last 20 ns. settle_time fails when the settled reading lies less than 40 ns,
about three time constants, before the end of its record, and its tests hold
a 13 ns exponential on a long record to its known settle time and fail it on a
record cut at 54 ns. The trim bench at 27 C and 2.5 V (``signoff sim
signoff/downmixer.toml trim`` at slow and at fast, extracted core, other blocks
schematic) then gave 64 ns at slow and 46 ns at fast, so the tester's 60 ns
wait ends 4 ns before the slow tail has settled. Over the tester's reading, 60
to 70 ns after the step, the IF power lies 0.017 dB (slow) and 0.002 dB (fast)
above its settled value. The smallest DAC step in the same runs' sweep is
0.083 dB at slow and 0.080 dB at fast, between codes 0 and 1. The logic
latched 4 at slow, the sweep's nearest code, and 22 at fast, where the sweep's
nearest is 23 (7.969 dB) and 22 (8.108 dB) is the highest code at or above
8.0 dB, so trim_code holds at both.

The circuit and the tester's timing were left as they are. The row trim_settle
holds the settling to the 60 ns wait at slow and fast and stands in
signoff/pending for slow. The settling times of the trials in "Tail settling"
and in "CI time with the RF units" were read by the earlier run and were not
measured again, so they are likely short as well. The longer run took 234 and
224 CPU-s at slow and fast.

A balanced drawn core
---------------------

The first drawing of the RF units put -60.1 to -64.1 dBm of a 2.6 GHz LO into
the IF load on the matched netlists, against -88.7 dBm with the core's extracted
capacitors taken out. The quad emitter nodes nc1 and nc2 of each cell act on
the load with opposite signs, so every fF of difference between them, to ground
or to any other net, is about -80 dBm of fLO at the load. That drawing ran nc1
and nc2 on trunks of different lengths, at different distances from the bases,
the emitters and the LO lines.

Each cell is now drawn as two mirror images about its own vertical axis. Its 40
RF units stand in 4 rows of 10, in the order Q1, Q2, Q2, Q1, and each row is
symmetric about the axis. A Q1 row takes its base, emitter and collector straps
to trunks on the left and a Q2 row to the same trunks mirrored on the right, so
that nc1, e1 and the RF input have the wiring of nc2, e2 and the reference
input. An RD unit stands at each end of every row. The quad is a 2 by 2 above
the array, nc1 in the left column and nc2 in the right, each column fed by its
own riser and by the LO phase on its own side. The two phases cross once, at the
axis, on metal3 and metal4 along mirrored paths, and OUTP and OUTN leave up the
axis. RS and CC now lie below the array.

Three steps were needed, each read with the lo_leak bench at typical
(``signoff sim signoff/downmixer.toml lo_leak --corner tt --samples 0``) at LO
2.6, 6.0 and 10.1 GHz, on the extracted core with the other blocks schematic. The first row comes from the CI run of the same bench at
687d1a0.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - Drawing
     - Matched LO at the IF, tt
   * - Before, at 687d1a0
     - -61.40, -72.08, -64.85 dBm
   * - Mirrored cell, the trunks of the reference side shorter
     - -72.52, -80.56, -77.74 dBm
   * - Trunks of both sides over the same heights
     - -72.69, -80.42, -77.50 dBm
   * - Grounded metal1 and metal2 shields between the rows and around the array
     - -79.77, -81.12, -75.56 dBm

Without the shields nc1, whose Q1 rows are the outer two, faced open space on
one side, which left it about 1 fF more to ground and 1.4 fF less to its own
base than nc2. The table gives cell A's extracted capacitances at typical
before and after (``signoff extract signoff/mixer_core.toml mixer_core``, then
``python3 -m layout.capacitance mixer_core.spice xa_nc1 xa_nc2``). Cell B's
figures differ from cell A's by at most 0.13 fF before and 0.01 fF after. A
net on nc1's side is paired with its mirror on nc2's side.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Capacitance (fF)
     - nc1 before
     - nc2 before
     - nc1 after
     - nc2 after
   * - To ground
     - 27.52
     - 24.15
     - 29.95
     - 29.98
   * - To its own side's emitter (e1, e2)
     - 12.52
     - 20.36
     - 12.38
     - 12.54
   * - To the other side's emitter
     - 9.20
     - 1.42
     - 0.02
     - 0.09
   * - To its own side's base (rf1, ref1)
     - 1.98
     - 5.70
     - 4.75
     - 4.75
   * - To the other side's base
     - 2.08
     - 1.01
     - 0.00
     - 0.03
   * - To the LO phase of its side (LOP for nc1, LON for nc2)
     - 1.31
     - 1.07
     - 2.44
     - 2.43
   * - To the other LO phase
     - 1.15
     - 1.13
     - 1.14
     - 1.10
   * - To OUTP and OUTN
     - 3.97
     - 2.66
     - 1.98
     - 1.98
   * - To each other
     - 4.53
     - 4.53
     - 0.10
     - 0.10
   * - Total
     - 64.43
     - 62.37
     - 52.80
     - 53.05

The RF and reference inputs now carry 39.73 and 39.38 fF of wiring, against
46.39 and 49.02 fF, of which 20.31 and 19.45 fF go to ground. The one large
difference left in a cell is CC's bottom plate, which puts 63.1 fF from e2 to
ground against 17.3 fF on e1.

The figures below come from copies of the lo_leak run folders of ``make
signoff`` at 2a49caf (extracted core, other blocks schematic), each with its
cells.spice or run.sp edited and run again at LO 2.6, 6.0 and 10.1 GHz. With
every extracted capacitor of the core taken out, the typical run reads -89.92,
-95.63 and -99.02 dBm, near the schematic core's -88.7 dBm at 2.6 GHz. With
45.8 fF moved off each e2, so that e1 and e2 carry the same capacitance to
ground, it reads -94.46, -88.77 and -82.87 dBm at typical, but -72.83, -80.65
and -82.45 dBm at slow and -63.36, -74.61 and -76.78 dBm at fast, against
-72.12, -88.64 and -85.07 and -63.99, -72.39 and -71.62 dBm as drawn. Moving
the plate to es instead, as a CC turned over would, or half of it, gained at
most 3.7 dB at typical. A balanced e1 and e2 therefore brings the typical leak
to the schematic's but does not mend fast, and at slow it costs 8 dB at
6.0 GHz. It would take a second plate of CC's size on e1 in each cell, either
two 75 um squares side by side, wider than the cell pitch, or one more row of
them under the core, about 80 um more height. The drawing keeps CC as it is.

The sign-off run at 2a49caf (``make signoff``) gives the matched leak at each
corner and the worst of the mismatch samples on the extracted core, against
-61.40, -72.08 and -64.85 dBm matched at typical and -54.59, -64.81 and
-60.37 dBm under mismatch before. The core grew from 171.2 by 162.6 um to 198.0 by 212.0 um.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - LO 2.6 GHz
     - LO 6.0 GHz
     - LO 10.1 GHz
   * - tt
     - -79.79 dBm
     - -81.13 dBm
     - -75.55 dBm
   * - slow
     - -72.12 dBm
     - -88.64 dBm
     - -85.07 dBm
   * - fast
     - -63.99 dBm
     - -72.39 dBm
     - -71.62 dBm
   * - Worst of 10 mismatch samples at tt
     - -55.13 dBm
     - -68.83 dBm
     - -68.08 dBm

The row lo_if_leak_matched, at most -70 dBm, is met at typical and slow and
missed at fast with the LO at 2.6 GHz. With every extracted capacitor of the
core taken out of that fast run (a copy as above), the leak still read
-63.04 dBm, so the drawing is not the cause. It follows the replica line's source instead, RREF of the
downmixer (rppd, w = 10 um, l = 1.65 um), which stands for the RF source's
50 ohm and moves with the kit's resistor corner while the bench's RF source does
not. On copies of the fast run with RREF replaced by an ideal resistor, the
leak at 2.6 GHz read -62.76, -76.14 and -61.57 dBm at 45, 50 and 55 ohm, and on
copies of the slow run -80.69 dBm at 50 ohm and -65.67 dBm at 60 ohm. Every
resistor of the kit moves the same way at a corner, so no mix of them holds
50 ohm, and the row stands in signoff/pending with its three attempts.

Trial capacitors, each added alone in both cells to the typical copy with the
core's extracted capacitors taken out, gave the scale for each kind of
imbalance. 1 fF gave at 2.6 GHz -74.86 dBm from nc1 to ground, -75.06 dBm from
nc1 to LOP, -73.57 dBm from nc1 to OUTP, -73.15 dBm from nc1 to the reference
input and -76.12 dBm from e1 to nc2. At 10.1 GHz, 34 fF from e2 to ground gave
-80.18 dBm and 5 fF from the RF input to ground -75.45 dBm.

Band slope after the redraw
---------------------------

The trimmed bench prints the largest deviation of its dense sweep, 3.1 to
10.6 GHz in 0.5 GHz steps, from the 6.5 GHz gain (dense_dev_db), and the row
flat_dense holds it within +/-0.75 dB. The redraw shortened the base wiring
from about 46 to 40 fF a tap. The sign-off run at 2a49caf reads -0.727,
-0.955 and -0.397 dB at typical, slow and fast, so the row is met at typical
and fast and missed at slow, where the gain falls from 8.87 dB at 3.1 GHz to
7.11 dB at 9.5 GHz and rises again above 10 GHz. ``make crossings`` on the
same design misses it at the four crossings with wcs resistors, -0.836 to
-0.958 dB.

The changes below were each run on a copy of the project at slow
(``signoff sim signoff/downmixer.toml trimmed --corner slow --samples 0``, with
s11 where the RF line changed), on the extracted core with the other blocks
schematic. None was kept.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Dense deviation, slow
     - Deviation at 3.1 GHz
     - Code-0 gain at 6.5 GHz
   * - None (RF pads 10.5 um, CC 74 um, LO pads 11 um)
     - -0.955 dB
     - +0.808 dB
     - 8.50 dB
   * - RF pads 9.5 um
     - -0.996 dB
     - +0.648 dB
     - 8.77 dB
   * - RF pads 9.0 um
     - -1.021 dB
     - +0.575 dB
     - 8.90 dB
   * - RF pads 11.5 um (S11 -11.16 dB)
     - +0.990 dB
     - +0.990 dB
     - 8.19 dB
   * - RF pads 12.5 um (S11 -9.92 dB)
     - +1.185 dB
     - +1.185 dB
     - 7.85 dB
   * - CC 56 um, about 4.7 pF
     - -0.939 dB
     - +0.593 dB
     - 8.50 dB
   * - CC 48 um, about 3.5 pF
     - -0.917 dB
     - +0.333 dB
     - 8.47 dB
   * - LO pads 10 um
     - -0.951 dB
     - +0.809 dB
     - 8.50 dB
   * - LO pads 12 um
     - -0.938 dB
     - +0.807 dB
     - 8.50 dB

Smaller RF pads raise the line's cutoff and lower the bottom of the band, but
the fall towards 9.5 GHz stays, and larger pads lift the top only with the low
end and take the trim below 8.0 dB at code 0. A smaller CC adds RF
degeneration at the bottom of the band and centres the sweep, but at 48 um it
took the fast run's 3.1 GHz deviation to -0.889 dB (tt -0.657 dB), and it does
not move the top. The LO pads hardly act.

The fixed-code decks at 3.1, 6.5 and 9.5 GHz of the first row's run were then
run again with capacitors of the extracted core taken out. With all of them out, the
deviations read +0.386 dB at 3.1 GHz and -0.693 dB at 9.5 GHz, against +0.808
and -0.955 dB. Taken out by groups on the CC 48 um copy, nc1 and nc2 gave
0.20 dB of the 9.5 GHz fall, e1 and e2 0.11 dB and the base nets 0.03 dB, and
no one pair of nets more than 0.07 dB. At slow the devices and lines alone
fall 0.69 dB from 6.5 to 9.5 GHz, so the wiring cannot be thinned enough to
meet the row, and flat_dense stands in signoff/pending with its attempts.

Headroom at 2.25 V and 85 C
---------------------------

The specification's range includes 2.25 V at 85 C, which the locked row
active_cold (-20 C) does not run. The row active_hot holds the headroom bench's
largest base-collector forward bias there to 0.3 V at every process, and
``make crossings`` runs it also at tt process with wcs resistors and HBTs and
bcs capacitors, the mix where the largest figure was found.

The worst base-collector bias is on an RF unit at code 0, and the worst
collector-emitter voltage on a quad transistor at 2.75 V and code 31, as the
bench's log names them. Both are set by the quad emitters, which sit a V_BE
below VLOB = VDD - D. A larger D lowers nc, which forward biases the RF units'
collectors at the low supply and widens the quads' V_CE at the high supply. The
squeeze is D's spread, because D rises with temperature and supply, and at
typical it runs from 0.60 V at -20 C and 2.25 V to 0.83 V at 85 C and 2.75 V
(operating points of the headroom bench's decks). The RF units want D small
when hot at 2.25 V, the quads want it small when hot at 2.75 V, and the quads'
own base-collector junction, whose base rises with the LO above VLOB, wants it
large when cold at 2.75 V. It reaches about 0 V there (tt, code 0, LO
10.1 GHz).

The VLOB sink, MN1 with RN1, went from 12 to 11 units, which cuts D at typical
from 0.74 to 0.71 V and its temperature slope from about 1.5 to 1.4 mV/K.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure (worst corner)
     - D = 0.74 V
     - D = 0.71 V
   * - active_hot, V_BC at 2.25 V and 85 C (slow)
     - 0.249 V
     - 0.212 V
   * - The same at tt with wcs resistors and HBTs, bcs capacitors
     - 0.252 V
     - 0.215 V
   * - active_cold, V_BC at 2.25 V and -20 C (slow)
     - 0.205 V
     - 0.181 V
   * - vce_high, V_CE at 2.75 V (slow, 85 C)
     - 1.468 V
     - 1.430 V
   * - The same at tt with wcs resistors and HBTs, bcs capacitors
     - 1.472 V
     - 1.434 V

The figures come from ``signoff sim signoff/downmixer.toml headroom --corner
tt,slow,fast --samples 0`` and from ``python3 -m crossings.table --bench
headroom --corner passives_bcs_cap_hot_low_supply``, on copies with each D, with
the extracted core and the other blocks schematic. Over
all crossings (``make crossings``, doc/crossings.rst) the largest active_hot
figure is now 0.235 V, at tt process with bcs resistors and capacitors and wcs
HBTs, and the largest vce_high figure 1.434 V, so the two bounds keep 65 and
66 mV.

Trim step after the redraw
--------------------------

The redraw raised the slow gains at the trim conditions by about 0.06 dB, and the exhaustive sweep's nearest code went from 4 to 5 (7.988 dB at code
5, 8.079 dB at code 4). trim_sar in d_cosim still latched 3, so trim_code read
2 LSB at slow. The same run with the old VLOB drop gave the same codes, and the
released drawing latched 3 against a nearest code of 4. The logic latches the
highest code whose gain is at or above 8.0 dB, which was 4 in both drawings
(8.021 dB before), so the reading at code 4 fell below the target. The tester read each step 20 to
30 ns after the code moved, while the tail takes 64 ns at slow to settle within
0.02 dB (see "Tail settling").

The tester's step is now 80 ns, and it reads the IF 60 to 70 ns after each code
step, which at slow is 4 ns before the tail has settled (see "Settling read
from a short record"). The trim bench then latched 4 at slow (nearest 5) and 23 at fast
(nearest 23), and the system bench latched 16, 5 and 22 at typical, slow and
fast (``signoff sim signoff/downmixer.toml trim system --samples 0``, extracted
core, other blocks schematic). The trim
transient grew from 250 to 450 ns, which raised its CPU time from about 70 to
115 to 140 s a run. The model's tester keeps its 40 ns steps, since the model
has no tail to settle.

Variant three
-------------

Variant three splits the transconductance over three Gilbert cells on lines of
three sections, at the same total tail current, with the loads, buffer, bias,
DAC and trim of variant two. Its blocks that differ stand in xschem/three under
the names of the variant-two blocks, and xschem/xschemrc puts that folder first
in the library path when make netlists the variant. Each cell is variant two's
scaled to 2/3 of its current.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Item
     - Variant three
     - Reason
   * - Q1, Q2
     - 14 Nx = 1 units a side in 4 rows of 7
     - the two-cell current density, Q1 Q2 Q2 Q1 rows as in variant two
   * - RD
     - four 242 ohm rppd a side, 60 ohm
     - the two-cell DC drop of about 100 mV, so that RREF still matches it
   * - RS, CC
     - 12 ohm, 5.5 pF
     - the two-cell RF degeneration scaled by 3/2
   * - CP
     - 1.6 pF across RS
     - see "Band slope of variant three"
   * - quad
     - Nx = 3
     - the two-cell quad's current density
   * - lines
     - L/2, t1, L, t2, L, t3, L/2 with L 0.43 nH, RF pads 106 fF, LO pads
       101 fF, replica line with three taps
     - 2/3 of the section for 2/3 of the tap load

The 84 RF units at 60 ohm draw the tail of variant two's 80 at 40 ohm within
about 1 percent, so the tail mirror and its RREF are unchanged. The trim still
brackets 8.0 dB at every process. At slow the trimmed bench reads 9.171 dB at
code 0, and at fast 6.909 dB at code 31 (``make signoff-three`` at ecd359d,
extracted core, other blocks schematic).

Three slips were met while variant three was built, each fixed before its
sign-off.

- The first three-cell netlist carried variant two's gilbert_cell. xschem
  finds a symbol's schematic beside the symbol it resolved, and only
  xschem/gilbert_cell.sym existed. xschem/three/gilbert_cell.sym is now a link
  to that symbol, so that the variant's own schematic is found.
- signoff fills [vars] into a configuration's paths but not into a deck's
  text, and a deck must include the top itself for signoff to see which cells
  it holds (listing downmixer as a cell made s11_core read "bench s11 holds
  only downmixer"). Each deck names its top under build/netlist/$variant, and
  make writes one copy of it a variant under build/decks.
- The first three-cell drawing failed DRC on TopMetal1 to MIM spacing, where
  the VBIAS risers came down over the decoupling MIMs. The decoupling row was
  spread so that each riser comes down over a gap.

Band slope of variant three
---------------------------

The first cut of variant three, without CP, missed flat_dense at slow even on
its schematic. The trimmed bench on the schematic core
(``signoff sim signoff/downmixer.toml trimmed --schematic -D variant=three``)
read a dense deviation of -0.468 dB at typical, against -0.436 dB for variant
two on its schematic, and -0.837 dB at slow. Variant two's gain turns up above 10.5 GHz
(7.57 dB there, 7.81 dB at 12 GHz at typical), while variant three's fell
steadily to 7.48 dB at 12 GHz. Near their cutoff the lumped sections lift the
taps, and the third section moves that cutoff from about 25 to about 37 GHz,
out of the band. On the extracted core the same cut read -0.843, -1.082 and
-0.472 dB at typical, slow and fast.

Three changes were tried at slow on copies of the project or of the extracted
runs, all on the design of ecd359d without CP. The schematic rows come from
``signoff sim signoff/downmixer.toml trimmed --corner C --schematic -D
variant=three``, and the extracted rows from the same command without
``--schematic``. Larger RF pads lift the bottom of the band with the top, as in variant
two. CP, a MIM across RS, lowers the RF degeneration towards the top of the
band, as its reactance meets RS near 8 GHz, and so tilts the gain up there. The
CP rows were run by adding the capacitor to a copy of each extracted trimmed
run's cells.spice and running the trimmed bench again on it.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Change
     - Dense deviation, slow
     - Typical
     - Fast
   * - None, schematic core
     - -0.837 dB
     - -0.468 dB
     - -0.315 dB
   * - RF pads 10 um, schematic core
     - -0.856 dB
     -
     -
   * - RF pads 11 um, schematic core
     - +1.111 dB (at 3.1 GHz)
     -
     -
   * - None, extracted core
     - -1.082 dB
     - -0.843 dB
     - -0.472 dB
   * - CP 23 um square, extracted core
     - -0.772 dB
     - -0.618 dB
     -
   * - CP 28 um square, extracted core
     - -0.660 dB
     - -0.501 dB
     -
   * - CP 33 um square (1.6 pF), extracted core
     - -0.610 dB
     - -0.439 dB
     - -0.374 dB
   * - CP 38 um square, extracted core
     - -0.620 dB
     -
     - -0.502 dB
   * - CP 33 um square drawn, make signoff-three at ecd359d
     - -0.609 dB
     - -0.437 dB
     - -0.375 dB

CP is drawn at 33 um in each cell, directly under RS, with es on its top plate
and e1 on its bottom plate. CC, the ground rail and the decoupling row moved
36 um down for it. CP costs linearity at the top of the band, where it takes
RF degeneration away. The model's IIP3 at 10.6 GHz reads -6.80 dBm at typical
and -8.61 dBm at slow, against -5.57 and -7.22 dBm for variant two, with the
specification's floor at -18 dBm. Variant two has no CP. The same capacitor
could serve variant two's flat_dense, which stays pending, but it was not tried
there.

The drawn three-cell core
-------------------------

layout/mixer_core.tcl draws variant three from the same procedures as variant
two, with each cell's 28 units in 4 rows of 7, the middle cell on the IF axis
and the outer two mirrored about it. QREF1 to QREF4 stand as two mirrored
columns of two units in the gaps between the cells, centred on the arrays'
height. Variant two's GDS is unchanged by the variable, which a KLayout XOR of
both builds showed on every layer. The extracted capacitances below are in fF
from ``signoff extract signoff/mixer_core.toml mixer_core -D variant=three``
and ``python3 -m layout.capacitance``, on the drawing with CP.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Cell A (left)
     - Cell B (middle)
     - Cell C (right)
   * - nc1, nc2
     - 40.61, 40.85
     - 40.62, 40.85
     - 40.61, 40.85
   * - rf, reference input
     - 29.93, 29.68
     - 29.86, 29.73
     - 29.93, 29.68
   * - e1, e2
     - 55.90, 79.49
     - 55.90, 79.50
     - 55.90, 79.49

Every mirrored pair of nc1 and nc2 couplings is within 0.2 fF. The 0.24 fF
between the nc totals is mostly nc2 to e2 (8.83 fF) against nc1 to e1
(8.65 fF), as in variant two (52.80 against 53.05 fF). CP's bottom plate puts
12 fF more on e1, which narrows the e1 and e2 difference to ground from about
36 to 26 fF.

The matched LO at the IF on the extracted core, code 16, from ``make
signoff-three`` at ecd359d:

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - LO 2.6 GHz
     - LO 6.0 GHz
     - LO 10.1 GHz
   * - tt
     - -77.48 dBm
     - -84.72 dBm
     - -86.57 dBm
   * - slow
     - -70.06 dBm
     - -79.24 dBm
     - -81.07 dBm
   * - fast
     - -63.51 dBm
     - -73.74 dBm
     - -79.84 dBm

The same deck on the schematic core (``signoff sim signoff/downmixer.toml
lo_leak --samples 0 --schematic -D variant=three`` at 9529398) reads
-88.91, -94.25 and -99.14 dBm at typical, -71.48, -75.52 and -98.84 dBm at slow
and -61.96, -78.39 and -79.59 dBm at fast. At slow and fast the extracted core
stays within 4 dB of the schematic's at 2.6 GHz, and at typical it reads
11.4 dB more, where e1 and e2 still differ by 26 fF to ground. Balancing them
was not tried in variant three. In variant two it brought the typical leak to
the schematic's but not the fast one (see "A balanced drawn core").

The fast figure at 2.6 GHz misses lo_if_leak_matched as variant two's does, and
for the same cause, which the schematic core shows too, the replica line's rppd source (see "A balanced drawn
core"). It stands in signoff/pending with variant two's. Over the 10 mismatch
samples at typical the worst leak is -50.27 dBm at 2.6 GHz, -64.28 dBm at 6.0
GHz and -63.82 dBm at 10.1 GHz, against -55.13, -68.83 and -68.08 dBm for
variant two. The row lo_if_leak_mismatch is met with 0.27 dB to spare. The plan
expected the leak under mismatch to stay about the same, and it came out about
5 dB higher with these 10 seeds.

What the third section bought
-----------------------------

The figures come from ``make signoff`` and ``make signoff-three``, both at
ecd359d, on the extracted core with the other blocks schematic. The third
section with CP made the band flatter. flat_dense is met at every corner,
-0.609 dB at worst against variant two's -0.955 dB, and the trimmed gain from
3.1 to 12 GHz spans 0.56 dB at typical against 1.05 dB. The noise estimate fell
by about 0.1 dB (9.47 against 9.59 dB at typical), VDD power by 1.2 mW (37.53
against 38.69 mW), and S11 at 10.6 GHz improved from -15.59 to -17.92 dB at
typical. The S11 row itself reads the same within 0.1 dB, since its worst
point is at 3.1 GHz, where the 5 pF DC block adds the most reactance. The third section cost 39 %
more core area (58517 against 41976 um2), 1.2 to 1.4 dB of IIP3 at 10.6 GHz,
about 4 dB of LO-to-RF isolation at the corners (78.0 to 83.9 against 82.2 to
87.6 dB), about 5 dB of the LO at the IF under mismatch, and 4.9 CPU-minutes
more a sign-off. The plan's expectation of a flatter band and a better match at
the top of the band at the same power and noise held, but the flatness only
with CP. Without it, variant three's extracted band was steeper than variant
two's.

The LO-leakage self-test
------------------------

The self-test screens for a gross defect that puts fLO on the RF port, such as
an open quad base or an LO wire drawn against the RF line, with no RF
instrument. leak_detector, in the VDD domain, is a synchronous detector of two
channels. An RC-CR split of 1 kohm and 29 fF on each LO pin drives channel I's
quad with the high-passed LO and channel Q's with the low-passed LO, which stay
near 90 degrees apart from 2.6 to 10.1 GHz while their amplitudes drift. Each
channel is a Gilbert multiplier of Nx = 1 devices with a 400 uA tail and
1.9 kohm loads, filtered by two RC poles of about 1.1 ns each. An lv NMOS
switch, closed only by couple, and a 0.5 pF MIM take the RF pin to both lower
pairs. Each channel has a 6-bit offset DAC that steers binary-weighted sinks
between its two loads, and leak_comparator, six hv NMOS gain stages with a
level shift into an inverter on VDDD, turns each channel's sign into a flag.
Every bias comes from rail, which an hv PMOS header takes from VDD only while
selftest is high and a 40 kohm bleed holds at 0 V otherwise, so that every HBT
of the detector sits near 0 V when the self-test is off.

self_test, beside trim_sar in the 1.2 V domain, powers the detector, waits
three clocks, zeroes both channels at once with a 6-bit search with the LO
running and the coupling open, closes the coupling for one clock, and tests
each channel at its zero code plus 8 and at its zero code plus 1 less 8. A
channel fails when its flag is 1 at the first or 0 at the second. The sequence
takes 12 clocks, 240 ns at 50 MHz, and leaves the detector off.

Several failures were met on the way, each fixed before the sign-off run.

- The first DAC drew every unit as its own instance, 126 sinks and switches a
  detector, which doubled the devices of the macro. A self-test sequence took
  292 CPU-s at typical, and every other bench of the macro would have slowed
  by the same devices though the detector is off. Each bit is now one device
  whose fingers are the bit's units, so that its area sets its mismatch as the
  units' would, and the same sequence took 199 CPU-s. Both were trial runs of
  ``signoff sim signoff/downmixer.toml selftest --corner tt --schematic`` on a
  copy of the project before ac53eff.
- The search leaves each channel reading zero somewhere between its zero code
  and the code above. Testing at the zero code less 8 made the trip 8 LSB one
  way and up to 9 LSB the other, which the model's phase sweep showed as about
  1 dB of spread. The low decision code is now the zero code plus 1 less 8, so
  that both trips are 7.5 LSB about the middle of that step.
- The last search step sets the zero code on the clock edge that closes the
  coupling. The bench first read the codes at that edge and found a bit half
  way, and it read the open channel at the code under test instead of the
  zero. It now reads the codes after the edge and moves the open reading to
  the zero code by the measured LSB.
- The operating point of the macro with the detector on failed at fast and
  -20 C with 'timestep too small'. 1 Tohm from every node to ground, as the
  logic's bridges already needed, lets it through in every bench that runs the
  detector from its operating point.
- xschem refuses a net label on a base that nothing drives, so the planted
  open base carries xschem's no-connection mark instead.
- The .noise run found no vector to save, since the bench's save list named
  only the transient's vectors. It now saves everything for that run.

CI on a slower host
-------------------

.ci/run on a clean clone at 48e3361 took 618.3 CPU-minutes and 181 minutes on
8 cores, against 246.3 CPU-minutes at 7c5af97. The self-test decks were the
same in both, and the selftest bench's sequence runs took 573 to 681 CPU-s in
place of 200 to 300, so the host ran the same transients two to three times
slower. The 450 ns trim transient took 725 to 778 CPU-s. selftest_trip at tt,
which fits the detector and runs both sequences at three LOs, then passed its
60-minute time-out, and its three rows had no value at tt. Every other row gave a value,
and the five planted faults were caught. The sign-off's patience is now 2,
which doubles every bench's time-out.

The CI of 57d421f had not finished after its 120 minutes. The sum of CPU time
cannot come down by half without fewer or shorter runs, so we shortened the
wall time instead, with every deck, limit and corner unchanged.

- `make signoff` runs two bench runs a core. The timings come from copies of
  the selftest bench's sequence deck from a `signoff sim` at tt on a clone of
  57d421f (extracted core, other blocks schematic), cut to 10 ns. One alone
  took 18.2 CPU-s, four at once 17.9 to 23.1 CPU-s each and eight at once 18.5
  to 25.2 CPU-s each, so eight at once do nearly twice the work of four in the
  same time. In a later pair of runs, eight copies at once took 27.3 s and
  sixteen at once 58.8 s, so a second run a core costs about 8 percent.
- selftest_trip ran its three LOs at tt one after another in one run, which
  took over an hour. Each run of the bench now takes one LO, the test LO of
  6.0 GHz unless a row's lo_ghz names another. The rows selftest_trip_flag,
  selftest_trip_quiet and selftest_model judge 6.0 GHz at every corner, and
  the same rows with _band judge 10.1 and 2.6 GHz at tt, each LO a run of its
  own.
- The sign-off starts runs in the order of the first row that needs them, after
  the specification's rows. The self-test rows, whose runs are the longest, now
  come first among the project's own, the band LOs and 2 fLO first of all.

.ci/run on a clean clone at 0b53cb9, with one run a core, took 641.6
CPU-minutes and 103 minutes on 8 cores. Every row was met but the three in
signoff/pending, which read as at 48e3361, and the five faults were caught. The
specification's rows took 73 minutes and the planted faults 27.
signoff gives each of the five faults an equal share of its cores, here one
core each, and a fault runs its corners in turn on its share, so each self-test
fault ran three 500 to 600 CPU-s sequences one after another while three cores
stood idle. With two runs a core each fault has three cores and runs its
corners side by side. The sign-off's patience is now 3, since a run that shares
its core takes about twice as long.

.ci/run on a clean clone at 51f667c, with two runs a core, took 678.9
CPU-minutes and 101 minutes on 8 cores, with the same verdicts and pending
figures. The planted faults now took 12 minutes, but the specification's rows
took 86. The selftest_trip run at 10.1 GHz, about 2500 CPU-s of fits and two
sequences, started 20 minutes in, ran at about half speed beside fifteen other
runs, and ended last, alone on the machine. Both runs left less than 20 of CI's
120 minutes, and a machine of 2 cores could not finish CI at all. Splitting
that run into its flag and quiet sequences would shorten the tail, and only
less CPU time in the self-test's sequences brings CI back inside its budget.
