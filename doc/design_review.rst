Design review
=============

The plan was reviewed before design work by readers who had no part in it and
were given only the specification and the plan. Each finding below comes with
the case that fails, and the plan was fixed before any circuit was drawn. The
figures in the failing cases are the readers' hand calculations with the kit's
model parameters, made before any simulation. The last column names the test or
run that covers each finding now.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The gain budget left out npn13G2's own emitter resistance and high
       injection and took the follower at 0.82. Gain at code 0 came to 4.7 to
       6.5 dB, so the trim stuck at code 0 below the 7.0 dB floor.
     - serious
     - Internal and rppd emitter resistance counted together. The RF transistor
       is two Nx = 10 instances. The follower is budgeted at 0.77. The loads
       were set after measuring the loss, so that 8.0 dB falls near mid code.
     - The trimmed bench prints the untrimmed gain at codes 16, 0 and 31 at
       every corner, and the trim bench sweeps all 32 codes.
   * - R2
     - A beta helper on QREF driving 10 pF on VBIAS formed a two-pole loop with
       4 to 18 degrees of margin. The tail was still several LSB off 40 ns
       after a code step, so the MSB decision erred.
     - serious
     - Helper dropped. QREF is a plain diode. The step length follows a
       measured settling time.
     - The trim bench prints settle_ns after the 0 to 16 step. Rows trim_code
       and trim_code_mismatch.
   * - R3
     - Bias-chain HBTs outside the core saw 1.6 to 2.1 V collector-emitter.
     - serious
     - IREF sits at one V_BE. The turnaround sink carries a series rppd, and
       the VLOB sink is an hv NMOS.
     - The headroom bench takes the worst over every HBT of the macro and names
       it in the log. Row vce_high.
   * - R4
     - With the kit's V_BE and a 0.25 V LO, the RF transistor reached 1.50 to
       1.51 V at fast process, 2.75 V, -20 C and code 31.
     - serious
     - VLOB = VDD - D(T). The first cut found the case in simulation and
       flattened D with a resistor from VLOB to ground (see the design notes).
     - The headroom bench at codes 0 and 31 with the LO at 6.0 and 10.1 GHz,
       each case printed in its log. Rows active_cold and vce_high.
   * - R5
     - A command bench could report a trim that never ran, and a failed
       sub-run could leave a stale record behind.
     - minor
     - Each command bench fails unless done rose after the fifth strobe and the
       code on the T pins during the IF window equals the latched code. Every
       sub-run gets a fresh folder and every measure is checked.
     - tests/test_bench_trim_checks.py runs the benches on a stand-in, clean
       and with the planted copies that hold strobe low and skip a sub-run.
   * - R6
     - About 110 ngspice-minutes in CI leaves little room on a 2-core machine.
     - minor
     - Trim steps stay at 40 ns, the sweep is 32 short runs, faults aim at the
       short benches.
     - Each command bench records the CPU time of every run in its log.

Review of the first cut
-----------------------

These findings were read from the first cut's netlists and from its CI run on a
clean clone. The figures in the failing cases are from that run, on the
schematic netlists, except the LO level at the IF load, which was read by FFT
of the system bench's last 20 ns at typical in the same run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R7
     - The differential IF at the 100 ohm load carried the 6.0 GHz LO at about
       -33 dBm at typical, as strong as the -32 dBm IF tone.
     - serious
     - The cause was unequal 2 fLO currents in the quad's emitter nodes, since
       Q1's base saw the RF line and Q2's the decoupled VBIAS. Each cell's Q2
       bases now take a replica of the RF line (see the design notes).
     - The system bench prints lo_if_dbm at every corner. It is a figure with
       no row of the specification.
   * - R8
     - The worst collector-emitter voltage, 1.459 V, was on the quad
       (xcore.xb.xq5) at code 31, 41 mV inside the 1.5 V limit.
     - minor
     - No change. The margin is kept in view.
     - The headroom bench names the device of each case and the worst in its
       log. The README gives the worst figure with its margin, and the corner
       crossings give it at five more corners. Row vce_high.
   * - R9
     - The power row's description named VDD and VDDD power, while the bench
       measured VDD alone because the logic runs in d_cosim.
     - minor
     - The row's description now says that its figure is VDD power only. The
       README, the design notes and the power bench's log say the same.
     - Row power, read against the power bench's log.

Findings while the model and the logic were built
-------------------------------------------------

These findings came from the model bench's runs at typical on the extracted
core (``signoff sim signoff/downmixer.toml model --corner tt``), from short
sweeps on patched copies of its netlists, and from the whole ``make signoff``
run that the README's results come from.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The first model bench trimmed the model on the corner's own gains, while
       the transistors trim at 27 C and 2.5 V. At slow and fast the agreement
       figure would have held the gain's drift with temperature and supply as
       well as the model's error.
     - minor
     - The model trims on gains read at the trim conditions and is then read
       with the corner's gains at its latched code.
     - Row model_agreement, 0.005 to 0.131 dB over the corners.
   * - R11
     - The compression at 10.6 GHz is set by the followers' 2.5 mA class-A
       current, not by the RF pair (input 1 dB point -15.26 dBm at typical).
       Slips in the RF path's bias barely moved the intercept, and only a slip
       that cuts both follower sinks to a tenth took it below -18 dBm, by 0.7 to
       1.7 dB at typical and slow.
     - minor
     - No change to the design. The planted fault of the model is that slip, and
       its margin is written down.
     - Fault buffer_sink_feed_width, caught by iip3_10g6 until the RF pairs
       were split into units. It gave way to fault turnaround_width (L4).
   * - R12
     - The model bench adds about 6.3 CPU-minutes at each corner, and its fault
       reruns it at every corner. ``make signoff`` took 21.4 minutes on
       8 cores, 11.3 of them in the faults.
     - minor
     - The gain table uses five codes, and the logic bench's tables two. The
       fault aims at the model because the specification asks for one that
       moves a model figure.
     - The CI time recorded in the README. A 2-core machine was not tried.

Review of the work beyond the specification
-------------------------------------------

A second review read the plan's steps beyond the specification against the
released macro, by hand calculation. Two further findings (B5 and B6) came from
runs of the released design with more mismatch samples than the sign-off takes.
The rows below are those that the current release builds on. B1 to B3 concern
the LO-leakage self-test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - A detector switched off at 1 uA leaves its HBT collectors at VDD, 1.85 to
       2.75 V of V_CE against the 1.5 V row.
     - serious
     - Every bias of the detector and its comparators comes from rail, which an
       hv PMOS header takes from VDD only during the self-test and a bleed holds
       at 0 V otherwise, so that every node of its HBTs sits near 0 V when off.
       The comparators are built of MOS alone.
     - Bench headroom, whose runs take every HBT of the macro with the
       self-test off and on, in rows active_cold, vce_high and active_hot.
       Row selftest_off_current, at most 1 uA from a transient.
   * - B2
     - Every healthy macro carries about -31 dBm of 2 fLO at the RF port, as
       much as an open quad base puts there at fLO, so a broadband detector
       cannot tell them apart.
     - serious
     - Synchronous detection at fLO in two channels, judged by healthy parts
       against planted defects with the healthy reading at least 6 dB below
       the trip.
     - Rows selftest_healthy, selftest_margin and their mismatch rows, rows
       selftest_2flo and selftest_2flo_margin, and the planted faults
       quad_base_open and lo_tap_coupling.
   * - B3
     - A lightly coupled detector gives about 30 uV against 5 mV of offset, and
       a 5-bit zero leaves 0.6 mV.
     - serious
     - A switch, open in normal operation, couples the RF pin straight to the
       channels' lower pairs, each channel is zeroed by a 6-bit search, and
       the decision noise is estimated by .noise.
     - Rows s11, gain_6g5 and nf_dsb_6g5 with the switch open, and row
       selftest_noise.
   * - B4
     - A second variant rerunning every bench and fault, and a self-test on
       transistors, would bring CI to about 314 CPU-minutes against its budget
       of 200, about 157 minutes on 2 cores against 120.
     - serious
     - The production trim of the trimmed and model benches steps
       trim_sar in Icarus and reads the tester's detector from the steady
       state of 4 ns transistor runs, every fixed-code gain is read over one IF
       period, the d_cosim runs set ngspice's truncation tolerance again, and
       the trim bench's samples skip the settling run. One variant's CI took
       71.0 to 97.9 CPU-minutes in three runs here, against an aim of 60.
     - The CPU summary that .ci/run prints at its end, each bench's sum and the
       whole run's.
   * - B5
     - The LO at the IF load, -66.8 dBm on the matched netlist, read -45.6 to
       -31.0 dBm over 10 mismatch samples at typical. The RF pairs' area draws
       leave a DC difference between the quad pairs' tails, which the quads chop
       to fLO.
     - serious
     - Three RC sections at the buffer inputs with 86 ohm loads and 40 ohm in
       each follower collector. The replica line is kept, since without it the
       worst sample is 4 dB higher.
     - Bench lo_leak with rows lo_if_leak (every corner) and
       lo_if_leak_mismatch (10 samples at typical), at most -50 dBm each.
   * - B6
     - Every healthy macro puts about -35 dBm of 2 fLO on the RF port, which lies
       inside 3.1 to 10.6 GHz for an LO below 5.3 GHz. No row judges it.
     - minor
     - Printed and given in the datasheet. Tries to lower it are in the design
       notes.
     - The isolation bench's lo2_rf_dbm at every corner.

Review of the robustness release
--------------------------------

A third review ran the released robustness fix with corners and a seed that the
sign-off does not use, LO frequencies other than 6.0 GHz, and an IF-response
deck, on the extracted core with the other blocks schematic. It found that the
plan's example fix for B5, a steeper IF low-pass, was itself the fault, because a
filter holds a DC offset chopped to fLO only where fLO lies far above the IF.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - LO at 2.6 GHz, code 16, 10 mismatch samples at typical: the LO at the
       IF load read -57.5 to -36.1 dBm, seven of ten above -50 dBm, while the
       same kind of draw held at 6.0 GHz. The three RC sections gave too little
       at 2.6 GHz.
     - serious
     - Each RF-pair side is 20 repeated Nx = 1 units on one emitter node, with
       40 ohm of DC degeneration (RD) and the RF degeneration in RS and CC
       between the two sides' nodes. The RC sections gave way to a Sallen-Key
       low-pass around each follower.
     - Bench lo_leak at LO 2.6, 6.0 and 10.1 GHz, rows lo_if_leak (every
       corner) and lo_if_leak_mismatch (10 samples at typical).
   * - L2
     - Gain against IF at code 16 fell by 3.3 dB at typical and 4.2 dB at slow
       from 0.25 to 0.75 GHz, across a 499.2 MHz UWB channel around the IF. No
       row judged it.
     - serious
     - The Sallen-Key low-pass is flat across the channel, and the 1 pF load
       capacitors were removed.
     - Bench if_response (IF at 0.125 to 1.0 GHz, code 16) and row if_flatness,
       at most 1.0 dB either way at 0.25 and 0.75 GHz against 0.5 GHz, every
       corner. The datasheet's curve of gain against IF frequency.
   * - L3
     - The RC sections raised the noise estimate from 8.61 and 8.86 dB to 9.50
       and 9.96 dB (typical, slow).
     - minor
     - The low-pass now cuts less of the IF, but its resistors and the smaller
       loads keep the estimate near the released figure. The design notes give
       the figures and the trial with smaller resistors.
     - Bench noise, stretch row nf_dsb_6g5, every corner.
   * - L4
     - The model's planted fault was caught by 0.26 dB at fast (-18.26 against
       -18 dBm).
     - minor
     - On the new RF pairs no slip outside the drawn core took the intercept
       near -18 dBm (seven tries in the design notes). The planted case is now
       the turnaround PMOS MP1 at half its width, aimed at a row of the
       project's own on the model's trimmed gain at 6.5 GHz, 7.0 to 9.0 dB at
       every corner.
     - Fault turnaround_width, caught by model_gain_6g5. Its figures at each
       corner stand in the sign-off log and the README.
   * - L5
     - After a 0 to 16 code step the IF power settles within 0.02 dB in 64 ns
       at slow and 46 ns at fast, longer than the tester's 40 ns step, since
       RREF grew to 1.9 kohm. VBIAS carries CDEC and, through their 50 ohm
       terminations, the DC blocks of the RF line and its replica.
     - minor
     - The settling is unchanged. Half of CDEC gained only 8 ns at typical,
       and four times the reference current gave 32 and 22 ns but moved the
       gain and left a slow tail from the DAC's kick on the bias block (design
       notes, "Tail settling"). After the redraw the slow trim latched 2 LSB
       from the sweep, so the tester's step is now 80 ns and it reads 60 ns
       after each code step (design notes, "Trim step after the redraw"). At
       slow that is 4 ns before the tail has settled, with 0.017 dB left.
     - The trim bench's settle_ns at slow and fast from a run 150 ns past the
       step, row trim_settle (pending at slow), and rows trim_code and
       trim_code_mismatch.

Review of the LO-at-the-IF release
----------------------------------

A fourth review ran the release with the RF units and the Sallen-Key followers
on the extracted core, at the three sign-off corners and five crossings, with a
mismatch seed that the sign-off does not use, and on copies of one extracted
run with capacitors taken out or added. The fix at the source held, and what
remained was mostly in the drawing.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The matched LO at the IF read -60.1 to -64.1 dBm at a 2.6 GHz LO and
       -63.5 to -69.8 dBm at 10.1 GHz over eight corners, against -88.7 dBm
       with the core's extracted capacitors taken out. nc1 had 27.5 fF to
       ground against 24.2 fF on nc2, and nc2 5.7 fF to the Q2 base against
       2.0 fF from nc1 to the Q1 base, at about -80 dBm of leak per fF of
       difference. The drawing's term adds to every mismatch draw.
     - serious
     - Each cell is drawn as two mirror images about its axis, and nc1 and
       nc2 now agree within 0.25 fF in total and 0.16 fF to any one net. The
       leak at fast with a 2.6 GHz LO follows the replica line's rppd source
       and stays above -70 dBm, in signoff/pending with three attempts
       (design notes, "A balanced drawn core").
     - Bench lo_leak, row lo_if_leak_matched (at most -70 dBm at every corner
       and all three LOs, extracted core), beside lo_if_leak and
       lo_if_leak_mismatch.
   * - M2
     - 2 fLO at the RF port read -30.4 to -32.3 dBm over eight corners, against
       -34.3 to -36.3 dBm before the emitter tie, about as much as the
       self-test's planned -30 dBm injection.
     - minor
     - Not reduced in this release. After the redraw it reads -31.57, -31.83
       and -31.62 dBm at typical, slow and fast.
     - The isolation bench's lo2_rf_dbm at every corner, and the self-test's
       2 fLO row once the self-test is built.
   * - M3
     - The trimmed band in 0.5 GHz steps spanned -0.995 to +0.871 dB around the
       6.5 GHz gain over eight corners, against -0.50 to +0.52 dB before the RF
       units. At tt the gain fell 1.14 dB from 3.1 to 9.5 GHz on the extracted
       core and 0.35 dB with its extracted capacitors taken out.
     - minor
     - The redraw shortened the base wiring from about 46 to 40 fF a tap. At
       slow the band still deviates -0.955 dB at 9.5 GHz, 0.69 dB of it
       without any wiring, and the row stands in signoff/pending with its
       attempts (design notes, "Band slope after the redraw").
     - The trimmed bench's dense_dev_db and row flat_dense (+/-0.75 dB, every
       corner), beside the flatness rows.
   * - M4
     - At 2.25 V and 85 C an RF unit's base-collector junction was forward
       biased by 0.253 V (tt process, wcs resistors and HBTs, bcs capacitors)
       and 0.250 V (ss), and V_CE reached 1.467 V at ss, 2.75 V and 85 C.
     - minor
     - The VLOB sink went from 12 to 11 units, which cuts VLOB's drop from
       0.74 to 0.71 V. Over the sign-off corners and the crossings the worst
       figures are now 0.235 V (tt, bcs passives, wcs HBTs) and 1.434 V
       (design notes, "Headroom at 2.25 V and 85 C").
     - Row active_hot (headroom bench at 2.25 V and 85 C, every corner) and the
       same row in doc/crossings.rst.
   * - M5
     - The committed plots named their run by a folder of the machine that drew
       them.
     - minor
     - doc/plots.py takes the run as its command and commit, refuses a folder,
       and writes both into each title and PNG description. make plots passes
       the commit it runs on.
     - tests/test_plots.py, and the plots' titles.
   * - M6
     - CI on a clean clone took 76.2 CPU-minutes, against the one-variant aim
       of 60 in the pending list, and variant three and the self-test must fit
       the same 200.
     - minor
     - No bench was shortened. The 80 ns trim steps add about 45 CPU-s to
       each of the nine d_cosim runs of a sign-off, and the aim stays in
       signoff/pending.
     - The CPU sum that .ci/run prints at its end.

Review of the plan for the next three steps
-------------------------------------------

A fifth review read the plan for the balanced core, variant three and the
LO-leakage self-test by hand calculation. N8 concerns the balanced core, N1, N4
and N7 variant three, and N2, N3, N5 and N6 the self-test.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Variant three built with two repeated Nx = 7 instances a side, each
       with its own degeneration, as first planned, would average only two
       area draws a side and land near -36 dBm of LO at the IF under mismatch
       at a 2.6 GHz LO, against -50.
     - serious
     - The three-section cell is variant two's cell scaled, 14 Nx = 1 units a
       side on one emitter node in 4 rows of 7, RD 60 ohm, RS 12 ohm, CC
       5.5 pF, quad Nx = 3, with nc1 and nc2 drawn as mirror images in every
       cell.
     - lo_leak bench in ``make signoff-three``, rows lo_if_leak_mismatch
       (worst -50.27 dBm at 2.6 GHz over 10 samples) and lo_if_leak_matched.
   * - N2
     - A detector read at two polarities of one LO phase, or at two points of
       the LO line 12 to 56 degrees apart, loses a leak at the wrong phase by
       12 to 20 dB.
     - serious
     - Channels I and Q driven from an RC-CR split of each LO pin, whose two
       outputs stay 90 degrees apart while their amplitudes drift. The part
       fails when either channel passes its trip.
     - Bench selftest_trip, rows selftest_trip_flag and selftest_trip_quiet at
       the phases of the smallest and largest reading, LO 6.0 GHz at every
       corner, the same rows with _band at 2.6 and 10.1 GHz at tt, and rows
       selftest_model and selftest_model_band, the model's sweep in 45-degree
       steps.
   * - N3
     - A zero taken with the LO parked cancels an offset that vanishes once
       the LO runs, and leaves about twice the trip at one sigma.
     - serious
     - Each channel is zeroed with the LO running at the test frequency and the
       coupling open, so that only the input connection changes between zero
       and decision. Each mismatch sample is zeroed on its own transistors.
     - Bench selftest over 5 mismatch samples at tt, rows
       selftest_healthy_mismatch and selftest_margin_mismatch.
   * - N4
     - Both variants and the self-test in CI would take 180 to 264
       CPU-minutes against the budget of 200.
     - serious
     - Variant three's downmixer sign-off runs from ``make signoff-three``,
       whose last verdict, figures and CPU time stand in the README. CI runs
       variant three's mixer_core configuration beside both configurations
       of variant two.
     - The CPU sum that .ci/run prints, and the README's record of
       ``make signoff-three``.
   * - N5
     - A -30 dBm 2 fLO injection adds to or cancels the 2 fLO that a healthy
       part carries, so a pass at one phase can be cancellation.
     - minor
     - The channels are read with the tone at four phases 90 degrees apart,
       and the whole sequence runs at the phase of the largest reading.
     - Bench selftest_2flo, rows selftest_2flo and selftest_2flo_margin at
       every corner.
   * - N6
     - An open quad base planted only in the schematic leaves the extracted
       core healthy, and planted only in the layout it breaks LVS.
     - minor
     - The planted fault quad_base_open opens Q3's base alike in the
       schematics of both variants and in the layout script.
     - The fault's run in the downmixer sign-off, and LVS of the patched core
       in the mixer_core configuration (matched in both variants).
   * - N7
     - "About 13" RF units a side cannot form equal Q1, Q2, Q2, Q1 rows, and
       the tail-mirror note counted 84 units at 3 percent high.
     - minor
     - 14 units a side in 4 rows of 7. With RD at 60 ohm the 84 units draw
       the tail of variant two's 80 within about 1 percent, and QREF and RREF
       are unchanged.
     - Trimmed bench in ``make signoff-three``, gain_code0_6p5_db at slow
       (9.171 dB, above 8.0 dB).
   * - N8
     - active_hot at the three sign-off corners never runs the passive mix
       (tt process, wcs resistors and HBTs, bcs capacitors) where 0.253 V was
       found.
     - minor
     - make crossings runs the headroom bench at that mix at 2.25 V and 85 C
       and judges active_hot there.
     - doc/crossings.rst, row active_hot at passives_bcs_cap_hot_low_supply.
