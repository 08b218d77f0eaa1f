Design review
=============

The plan was reviewed before any design work by reviewers who had only the
requirements and the plan. Each finding below was folded into the plan, and
each has a test or run in this project. A second review of the plan, by
reading alone, gave the two cases of the second table, and a review of the
first cut and of the plan's additions gave findings 15 to 18 in the third.
A review of the column plan gave findings 19 to 23, and a review of the
landed specification finding 27 in the last two tables.
Status words: *covered* means the named run exists and is part of ``make
test`` or is a make target whose result the README records; *pending* means
it stands in ``signoff/pending`` with its reason and, where the run exists,
its figure. The figures in the status
column come from the full sign-off run recorded in the README, where the
threshold rows and every bench that contains the quantizer core simulate its
extracted netlist.

.. list-table:: Findings of the first review
   :header-rows: 1
   :widths: 3 30 7 25 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Chr reconnected late and opened under two closed-loop time constants
       later, leaving 10 to 13 uV per mV of reset offset in the CDS result.
     - high
     - SHR closes with RST and opens 300 ns after it, so Chr loads the reset
       loop and settles. Half-size dummy on the reset switch.
     - Own row ``cds_residue`` (at most 3 uV) from bench ``residue``.
       ``model_agreement`` from bench ``model`` at every corner.
     - covered: residue 0.01 to 1.06 uV at the four corners; model against
       transistors 0.3 to 5.2 uV apart
   * - 2
     - A transmission gate in the jot path sat in its dead band at slow_cold,
       so a 1 e- step after a 2 e- step read 0 and settling missed.
     - high
     - No switch in the jot path. NMOS mode switches at the summing node,
       static within a mode, with the idle plate parked at VREF; injection references at 0.20 to 0.35 V with NMOS
       plate switches.
     - ``convert`` at every corner with every 2-then-1, 2-then-0 and 0-then-2
       pair and reset levels moving by up to 150 mV; own row ``mode_switch``
       (at most 1 kohm); ``settle`` and ``noise``.
     - covered: convert 100 of 100 at the four corners and at 1.0 V; mode switch 591 to 722 ohm, 844 ohm at worst over the crossings
   * - 3
     - The reset loop ran at unity feedback with a light output and had 42 to
       57 degrees at slow_cold.
     - high
     - Chr on the output through reset, non-dominant poles at least three
       times the reset crossover, reset switch at most 2 kohm.
     - ``phase_margin`` from bench ``stability``, which measures both loops
       with the real switches and jot source; ``settle`` prints the overshoot
       at RST release.
     - covered: lower margin 65 to 82 degrees, overshoot printed
   * - 4
     - Benches that pass a broken circuit: a bracket inside 0 to 340 uV, a
       noise run with no DC path at X, a railed OTA that "settles", an
       unsigned gain, a dead bias with low power, an old phase margin.
     - high
     - Probes at 0 and 340 uV then a bracketed search out to -340 and
       +680 uV; operating point with the reset closed and the gain measured
       in the same run; step within 10 % of ten times its input; signed gain;
       power printed only with correct conversions; no figure when a measure
       is missing.
     - Fault ``threshold_pins_crossed`` on the row ``threshold_nominal``,
       and fault ``dout_stuck_high`` on the row ``threshold_bracketed`` (a
       stuck channel has no threshold to print, so the nominal row has no
       value there); unit tests of the search on a synthetic comparator,
       with and without an offset that the pre-latch estimate misses, stuck
       comparators, a missing crossing and a garbled pre-latch value.
     - covered: both faults caught in the sign-off run; unit tests in ``tests/``
   * - 5
     - Preamps on a fixed bench current made the threshold at one pin setting
       run from -25 % to +37 % over the corners.
     - medium
     - Constant-gm cell with an rppd resistor drawn like the preamp loads,
       with start-up; one fixed pin setting.
     - Own row ``threshold_nominal`` (170 uV +/- 10 % at every corner);
       ``startup_time`` and ``startup_level`` at ramps of 1 and 100 us.
     - covered: 156.6 to 184.6 uV at the four corners and both supply ends, extracted core; start-up met
   * - 6
     - The spread budget used the per-device coefficient as a pair's and left
       out Miller capacitance, so 80 uV held only by the seed.
     - medium
     - Corrected table at Ch = 1.2 pF; preamp 2 at four times the area.
     - ``make mismatch``: 200 threshold samples at slow_cold on the extracted
       core against the plan's 65 uV, and 200 samples of one preamp 1 pair
       alone against the kit's per-device coefficient.
     - covered: sigma 49.8 uV over 200 samples at slow_cold on the extracted core; one pair 316 uV, against 275 uV from the per-device coefficient
   * - 7
     - Finite A0, the capacitor perimeter term and reset-switch leakage across
       Cf together cost over 3 % of gain at fast_hot.
     - medium
     - Cs, Cinj and Cf from one unit; A0 at least 56 dB with the output at
       VREF; reset switch off conductance at most 0.2 nS.
     - ``gain`` at every corner; own rows ``open_loop_gain`` (from
       ``stability``) and ``droop`` (at most 0.1 % over 400 ns at fast_hot,
       from ``settle``).
     - covered: gain 9.93 to 9.96, A0 68 to 72 dB, droop 0.001 % at fast_hot
   * - 8
     - PMOS input pairs at 0.40 V had no headroom at 1.08 V, slow and cold.
     - high
     - VREF nominal 0.30 V, fixed from the printed margins; input pairs in
       source-tied wells.
     - ``stability`` and ``quantizer`` print the margins at every corner;
       ``convert_1v0`` at slow_cold.
     - covered: smallest OTA margin 22 to 50 mV over the corners (0.2 mV at the fast-transistor, slow-passive crossing, see ``doc/crossings.md``); convert_1v0 100 of 100 at slow_cold
   * - 9
     - The threshold bench outgrew the CI time.
     - high
     - Reduced channel with interleaved per-bank searches, stretch row at
       slow_cold only, long rows first, faults on short rows.
     - CPU seconds of each bench in the README, from the last full run.
     - covered: see finding 15
   * - 10
     - The noise budget took the OTA excess factor too low and left out two
       kT/C terms.
     - high
     - Ch = 1.2 pF, OTA at 80 uW, every term in the table.
     - ``noise`` at every corner at 85 C, with each kT/C term printed.
     - covered: 70.6 to 76.4 uV
   * - 11
     - OTA gate leakage integrated on Cf shifted the threshold by up to
       237 uV at fast_hot.
     - medium
     - Gate-area limit on the OTA input pair; the model takes its offset from
       a timed zero-electron run.
     - Own row ``threshold_nominal`` at every corner and both supply ends;
       ``cds_residue``, whose bench prints the zero-electron result;
       ``model_agreement`` at every corner, whose model takes the offset from
       the timed zero-electron run.
     - covered: the OTA's positive input now holds VREF on Cs + Cf, so its
       gate leakage cancels the summing node's; zero-electron result -6.7
       to -2.8 uV over the corners; model and transistors 5.2 uV apart at
       fast_hot
   * - 12
     - Power-up left the hold capacitors far from VREF, an INJ edge
       mid-period corrupted two conversions, and a floating idle plate leaked.
     - high
     - Four flush periods, INJ changes only in RST, idle plate parked at
       VREF.
     - Own row ``powerup``; own row ``injection_pins`` (normal mode at
       fast_hot with the injection pins at both ends of their range, on the
       power bench).
     - covered: no wrong conversion after the flush at the four corners; 10 of 10 at fast_hot with the injection pins at 0.20 and 0.35 V
   * - 13
     - A small clear switch left the previous read on the quantizer inputs,
       and CLR kicked VREF.
     - medium
     - Clear switch resistance times Cq at most 10 ns at slow_cold; CLR 60 ns;
       VREF through at most 1 kohm.
     - ``convert`` 2-then-0 pairs at slow_cold; the threshold probes.
     - covered: convert 100 of 100 at slow_cold
   * - 14
     - On a 50 MHz grid ISTEP fell on SHR's and SHS's edges, DOUT changed on
       a clock edge, and a held ISTEP injected once.
     - medium
     - Edges on a 20 ns grid, DOUT sampled mid-window, ISTEP low in every
       RST.
     - Row ``sequencer_bench``: the sequencer's bench, whose channel takes a
       step only when ISTEP was low at RST's release, with consecutive
       inject periods and DOUT changing at 860 ns (unknown for 1 ns either
       side).
     - covered: every edge on the 20 ns grid, ISTEP falls at 80 ns inside RST
       and rises at 480 ns in every inject period, DOUT taken at 360 ns; 0
       failures, and the planted fault that takes DOUT one period early gives
       14

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 3 30 7 25 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The threshold rows are bound on the extracted block, but the threshold
       deck simulates the schematic quantizer. Routing capacitance of 130 fF
       from gate to drain on each side of preamp 1 would lower alpha from 0.5
       to 0.36 and take the spread over 80 uV while the schematic row passes.
     - high
     - Once qcore is drawn, the threshold deck includes the qcore netlist
       extracted in the same CI run, with mismatch active, and fails when it
       is missing.
     - The threshold rows on the extracted qcore.
     - covered: the threshold bench takes qcore from the netlist that signoff
       extracts in the same run, with mismatch, and exits non-zero where that
       core is missing or carries no wiring capacitance (unit tests of both)
   * - 2
     - The sequencer has no defined way to step the injection or to line DOUT
       up with a step. A counter that starts in the period of a level change
       takes two results from the old level and counts 14 of 16.
     - medium
     - A port table with a level request and a tester-ready handshake, the
       conversions discarded after a level change, and the two-period DOUT
       alignment, checked in a bench around the channel model with that
       latency.
     - Rows ``sequencer_bench`` and ``sequencer_reset``: the bench's tester
       answers after delays off the clock grid and sometimes before its pins
       have settled, and its channel gives the wrong bit for the first
       conversion after INJ changes, so a sequencer that counts too early
       or too late fails.
     - covered: level request and ready handshake, two uncounted injections
       per level, each count equal to the bench's own tally and within 4
       sigma of the binomial expectation at 0 to 340 uV; 0 failures, no
       unknown output after reset

.. list-table:: Findings of the review of the first cut
   :header-rows: 1
   :widths: 3 30 7 25 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 15
     - CI took 281 CPU minutes, about 140 minutes on two cores, before the
       extracted threshold rows were added.
     - high
     - Looser settings kept only where each jot's CDS result and each
       threshold matched the tight setting within 3 uV; one adaptive ngspice
       session per threshold sample; own rows on the shortest deck.
     - CPU of each bench in the README; the settings table in
       ``doc/design_notes.md``.
     - pending: 149.2 CPU minutes in the CI run of commit b13961d, against an aim of 100, with no run over 10 minutes (longest 483 s); listed in ``signoff/pending``
   * - 16
     - The noise estimate left out the quantizer's noise and typed alpha and
       Cq in as constants.
     - medium
     - Preamp and StrongARM noise referred through gains measured in the same
       run; alpha and Cq measured in the same run.
     - ``noise`` at every corner at 85 C.
     - covered: 70.6 to 76.4 uV, quantizer terms 12.9 to 14.4 uV
   * - 17
     - The switch gate level drew 2 uA per channel from VREF.
     - high
     - The replica takes its current from a local copy of VREF made by a
       follower; VREF sees gates only.
     - Own row ``vref_current`` (at most 10 nA per channel, every corner,
       whole-channel transient).
     - covered: 0.14 to 1.78 nA
   * - 18
     - The nominal threshold held with 3.7 uV to spare and moved by about
       10 % with the supply.
     - high
     - Cascoded bias mirrors remove the supply dependence at its cause; the
       OTA's gate leakage is cancelled at its positive input; the pins are
       centred on the extracted core.
     - Own row ``threshold_nominal`` on the extracted qcore at every corner
       and at 1.08 and 1.32 V.
     - covered: 156.6 to 184.6 uV over the eight points, and within the row at the six crossings

.. list-table:: Findings of the review of the column plan
   :header-rows: 1
   :widths: 3 30 7 25 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 19
     - A channel called with m = 62 is not 62 channels in ngspice 45, so a
       group built that way would have a gain of 1 and decide 0 at 0 and
       2 e-.
     - high
     - ``enaquil/group.py`` flattens the channel to the kit's devices and
       multiplies every device's m, every capacitor and every wire load by
       62, into the run folder at each run; the group's jot, DOUT load and
       bias slot are scaled to match.
     - Own row ``group_currents`` (bench ``column_group``, tt); unit tests of
       the script on a two-level cell, a missing cell and garbled lines.
     - covered: met at 0.99938 to 1.00104 of 62 channels (CI run of commit b13961d); the unit tests run in ``make test``.
   * - 20
     - The column rows could not run within 5 CPU minutes and would have
       added 75 to 115 CPU minutes to CI.
     - high
     - Six jots a real channel, two searches in one run of the reduced
       column, start-up on the bias with the column's loads, the rest in
       ``make column``; line segments of up to eight empty slots, tolerances
       scaled to the group, and room made in the convert deck.
     - CPU of each bench in the README from the clean-clone run.
     - covered: the README's CPU table from the CI run of commit b13961d, 149.2 CPU minutes and no run over 10 minutes; ``ci_time`` stays pending against the aim of 100.
   * - 21
     - A 10 uV crosstalk budget did not fit the single channel's 2.4 uV
       margin at fast_hot and 1.08 V.
     - medium
     - The far channel's threshold within 153 to 187 uV with the rest of the
       column at 0 and at 2 e-, and its shift at most 3 uV.
     - Own rows ``column_threshold`` and ``column_threshold_shift`` (bench
       ``column_threshold``, fast_hot at 1.08 V).
     - covered at its corner: 160.5 uV, shift 0.01 uV (CI run of commit b13961d). At tt ``make column`` gave 149.65 uV, below the range; pending as ``column_threshold_low_corners``.
   * - 22
     - 64 pF of Cinj switched together on VINJH and VINJL would take the far
       channel's test-mode gain below 9.7.
     - medium
     - VINJH and VINJL on 4 um of Metal2 (68 ns with 1 kohm); the column
       drives them through 250 ohm, because with 1 kohm the line's recovery
       compounded with the amplifying loop and the gain was 9.64 at
       slow_hot.
     - Own row ``column_gain`` (bench ``column``, every corner).
     - covered: 9.980 to 10.027 (CI run of commit b13961d).
   * - 23
     - A shift from two searches bracketed to 5.3 uV is uncertain by 5.3 uV.
     - medium
     - Both searches bracketed to 0.5 uV in one run on the same deck.
     - The ``column_threshold`` bench prints each bank's bracket of each
       search.
     - covered: brackets of 0.33 to 0.49 uV in the CI run of commit b13961d.

.. list-table:: Findings of the review of the landed specification
   :header-rows: 1
   :widths: 3 30 7 25 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 27
     - A jot source of 30 kohm and 0.5 pF moved the CDS result by -3.7 uV
       per mV of reset-level move at slow_cold, and 26 of 100 conversions
       were wrong; the whole-channel decks stopped at fast_hot.
     - high
     - The cause is the source's time constant with Cs (45 to 50 ns)
       compounded with the amplifying loop's (45 to 67 ns) after RST opens;
       even an ideal amplifier leaves 0.12 to 0.32 uV/mV, and the attempts
       at a faster loop cost the noise or power rows
       (``doc/attempts/jot_source.md``). The datasheet states the sources
       at which the row holds. Whole-channel runs that stop repeat at the
       reference settings.
     - Own row ``jot_source`` on a short deck, every corner.
     - pending: 5.85 uV/mV at slow_hot (CI run of commit b13961d), out of reach after three recorded attempts; the datasheet states that 10 kohm with up to 0.5 pF holds.

Findings 24 to 26 of the same review (the phases block outside the
threshold rows, the model at twice the pin setting, and the gain, settle
and residue decks' operating point) have no run in this project yet.
