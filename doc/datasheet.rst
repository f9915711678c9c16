blanketband_downmixer datasheet
===============================

blanketband_downmixer is a down-conversion mixer macro on IHP SG13G2 for the
ultra-wideband receiver of a wearable patient monitor. It converts an RF input
from 3.1 to 10.6 GHz to a 500 MHz IF with a conversion gain trimmed to 8.0 dB,
from a 2.25 to 2.75 V supply over -20 to 85 C. The LO is always low-side, 0.5 GHz
below the RF.

Two identical double-balanced npn13G2 Gilbert cells tap a lumped RF line and a
pair of lumped LO lines. The lines absorb the cells' input capacitance, so the
RF port stays matched across the band (the distributed technique). The cells sum
their IF currents on shared rppd loads. Each half of every RF pair is 20
repeated units with a DC drop in its emitters, which keeps the RF pairs'
mismatch from leaking the LO into the IF. Two emitter followers, each a
Sallen-Key low-pass that passes the UWB channel around the IF, drive the IF
load.
A 5-bit DAC trims the cells' tail current, and a small synchronous logic block
(trim_sar) runs the production trim and holds the code.

Conversion gain is the power delivered into the 100 ohm differential IF load
over the power available from the 50 ohm RF source.

Block diagram
-------------

::

   RF (50 ohm)                         LOP, LON (100 ohm differential)
      |                                       |
   rf_line  L/2 - tap1 - L - tap2 - L/2 - 50R to VBIAS      lo_line x2, 50R to VLOB
      | tap1, tap2                            | tap1, tap2
      |     50R - rf_line replica - ref1, ref2 to the Q2 bases
   +--+---------------------------------------+--------------------------+
   | mixer_core: gilbert_cell A and B, loads RL, QREF, VBIAS cap         |
   +--------------------------+---------------------------+--------------+
                              | IFP_C, IFN_C              | VBIAS (IREF)
                   if_buffer (Sallen-Key)             trim_dac (T[4:0])
                              | IFP, IFN                  |
               100 ohm differential, 1 pF each side      bias (IBIAS, PTAT)
                                                          |
                                              trim_sar (VDDD, 1.2 V logic)

mixer_core (the two cells, their loads and the tail mirror) is drawn in Magic.
The lines, bias, DAC and IF buffer are schematics, and the line inductors are
lumped models with a Q of 10 at 6 GHz placed outside the core.

.. image:: mixer_core.png
   :alt: The drawn mixer_core

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - RF
     - in
     - 50 ohm, -40 dBm in production
     - AC-coupled on chip
   * - LOP, LON
     - in
     - 0 dBm available from a 100 ohm differential source
     - each line terminated by 50 ohm to VLOB
   * - IFP, IFN
     - out
     - 100 ohm differential load with 1 pF to ground on each side
     - DC about VDD - 1.2 V
   * - IBIAS
     - in
     - 50 uA into the pin at 27 C, PTAT, and inversely proportional to the rppd
       sheet resistance (260 ohm/sq at typical), as from an on-chip reference
       built on rppd. The slow and fast figures below assume this current.
     - from the bench in this release
   * - T[4:0]
     - in
     - 1.2 V CMOS from trim_sar
     - gain falls as the code rises
   * - VDD, GND
     - supply
     - 2.25 to 2.75 V
     -
   * - clk
     - in (trim_sar)
     - VDDD CMOS, at most 50 MHz
     - from the tester
   * - rst_n
     - in (trim_sar)
     - VDDD CMOS
     - asynchronous, active low
   * - start, strobe, above
     - in (trim_sar)
     - VDDD CMOS
     - moved by the tester on the falling clk edge
   * - trim[4:0], done
     - out (trim_sar)
     - VDDD CMOS
     - trim[4:0] drives T[4:0]
   * - VDDD
     - supply (trim_sar)
     - 1.08 to 1.32 V
     -

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - VDD
     - 2.25 to 2.75 V
   * - VDDD
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - RF frequency
     - 3.1 to 10.6 GHz
   * - LO frequency
     - RF - 0.5 GHz, 0 dBm
   * - Trim conditions
     - 27 C, 2.5 V, once per part

The corners of the results below are typical (tt, 2.5 V, 27 C), slow (ss,
2.25 V, -20 C, resistors, capacitors and HBTs wcs) and fast (ff, 2.75 V, 85 C,
all bcs).

Results
-------

Every figure of variant two comes from ``make signoff`` at ecd359d, which gave every value of the earlier run at 2a49caf again. It runs ``signoff run`` on both configurations of variant two and on variant three's mixer_core configuration. The bench named beside each
figure made it. Transistor figures were simulated with mixer_core as its
extracted layout and the other blocks as schematics. Model figures come from the
real-number model, whose parameters the model bench fits to transistor runs at
the same corner. Logic figures come from Icarus and from the stock OpenROAD
flow.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical
     - Over the corners
     - Source
     - Bench
   * - Gain at 6.5 GHz after the production trim, logic in d_cosim
     - 7.0 to 9.0 dB
     - 7.955 dB (code 16)
     - 7.955 to 8.049 dB
     - transistors, extracted core
     - system
   * - Gain at 6.5 GHz, trimmed at 27 C and 2.5 V
     - 7.0 to 9.0 dB
     - 8.006 dB
     - 7.953 to 8.061 dB
     - transistors, extracted core
     - trimmed
   * - Gain at 3.1 GHz less gain at 6.5 GHz
     - -1.5 to 1.5 dB
     - 0.323 dB
     - -0.158 to 0.808 dB
     - transistors, extracted core
     - trimmed
   * - Gain at 4.5 GHz less gain at 6.5 GHz
     - -1.5 to 1.5 dB
     - 0.276 dB
     - -0.025 to 0.591 dB
     - transistors, extracted core
     - trimmed
   * - Gain at 8.5 GHz less gain at 6.5 GHz
     - -1.5 to 1.5 dB
     - -0.507 dB
     - -0.759 to -0.208 dB
     - transistors, extracted core
     - trimmed
   * - Gain at 10.6 GHz less gain at 6.5 GHz
     - -1.5 to 1.5 dB
     - -0.687 dB
     - -0.822 to -0.394 dB
     - transistors, extracted core
     - trimmed
   * - Largest RF-port S11 over the band, LO static
     - at most -7 dB
     - -14.30 dB
     - worst -12.68 dB (slow)
     - transistors, extracted core
     - s11
   * - LO-to-RF isolation at 6 GHz
     - at least 35 dB
     - 84.98 dB
     - worst 82.19 dB (slow), and 58.75 dB in the worst of 5 mismatch samples at typical
     - transistors, extracted core
     - isolation
   * - Trim code against an exhaustive sweep
     - at most 1 LSB
     - 1, 0 and 0 LSB over 3 mismatch samples
     - 1 LSB at slow, 0 LSB at fast
     - transistors, extracted core
     - trim
   * - IIP3 at 10.6 GHz
     - at least -18 dBm
     - -5.57 dBm
     - worst -7.22 dBm (slow)
     - model
     - model
   * - Model against transistors, trimmed gain at 6.5 GHz
     - at most 0.5 dB
     - 0.003 dB
     - worst 0.112 dB (fast)
     - model, and transistors with the extracted core
     - model
   * - VDD power after the trim, LO on
     - at most 53 mW
     - 38.69 mW
     - typical only
     - transistors, extracted core
     - power
   * - Largest base-collector forward bias, 2.25 V, -20 C, with IBIAS following rppd as in the port table
     - at most 0.3 V
     - 0.176 V
     - worst 0.181 V (slow process at -20 C)
     - transistors, extracted core
     - headroom
   * - Largest collector-emitter voltage, 2.75 V, with IBIAS following rppd as in the port table
     - at most 1.5 V
     - 1.407 V
     - worst 1.430 V (slow process at 85 C)
     - transistors, extracted core
     - headroom
   * - IF-buffer gain above its 0.5 GHz gain, 0.1 to 50 GHz
     - at most 3 dB
     - 0.032 dB
     - worst 0.165 dB (fast)
     - transistors, extracted core
     - stability
   * - DSB noise figure at 6.5 GHz, an estimate (stretch)
     - at most 11 dB
     - 9.59 dB
     - worst 10.13 dB (slow)
     - transistors, extracted core, .noise
     - noise
   * - LO at the IF load, code 16, LO at 2.6, 6.0 and 10.1 GHz, row of the project's own
     - at most -50 dBm
     - -79.79, -81.13 and -75.55 dBm
     - worst -63.99 dBm (fast, LO 2.6 GHz), and -55.13 dBm in the worst of 10 mismatch samples at typical (LO 2.6 GHz)
     - transistors, extracted core
     - lo_leak
   * - Gain at 0.25 and 0.75 GHz IF less gain at 0.5 GHz, code 16, row of the project's own
     - -1.0 to 1.0 dB
     - 0.036 and -0.182 dB
     - -0.604 to 0.231 dB, both at slow
     - transistors, extracted core
     - if_response
   * - The model's trimmed gain at 6.5 GHz, row of the project's own
     - 7.0 to 9.0 dB
     - 8.003 dB
     - 8.003 to 8.130 dB
     - model
     - model
   * - LO at the IF load without mismatch, LO at 2.6, 6.0 and 10.1 GHz, row of the project's own
     - at most -70 dBm
     - -79.79, -81.13 and -75.55 dBm
     - -72.12 dBm worst at slow, missed at fast (-63.99 dBm, LO 2.6 GHz), in the pending list
     - transistors, extracted core
     - lo_leak
   * - Largest trimmed gain deviation from the 6.5 GHz gain, 3.1 to 10.6 GHz in 0.5 GHz steps, row of the project's own
     - -0.75 to 0.75 dB
     - -0.727 dB
     - -0.397 dB at fast, missed at slow (-0.955 dB at 9.5 GHz), in the pending list
     - transistors, extracted core
     - trimmed
   * - Largest base-collector forward bias, 2.25 V, 85 C, with IBIAS following rppd as in the port table, row of the project's own
     - at most 0.3 V
     - 0.204 V
     - worst 0.212 V (slow process)
     - transistors, extracted core
     - headroom
   * - Logic bench failures
     - 0
     - 0
     - no analog corner
     - logic and model
     - logic_bench
   * - Codes on which the logic bench's trim landed
     - at least 32
     - 32
     - no analog corner
     - logic and model
     - logic_bench
   * - Output bits unknown after reset
     - 0
     - 0
     - no analog corner
     - logic, Icarus
     - logic_reset
   * - Detailed-route violations
     - 0
     - 0
     - one flow run
     - OpenROAD flow
     - flow
   * - Setup and hold slack at slow Liberty, 5 % derate
     - at least 0 ns
     - 3.841 and 0.353 ns
     - one flow run
     - OpenROAD flow
     - flow
   * - Setup and hold slack at fast Liberty, 5 % derate
     - at least 0 ns
     - 4.517 and 0.118 ns
     - one flow run
     - OpenROAD flow
     - flow

The noise figure is an estimate, because ngspice has no periodic noise analysis.
The noise bench runs ``.noise`` at 6.5 GHz with the quad held switched by DC on
the LO taps and converts the result to a DSB figure with the hard-switching
factor pi^2/8. The noise of the IF chain (the buffer with its low-pass, and the
IF load) is taken from a second run at 0.5 GHz, where the mixer's wanted tone
reaches it.

The IF response is flat across a 499.2 MHz UWB channel around the 0.5 GHz IF.
The IF-response bench feeds five RF tones with the LO at 6.0 GHz and reads the
gain at IFs of 0.125 to 1.0 GHz at code 16. At slow the gain at 0.75 GHz lies
0.60 dB below the gain at 0.5 GHz, the largest tilt over the corners.

The IF buffer's largest gain from 0.1 to 50 GHz lies at most 0.17 dB above its
0.5 GHz gain. Its largest gain above 1 GHz, which the stability bench prints as
rise_above_1g_db, is -0.070 dB at typical, -0.582 dB at slow and 0.165 dB at
fast against the 0.5 GHz gain, so the Sallen-Key followers show no peaking.

Power
-----

The macro draws 38.69 mW from VDD at the typical corner after the trim (code
16), with the LO on, read from a transient by the power bench on transistors. At
code 0, the highest tail current, it draws 46.58 mW. The trim logic runs in
d_cosim during these runs, so its VDDD power is not simulated. The OpenROAD
flow's estimate for the logic is 42.7 uW on VDDD at 50 MHz, from OpenSTA with
the typical Liberty (1.2 V, 25 C), the clock toggling every cycle and every other
input 0.1 times a cycle. Flip-flop internal power is 72 % of it. The logic
only works during the trim. If the clock is stopped after it, leakage alone
remains, about 11 nW in the same estimate.

.. list-table::
   :header-rows: 1

   * - Supply
     - Typical power
     - Source
   * - VDD
     - 38.69 mW
     - transistors, extracted core, power bench
   * - VDDD, clk at 50 MHz
     - 0.043 mW
     - OpenROAD flow's estimate, flow bench
   * - Sum
     - 38.73 mW
     -

LO leakage at the IF port
-------------------------

The system bench reads the LO component in the differential IF load after the
trim, with the LO at 6.0 GHz. It is -81.17 dBm at typical, -86.93 dBm at slow
and -73.30 dBm at fast, 41 dB or more below the -32 dBm IF tone of production.
The LO-leak bench reads the same figure at code 16 without the trim, with the LO
at 2.6, 6.0 and 10.1 GHz, and a row of the project's own bounds it at -50 dBm at
every corner and in each of 10 mismatch samples at typical, at all three LOs. A
second row bounds the matched figure at -70 dBm, which the drawn core misses at
fast with the LO at 2.6 GHz, because the rppd that stands for the replica line's
50 ohm source moves with the kit's resistor corner while the RF source does not.

.. list-table::
   :header-rows: 1

   * - LO
     - Typical
     - Slow
     - Fast
     - 10 mismatch samples at typical
   * - 2.6 GHz
     - -79.79 dBm
     - -72.12 dBm
     - -63.99 dBm
     - -85.45 to -55.13 dBm
   * - 6.0 GHz
     - -81.13 dBm
     - -88.64 dBm
     - -72.39 dBm
     - -84.12 to -68.83 dBm
   * - 10.1 GHz
     - -75.55 dBm
     - -85.07 dBm
     - -71.62 dBm
     - -87.82 to -68.08 dBm

The leak under mismatch comes from the RF pairs' area mismatch, which leaves a
DC difference between the quad pairs' tails that the quads chop to fLO. The
RF pairs hold it at its source: each half is 20 units whose draws average, over
a DC drop in the emitters. The Sallen-Key followers add about 12 dB at a 2.6 GHz
LO and more above it.

LO harmonic at the RF port
--------------------------

Every part puts some 2 fLO on its RF port, because the quads' common emitters
swing at twice the LO and couple back through the RF pairs' collector-base
capacitance. The isolation bench reads -31.57 dBm of 12 GHz into the 50 ohm
source at typical, -31.83 dBm at slow and -31.62 dBm at fast, and -31.71 to
-31.29 dBm over five mismatch samples at typical (transistors, extracted core).
With the LO below 5.3 GHz this harmonic falls inside 3.1 to 10.6 GHz, where the
UWB emission mask allows -41.3 dBm/MHz. No row judges it.

Trim procedure
--------------

Trim is set once per part at 27 C and 2.5 V. The tester applies -40 dBm at
6.5 GHz to RF and 0 dBm at 6.0 GHz to the LO, and compares the IF power with
-32.0 dBm, which is 8.0 dB of gain. trim_sar's clock is 50 MHz and rises at
multiples of 20 ns. The tester moves start, strobe and above on falling edges.
The times below are those of the benches, counted from the start of the run.

1. The tester holds rst_n low and releases it at 15 ns. trim and done are 0.
2. The tester raises start on the falling edge at 30 ns and drops it at 50 ns.
   The rising edge at 40 ns loads code 16 (10000) and puts bit 4 under test.
3. The tester waits 60 ns for the tail current to settle. After a 0 to 16 code
   step the trim bench found the IF power within 0.02 dB of its settled value
   64 ns after the step at slow and 46 ns at fast (its settling run at 27 C and
   2.5 V, ``signoff sim signoff/downmixer.toml trim`` at each corner, extracted
   core, other blocks schematic). The wait therefore ends 4 ns before the
   slowest corner has settled. Over the reading below, the IF power at slow
   lies 0.017 dB above its settled value, about a fifth of the smallest DAC
   step (0.083 dB), and the same runs latched within one LSB of the exhaustive
   sweep.
4. From 100 to 110 ns the tester reads the IF power over five IF periods. It
   sets above high if the power is above -32.0 dBm and low otherwise.
5. The tester raises strobe on the falling edge at 110 ns, with above valid,
   and drops it at 130 ns. The rising edge at 120 ns keeps the bit under test if
   above is high (the gain is still too high, so more code), clears it
   otherwise, and sets the next lower bit.
6. Steps 3 to 5 repeat every 80 ns for bits 3, 2, 1 and 0. The reading windows
   are 180 to 190, 260 to 270, 340 to 350 and 420 to 430 ns.
7. The rising edge at 440 ns takes the fifth strobe, latches the code and raises
   done. From then on the code holds until the next start or reset, and further
   strobes are ignored.

The latched code is the highest code whose gain is at or above 8.0 dB, so the
trimmed gain lies within one LSB above target at the trim conditions. The whole
trim takes 450 ns. The untrimmed gain at 6.5 GHz from the trimmed bench, with
IBIAS following the rppd sheet resistance as the port table gives it, shows the
range that the trim covers.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 16
     - Code 31
     - Trimmed code
   * - tt
     - 9.561 dB
     - 8.006 dB
     - 5.742 dB
     - 16
   * - slow
     - 8.499 dB
     - 6.872 dB
     - 4.496 dB
     - 5
   * - fast
     - 10.34 dB
     - 8.834 dB
     - 6.688 dB
     - 23

.. image:: trim_sequence.png
   :alt: The production trim at typical on transistors

The real-number model
---------------------

model/downmixer_model.sv is a real-number SystemVerilog model of the macro for
long sweeps and for the logic's bench. Its IF output is the RF input times the
voltage gain at the RF frequency and the trim code, less a cubic term, mixed with
the LO. Its parameters are a gain table against frequency and code and a cubic
coefficient. The model bench fits them at each corner to transistor runs: gains
at the five band frequencies and codes 0, 8, 16, 24 and 31, the same gains at
6.5 GHz at the trim conditions, and a compression sweep at 10.6 GHz at seven
levels from -40 to -8 dBm at the trimmed code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Cubic coefficient
     - Input 1 dB compression at 10.6 GHz
     - IIP3 at 10.6 GHz
     - Trimmed code, transistors and model
   * - tt
     - 48.06 /V2
     - -15.24 dBm
     - -5.569 dBm
     - 16 and 16
   * - slow
     - 70.26 /V2
     - -16.85 dBm
     - -7.218 dBm
     - 5 and 4
   * - fast
     - 33.31 /V2
     - -13.59 dBm
     - -3.977 dBm
     - 23 and 22

The compression point comes from the transistor sweep and the intercept from the
model's two-tone run.

Variant three
-------------

Variant three has the same ports, supplies, trim and conditions as the released
variant two. It splits the same tail current over three Gilbert cells on RF and
LO lines of three sections, with 14 units a side in each cell and a 1.6 pF
capacitor across each cell's RS that lifts the top of the band. Its downmixer
sign-off runs from ``make signoff-three``, whose run at ecd359d ended with
``SIGNOFF OPEN downmixer-three``, open only for lo_if_leak_matched at fast
with the LO at 2.6 GHz, as for variant two. Its mixer_core configuration ends
with ``SIGNOFF PASS`` in ``make signoff``.

The table gives both variants from ``make signoff`` and ``make signoff-three``
at ecd359d, on the extracted core with the other blocks schematic. A cell with
three figures gives tt, slow and fast in that order, except in the LO-leak
rows, which give LO 2.6, 6.0 and 10.1 GHz.

.. list-table::
   :header-rows: 1
   :widths: 34 16 25 25

   * - Figure
     - Limit
     - Variant two
     - Variant three
   * - function, system bench (tt, slow, fast)
     - 7.0 to 9.0 dB
     - 7.955, 8.028, 8.049 dB
     - 7.995, 8.060, 8.036 dB
   * - gain_6g5
     - 7.0 to 9.0 dB
     - 8.006, 8.061, 7.953 dB
     - 8.035, 8.134, 7.930 dB
   * - flat_3g1
     - -1.5 to 1.5 dB
     - 0.323, 0.808, -0.158 dB
     - 0.023, 0.423, -0.375 dB
   * - flat_4g5
     - -1.5 to 1.5 dB
     - 0.276, 0.591, -0.025 dB
     - 0.122, 0.385, -0.139 dB
   * - flat_8g5
     - -1.5 to 1.5 dB
     - -0.507, -0.759, -0.208 dB
     - -0.278, -0.512, 0.005 dB
   * - flat_10g6
     - -1.5 to 1.5 dB
     - -0.687, -0.822, -0.394 dB
     - -0.436, -0.564, -0.122 dB
   * - s11 (largest over 3.1 to 10.6 GHz)
     - at most -7 dB
     - -14.30, -12.68, -15.91 dB
     - -14.21, -12.66, -15.87 dB
   * - S11 at 10.6 GHz, tt
     -
     - -15.59 dB
     - -17.92 dB
   * - lo_rf_isolation
     - at least 35 dB
     - 84.98, 82.19, 87.60 dB
     - 81.11, 78.03, 83.90 dB
   * - lo_rf_isolation_mismatch, worst of 5
     - at least 35 dB
     - 58.75 dB
     - 64.49 dB
   * - trim_code (slow, fast)
     - at most 1 LSB
     - 1, 0
     - 0, 0
   * - trim_code_mismatch, 3 samples
     - at most 1 LSB
     - 1, 0, 0
     - 0, 1, 0
   * - iip3_10g6 (model)
     - at least -18 dBm
     - -5.57, -7.22, -3.98 dBm
     - -6.80, -8.61, -5.18 dBm
   * - model_agreement
     - at most 0.5 dB
     - 0.003, 0.070, 0.112 dB
     - 0.109, 0.024, 0.149 dB
   * - power, VDD at tt after the trim
     - at most 53 mW
     - 38.69 mW (code 16)
     - 37.53 mW (code 19)
   * - active_cold, worst
     - at most 0.3 V
     - 0.181 V
     - 0.181 V
   * - vce_high, worst
     - at most 1.5 V
     - 1.430 V
     - 1.428 V
   * - stability_if_buffer, worst
     - at most 3 dB
     - 0.165 dB
     - 0.165 dB
   * - nf_dsb_6g5, estimate
     - at most 11 dB
     - 9.59, 10.13, 9.15 dB
     - 9.47, 9.95, 9.07 dB
   * - logic rows and flow rows
     - as in Results
     - the same
     - the same
   * - lo_if_leak_matched, tt at LO 2.6, 6.0, 10.1 GHz
     - at most -70 dBm
     - -79.79, -81.13, -75.55 dBm
     - -77.48, -84.72, -86.57 dBm
   * - lo_if_leak_matched, slow
     - at most -70 dBm
     - -72.12, -88.64, -85.07 dBm
     - -70.06, -79.24, -81.07 dBm
   * - lo_if_leak_matched, fast
     - at most -70 dBm
     - -63.99, -72.39, -71.62 dBm (pending)
     - -63.51, -73.74, -79.84 dBm (pending)
   * - lo_if_leak_mismatch, worst of 10 at LO 2.6, 6.0, 10.1 GHz
     - at most -50 dBm
     - -55.13, -68.83, -68.08 dBm
     - -50.27, -64.28, -63.82 dBm
   * - if_flatness, worst
     - -1.0 to 1.0 dB
     - -0.604 dB (slow)
     - -0.597 dB (slow)
   * - model_gain_6g5
     - 7.0 to 9.0 dB
     - 8.003 to 8.130 dB
     - 8.079 to 8.144 dB
   * - flat_dense
     - -0.75 to 0.75 dB
     - -0.727, -0.955 (pending), -0.397 dB
     - -0.437, -0.609, -0.375 dB
   * - active_hot, worst
     - at most 0.3 V
     - 0.212 V
     - 0.209 V
   * - trimmed gain from 3.1 to 12 GHz, tt
     -
     - 7.279 to 8.332 dB
     - 7.598 to 8.157 dB
   * - the same, slow
     -
     - 7.105 to 8.869 dB
     - 7.526 to 8.571 dB
   * - the same, fast
     -
     - 7.556 to 7.965 dB
     - 7.555 to 7.942 dB
   * - 2 fLO at the RF port, LO 6.0 GHz
     -
     - -31.57, -31.83, -31.62 dBm
     - -31.35, -31.60, -31.42 dBm
   * - code 0 at slow, code 31 at fast (6.5 GHz)
     - brackets 8.0 dB
     - 8.499, 6.688 dB
     - 9.171, 6.909 dB
   * - mixer_core area
     -
     - 41976 um2 (198.0 by 212.0 um)
     - 58517 um2 (249.5 by 234.5 um)
   * - CPU of the downmixer sign-off, benches and faults
     -
     - 40.3 CPU-minutes
     - 45.2 CPU-minutes

Variant three is flatter across the band and meets flat_dense at every corner,
with slightly less noise and power. It has about 1.3 dB less IIP3 at 10.6 GHz,
about 4 dB less LO-to-RF isolation and about 5 dB more LO at the IF under
mismatch, and its core is 39 percent larger.

Curves
------

.. image:: gain_band.png
   :alt: Trimmed gain against RF frequency at three corners

.. image:: gain_code.png
   :alt: Gain at 6.5 GHz against trim code at slow and fast

.. image:: s11.png
   :alt: RF-port S11 over the band at three corners

.. image:: if_response.png
   :alt: Gain against IF frequency at three corners

The curves are drawn by ``make plots`` (doc/plots.py) from the result folders
of the same ``make signoff`` run. The gain against frequency is the trimmed
bench's sweep at 3.1 and 10.6 GHz and at every 0.5 GHz from 3.5 to 12 GHz, with
the five row frequencies circled and the specification's gain band shaded. The gain against code comes from the trim
bench's exhaustive sweep, which runs at slow and fast process at the trim
conditions. The gain against IF frequency comes from the IF-response bench at
code 16, with the UWB channel shaded and the band of 1 dB about each corner's
0.5 GHz gain dotted.

Limits of this release
----------------------

Only mixer_core is drawn. Its extraction is capacitance only, so wire resistance
is not simulated, and density and antenna rules were not run. IBIAS and the
clocks come from the bench. The trim logic has been through the stock OpenROAD
flow for its route and timing, but the flow's own LVS was not run. The noise
figure is an estimate from ``.noise``.

The tail settles within 0.02 dB in 46 ns (fast) to 64 ns (slow) after a 0 to 16
code step, and the trim's steps are 80 ns, so that the whole trim takes 450 ns.
At slow the tester's reading, 60 ns after each step, begins 4 ns before the
tail has settled. The row trim_settle of the project's own, which holds the
settling to that wait, is missed at slow and stands in signoff/pending.

The matched LO at the IF reads -63.99 dBm at fast with a 2.6 GHz LO, against
the project's own aim of -70 dBm, and the trimmed gain at slow falls to
0.955 dB under its 6.5 GHz value at 9.5 GHz, against the aim of 0.75 dB. Both
stand in signoff/pending. Variant three reads -63.51 dBm for the first and
meets the second.
