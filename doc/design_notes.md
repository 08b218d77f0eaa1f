# Design notes

Failures met while building the channel, each with its cause and the fix that went in.

## Benches

- **DOUT stuck between the rails in the first power run.** DOUT read 0.03 V and 1.0 V at 1.2 V, and
  4 of 10 conversions counted as wrong. The logic input that loads DOUT in the bench was connected with
  its output on DOUT (the kit inverter's ports are Y, A), so it fought the flip-flop. Fix: the load's
  input is on DOUT.
- **Whole-channel operating point failed at slow_cold.** Gmin stepping, source stepping and the
  transient operating point all failed with the reset open at t = 0, the hold capacitors floating and
  the OTA in open loop, so the convert run stopped before its first step. Fix: the convert and power
  benches start at power-up (supply ramp of 100 ns, `uic`), which is what the four flush periods are
  for; the power-up bench covers the slower ramp.

- **A swept pin did not reach the command benches.** `signoff sim ... --at vthdiff_pin=3.08m` left the
  threshold at 169 uV instead of about 85. signoff writes the swept parameter into the header, and the
  threshold deck includes `benches/pins.inc` after the header, whose own `.param` line won. Plain decks
  were not affected, because signoff states the parameter again at their end. Fix: the threshold deck
  and the model bench's block decks repeat the header's `.param` lines after the pin file, and a unit
  test checks the order. The CI rows ran at the pin file's values either way.
- **gm ratio printed as -0.996.** The aux pair subtracts the pin setting from the signal, so its gain
  from VTHP - VTHN to preamp 2's output has the opposite sign to the main pair's. Fix: the noise bench
  prints the ratio with that sign taken out, and fails on a ratio outside 0.5 to 2, which crossed pins
  give.

## Quantizer

- **Wide single fingers.** A 256 um single finger showed a source-gate voltage 0.3 V above the same
  width in 8 um fingers (0.69 V against 0.39 V at slow_cold), and the current collapsed above about
  16 um per finger, so preamp 1's tail looked unworkable at slow_cold. Fix: every wide device is drawn
  in 8 um fingers.
- **Preamp 2 collapsed at fast_hot.** With the threshold pins at 0.22 V and preamp 2's output at
  0.42 V, the threshold pair had almost no drain-source voltage, A2 fell to 0.74 and the bench printed
  nothing. Fix: A2 lowered to about 3.5 and the threshold common mode moved to 0.30 V.
- **Carry-over between conversions.** Decisions 6 uV from the threshold failed after a 1, because the
  inputs held 4.9 % of the previous step. Preamp 1's outputs were still settling when CLR released
  the floating inputs, and the pair's gate-drain capacitance coupled that back. Fix: L = 1 um in both
  preamps and a half-width cross-coupled neutralising device on each input. Carry-over is now about
  0.02 % and alpha rose from 0.49 to about 0.61.
- **Operating point fell back to a transient one in the quantizer bench.** The inputs floated at
  t = 0, and a second run started after `alter`. Fix: the bench's fill and read switches start closed,
  and the deck resets before it alters.

## CTIA and bias

- **PMOS threshold jump on wide single fingers.** Single fingers wider than about 10 um showed a
  threshold about 0.15 V higher (a model bin edge). Fix: fingers of 8 um or less throughout.
- **No room for two NMOS under a 0.3 V output.** The weak-inversion Vdsat floor is 0.10 to 0.15 V and
  rises with temperature, so a sink and a cascode under the output kept only about 50 mV together.
  This set VREF at 0.33 V, where the worst tail or output margin is 20 mV at fast_hot.
- **A0 of only 45 to 47 dB.** The kit's NMOS gives an intrinsic gain of only 15 to 25 at 0.17 V Vds,
  so a plain folded cascode fell short of 56 dB. Fix: a small PMOS-input regulator boosts each NMOS
  cascode (A0 now 65 to 70 dB).
- **One regulator for both cascodes cancelled the boost.** The mirror side's fold node fed the error
  back through the load mirror and the output resistance stayed at 0.6 Mohm. Fix: one regulator per
  side (7 Mohm).
- **A0 bench understated the gain.** Its 1e6 H feedback inductor loaded the output at 10 Hz. Fix:
  1e12 H, and A0 measured in place in the channel.
- **Mirror currents 29 % off.** Unmatched Vds in the bias mirrors. Fix: cascoded mirrors, and a
  separate long-diode branch for the PMOS cascode gate after a stacked diode starved its mirror at
  slow_cold (tail down to 17 uA).
- **Fold-node level too low at fast_hot.** Made from IBIAS through an rppd alone, it fell below the
  hot sink's Vdsat. Fix: a fifth of its current is PTAT from the constant-gm cell.
- **Gate leakage at the summing node.** At fast_hot the mode switch and the dummy leaked 351 pA and
  92 pA with their gates at 1.32 V, a drift of 5 mV/us and a gain of 9.44. Fix: their gates run from
  a local level near 1.0 V and the switches are 4 um wide. 73 pA remain, 23 pA of it the OTA pair.
- **Operating point of the full CTIA did not converge at reltol 1e-4**, and the transient fallback
  settled wrongly through the bench inductor. Fix: the stability and noise benches solve the
  operating point at reltol 1e-3 and check that OUT equals X and VREF before they measure.
- **A bench element on a node two levels down did not connect.** ngspice silently left it open. The
  benches now reach one level only.
- **Noise 90 uV at fast_hot against 85 uV.** The folding sinks were almost as noisy as the input pair,
  and the regulators' noise reached the output through the fold nodes. Fix: tail from 40 to 50 uA with
  5 uA cascode branches, regulator tails doubled, and 0.5 pF of cap_cmim at the CTIA output to limit
  the band that the hold capacitors sample (76 uV at fast_hot). The attempt is recorded in
  `doc/attempts/noise.md`.
- **0.7 pF at the output broke the CDS residue row.** The reset release then settles with about
  66 ns at slow_hot, and 300 ns of SHR after RST left 3.3 uV. Fix: 0.5 pF.
- **Zero-electron shift of -36.6 uV at fast_hot.** The switch gates sat at 1.06 V because the long,
  narrow replica that made their level did not track the short switch's threshold. Fix: a
  short-channel replica plus a resistor drop, so the level is 0.90 V at fast_hot (-17.3 uV). The
  attempt is recorded in `doc/attempts/leakage.md`.
- **Mode switch at 1050 ohm at slow_cold after the move to VREF = 0.33 V.** The switch gate level was
  clipped near VDD and the overdrive shrank. Fix: 5 um switches with the tracking gate level (848 ohm).
- **A 2.5 um reset dummy over-cancelled** (residue 8.8 uV at slow_hot). 1.75 um is close to the best
  size across the corners.
- **Mode switches as series and park devices rather than a full T.** Each capacitor has one series
  NMOS to X and one park NMOS that holds its inner plate at VREF while it is idle. X is a virtual
  ground at VREF, so the parked plate leaves no voltage across the off series switch, and a second
  series device would only add resistance against the 1 kohm limit.
- **VREF loaded by the switch gate level.** The power bench measured 1936 nA into VREF per channel at
  tt, because the replica diode that sets the switch gate level had VREF as its source. A column of 256
  channels on a 1 kohm drive would have moved VREF by about 0.5 V. Fix: the replica's source is a local
  copy of VREF from a PMOS-input follower with a fixed sink of about 2.1 uA, so VREF sees only gates
  (0.11 to 2.1 nA per channel over the four corners, for 6 uW at tt).
- **The first follower raised the gate leakage.** With a 1.75 uA sink the follower sank the rest of the
  replica current, which put the copy 5 mV above VREF and the switch gates 3 mV higher, and the
  zero-electron result at fast_hot went from -17.2 to -18.5 uV. Fix: a 0.8-unit sink, which leaves the
  copy 2.5 mV below VREF at fast_hot (-17.7 uV).
- **Preamp current followed the supply.** The preamp tails carried 13 % more current at 1.32 V than at
  1.08 V, so A1 and the threshold moved by about 10 % with the supply alone. Most of it (8 %) was the
  NMOS mirror that feeds the preamp reference diode, whose drain sat at VDD minus a PMOS Vsg, and the
  rest was the constant-gm core's own mirror and the tails' channel-length modulation. A longer mirror
  was not enough (1.5 % per 100 mV even at L = 8 um). Fix: a stacked NMOS diode in the core's second
  branch sets a cascode level, and cascodes hold every NMOS mirror drain at the diode's Vds. The tails
  now move by 3.2 % from 1.08 to 1.32 V. The mirror had been running about 20 % above its ratio at
  its high Vds, so Rb went from 35 to 28 kohm to keep 2.5 uA per preamp unit.
- **Mode switch at 1059 ohm at the slow-transistor, fast-passive crossing** (85 C, 1.08 V), against
  1 kohm. The switch gate's overdrive is a bias current through an rppd, so fast resistors shrink it
  while slow transistors need it most. Fix: 6 um switches in place of 5 um (844 ohm there, 722 ohm at
  worst over the locked corners). The zero-electron result at fast_hot moved from -5.3 to -6.7 uV with
  the larger gate.

## Noise bench

- **alpha read 0.74 at slow_cold.** With bank B open for the Cq measure, the floating inputs went
  through ngspice's transient operating point, landed at 0.76 V and switched preamp 1 off. Fix: the
  inputs are held through 1 kohm for that operating point, and the input and preamp levels are checked.
- **The quantizer inputs sat 21 mV above VREF.** Preamp gate leakage flowed into the bench's 1 Gohm DC
  path. Fix: 10 Mohm, which is still open above about 10 kHz.
- **`setplot noise1` picked the wrong plot.** ngspice numbers plots across analyses, so after the
  operating point and the AC runs the noise plots are noise2 and noise3. Fix: each noise run is followed
  by `setplot previous`.

## Threshold at one pin setting

- **The threshold moved by about 10 % with the supply alone** (140.8 uV at slow_cold and 1.32 V, 188.6 uV
  at fast_hot and 1.08 V, schematic). The preamp current followed the supply through the bias mirrors
  (see the bias note above). With cascoded mirrors the threshold moves by 1 to 3.5 % from 1.08 to
  1.32 V; what is left is the tails' own channel-length modulation.
- **Gate leakage set the corner spread.** On the extracted core the threshold still ran from 141.3 to
  178.3 uV, a ratio of 1.26 that no pin setting fits into 170 uV +/- 10 %. The zero-electron result
  was -17.7 uV at fast_hot against -5 uV elsewhere, and most of that was the thin-oxide gate current
  of the OTA's input device on the summing node (45 pA at a Vsg of 0.22 V and 250 pA at 0.52 V at
  fast_hot, for its 8 um2 of gate).
  Fix: the OTA's positive input holds VREF on a capacitor of Cs + Cf, connected to the pin only while
  CLR is high. The positive input's own gate current then moves it just as much as the summing node's
  moves OUT, so the two cancel in the CDS result. A switch driven by RST instead opened after the reset
  and left its charge to settle in the amplifying loop, which broke the residue row (4.5 uV at
  slow_hot); opening with CLR, inside RST, settles it in the reset loop. The zero-electron result then
  ran from -2.3 to -7.0 uV over the corners (-2.8 to -6.7 uV with the later, wider mode switches), and
  the threshold from 153.6 to 180.3 uV (ratio 1.17).
- **The pin setting moved from 5.43 to 6.16 mV**, which centred the eight points (four corners at both
  supply ends) at 156.4 to 183.5 uV on the extracted core, 3.4 uV inside each end. With the wider mode
  switches the last CI run gave 156.6 to 184.6 uV. The attempts are recorded in
  `doc/attempts/threshold_nominal.md`.

## Threshold bench

- **The pre-latch estimate alone is not the threshold.** It misses by 26 uV rms at slow_cold with
  mismatch and by up to 76 uV at tt, because the StrongARM's own offset does not show in preamp 2's
  output and is about the same for both banks. So the estimate only places the first adaptive probe,
  and the search widens with both banks' decisions until it has a bracket of 5.3 uV or less.
- **reltol 1e-3 gave decisions up to 17 uV wrong** and some runs stopped with a step too small at
  STROBE. The fast setting returns to 1e-4 from 775 to 900 ns of every period, around the decision and
  the DOUT register, and finds the operating point at 1e-4. The 87 probes replayed at both settings
  then decided alike.
- **The first jot of each bank read 3 to 4 uV off.** The operating point leaves the StrongARM's tail
  node 23 mV from its steady value and bank B's hold capacitors unsampled, so only the window probes
  use those periods.
- **A note that contained " = " voided a run**, because signoff reads such a line as a figure. Notes go
  to stderr with "=" removed.
- **A sample whose fast run stopped and whose reference run measured was still voided.** One sample of
  two hundred stopped with a step too small at STROBE at reltol 1e-3, and the repeat at the reference
  settings found its threshold, but the note about the first run quoted ngspice's error, and signoff
  voids a run whose output carries one. Fix: the note names the fast run's log instead of quoting it.
- **No operating point in one mismatch sample of thirty** at slow_cold on the extracted core: gmin and
  source stepping stopped on a singular matrix at a node between two resistor segments of preamp 1's
  load, and the transient fallback failed too. Fix: the deck adds 1 pA/V from every node to ground,
  with which gmin stepping converges in every sample. The runs also got faster (36 s against 45 s of
  CPU on average), since none needs the transient fallback.
- **The extracted core doubled the bench's CPU time.** Magic writes every finger as a device, 152 in
  all against 44 in the schematic. Merging the fingers of each transistor (`make extract`) keeps every
  wiring capacitor and the kit's mismatch scaling and saves about 10 %; the rest of the extra cost is
  the routing capacitance and the resistor segments.

## Channel

- **Nominal threshold out of window at slow_hot and fast_hot.** At the quantizer's own pin setting
  the channel read 178 to 204.5 uV. The leakage offset at fast_hot and the cap_cmim corner (10 % low
  at bcs, which lowers alpha) both raise the threshold there, and the quantizer bench had held its
  model hold capacitors fixed. Fix: the pin setting was centred on the corners (5.43 mV), which meets
  the row with 3.7 uV to spare. See `doc/attempts/threshold_nominal.md`.
- **Operating points reached only through the transient fallback.** The sign-off run notes this for
  the gain, settle, stability and residue benches. Stability and noise check that OUT, X and VREF
  sit where they should before they measure, and the transient benches measure only after the CTIA
  has been reset within the run, but the cause (floating hold nodes and an open reset at t = 0) is
  still to be removed.

## Layout of qcore

- **The StrongARM decided OUTP for every input down to -2 mV** at the core input on its first
  extraction. With one-finger halves the pair row ended on p at both ends, and the p and q lines ran
  different lengths, so p carried 2.3 fF more than q. Fix: two-finger halves, so every p and q column
  lies inside the row, and every P and N line starts and ends together.
- **The decision point then sat at -50 to -100 uV** at the core input. The CLK line over the outputs
  and the clock PMOS on the q side coupled 20 to 30 aF more into OUTP and q. Fix: the clock inverter
  moved past the outputs into its own small well, with clkb on the axis and the outputs leaving
  mirrored through the top and bottom edges.
- **Then at -100 to -200 uV.** Point-symmetric latch devices put the OUTP column next to the tail
  switch. Fix: mirror-symmetric latch devices, with the cross-coupling through one Metal2 link a side.
  The StrongARM moves its decision point by 100 to 200 uV at the core input for 0.1 fF on OUTP or p,
  so its outputs and internal nodes are balanced to about 10 aF.
- **Four DRC errors on the first pass:** a pSD gap of 0.24 um between diffusions in a row (pSD now
  covers every PMOS row), a SalBlock gap of 0.40 um between rppd strips (pitch from 2.8 to 3.0 um), M1
  spacing where a rail passed a narrow-gate contact (contact moved), and a pSD gap between the halves
  of the StrongARM tail switch (bridged).

## Simulation settings

Every deck ran at `method=gear reltol=1e-4`, and the whole-channel decks at `tran 1n`, which caps the
step at 1 ns. Each looser setting was run beside the tight one on the same tree, and kept only where
each jot's CDS result (Chs - Chr, referred to the CTIA input) stayed within 3 uV and each figure within
its tolerance. The CDS results come from the convert bench's `cds.txt` (written by
`enaquil/convert_check.py`), compared jot by jot. CPU seconds are per run, with four to eight runs at
once on eight cores, which slows each run by up to half against a run alone.

| Bench, corner | Setting | CPU (s) | Largest change against the tight run |
| --- | --- | --- | --- |
| convert, tt / slow_cold | gear, reltol 1e-4, 1 ns ceiling (before) | 1313 / 1325 | |
| convert, tt / slow_cold | trapezoidal with xmu=0.4, reltol 1e-4, 10 ns ceiling (kept) | 686 / 629 | 0.26 / 0.24 uV per jot |
| convert, slow_hot / fast_hot / slow_cold at 1.0 V | kept | 629 / 725 / 617 | 100 of 100 at each |
| power, tt / slow_cold | before | 195 / 200 | |
| power, tt / slow_cold | kept | 114 / 108 | power within 0.01 %, VREF current 0.14 against 0.11 nA and 0.60 against 0.57 nA, same decisions |
| powerup, tt / slow_cold | before / kept | 173 / 88, 180 / 93 | same decisions |
| threshold, nominal | seven transients of bisection (before) | 99 to 150 | |
| threshold, nominal | one adaptive ngspice session (kept) | 15 to 26 | within 3 uV of the reference setting |

Settings that were tried on the convert bench of an earlier tree (schematic core, no timing bus
capacitance) and dropped:

| Setting | CPU at tt (s) | Result |
| --- | --- | --- |
| gear, reltol 1e-4, 10 ns ceiling | 639 | within 0.51 uV, no faster than the trapezoidal rule |
| gear, reltol 3e-4, 10 ns ceiling | 591 | within 0.54 uV |
| gear, reltol 1e-4, 10 ns ceiling, KLU | 584 | within 0.52 uV |
| pure trapezoidal, reltol 1e-4, 10 ns ceiling | 435 | within 0.41 uV, but see below |
| reltol 1e-3, gear or trapezoidal, 10 or 20 ns | | stopped with a step too small at power-up or at STROBE at some corners |
| gear or trapezoidal, reltol 1e-4, 20 ns ceiling | | stopped at STROBE at tt |
| reltol 1e-3 outside 760 to 920 ns of each period | 819 to 1137 | slower, and stopped at fast_hot with the trapezoidal rule |

The pure trapezoidal rule was the fastest, but with the drawn core it stopped at STROBE in one convert
run of five and in two power runs of the crossings, with the step control in trouble at a logic pin.
Each pin is a node behind 200 ohm with little capacitance, a mode of picoseconds that the pure rule does
not damp at 10 ns steps. xmu=0.4 mixes in enough backward Euler to damp it, and the failing power runs
then ran through. The timing bus also got 500 fF of line at each pin, about a row of channels long.
The threshold runs in the table are schematic figures; on the extracted core a nominal run costs 33 to
38 s and a mismatch sample 36 s on average. The short benches (gain, settle, residue, stability, noise,
startup) keep their settings, and together took 343 s of CPU in the CI run of commit 340f3a1 against
303 s in the first cut's run. The CI figures of every bench are in the README.

The convert, power and powerup benches are now command benches (`enaquil/whole_channel.py`) that
write their deck from the bench file, so that a run that stops can be repeated at the reference
settings without ngspice's error reaching signoff. Convert and powerup run at reltol 1e-3 with the
damped trapezoidal rule, and from 775 to 900 ns of each period at reltol 1e-4 with gear; power-up and
the first period stay at 1e-4. The column benches use the same window with gear throughout. Qualified on
a copy of commit bf63235:

| Bench, corner | Reference CPU (s) | Window CPU (s) | Largest change |
| --- | --- | --- | --- |
| convert, tt | 616 | 423 | 0.226 uV per jot (mean 0.100), 100 of 100 |
| convert, slow_cold | 555 | 352 | 0.088 uV per jot (mean 0.073), 100 of 100 |
| powerup, tt / slow_cold | 92 / 87 | 51 / 52 | same decisions |
| power, tt / slow_cold | 88 / 98 | 74 / 71 | power within 0.01 %, VREF current 0.19 and 0.25 nA off, not kept |

- **Tolerance changes at the pauses had no effect at first.** A `tran` command runs on a copy of the
  options taken when it starts, so an `option` at a pause never reached it (9121 time points against
  9009 at the reference). Fix: the deck carries a `.tran` card and starts with `run`, as the threshold
  bench does.
- **Loosening during power-up stopped** at 126 ns with a step too small at node clr. Fix: the window
  settings start at 900 ns of the first period.
- **With a 30 kohm, 0.5 pF jot source the convert deck stopped 3.5 ns after STROBE at slow_cold** with
  the trapezoidal rule inside the window, at reltol 1e-4. Fix: gear inside the window; all four corners
  ran to 106 us with that source.
- **The power bench's VREF current moved by 0.2 nA with the window**, which the VREF charge at CLR
  carries. The cause was not found, so power stays at the reference settings.
- **The power bench then stopped at slow_cold** (step too small at node clr at 7.78 us, 5 ns after
  STROBE) on the channel with the column bias, at the reference settings, so nothing could repeat it.
  Fix: the reference switches to gear from 775 to 900 ns of each period too, at reltol 1e-4 (127.96 uW,
  0.59 nA, 10 of 10 at slow_cold, against 124.09 uW and 0.599 nA on the old bias).
- **`let want = electrons[index] > 0` in the power and powerup decks** wrote a file named `0` and only
  worked by accident, for the reason in the start-up bench's note under Column. Fix: `gt`.

## Test sequencer

- **Every output unknown after reset.** The reset synchroniser's flops were cleared by their own output,
  so the reset was never released and 26 output bits stayed X in both benches. Fix: the synchroniser is
  cleared by RST_N.
- **An unknown COUNT passed the count check.** The bench copied COUNT into an `int`, which turns X into
  0. Fix: every output is checked with `$isunknown` at each clock edge.
- **A sequencer that also counted the margin period was caught only once.** The margin jot and the last
  jot of a level nearly always give the same bit. Fix: the bench's tester sometimes answers before its
  pins have settled (up to 1.5 us after LEVEL_READY), and its channel drives DOUT unknown for 1 ns on
  either side of 860 ns.
- **Icarus 13 crashed on a task with a dynamic array of reals as its argument, and Icarus 12 refused
  `return` in a task.** Fix: the tester's levels sit in a module array set before each test, and the
  task uses if and else.
- **The flow script took an `INF` slack.** OpenSTA prints about 1e30 when no path is timed. Fix:
  non-finite slacks and slacks above 1e6 ns fail.
- **Fanout 16 on the clock root.** With CTS_BUF_DISTANCE at 100 um the die was too small for any buffer
  between the root and its 16 cluster buffers. Fix: 40 um, worst fanout 6.
- **Global routing took 259 CPU s.** The platform's tracks are off the cells' grid (over 400 pin-access
  patterns against 63). Fix: tracks of 0.48 by 0.42 um and a layer adjustment of 0.3, 38 s.

## Column

- **The bias split at first ran IREF 3 to 4 % high.** A self-biased low-voltage cascode under the
  IBIAS reference left the reference device only 13 mV of Vds at fast_hot, because in weak inversion
  Vgs is 0.17 to 0.25 V. Fix: a narrow, long reference device (1 um x 12 um, Vgs 0.3 to 0.45 V) under a
  wide cascode that shares its gate; every rebuilt level is now within 0.72 mV of the old bias block at
  the four corners and both supply ends.
- **The OTA tail ran 1.0 to 1.7 % high** on the channel's 2.5 uA reference with a 5 um cascode: the
  narrow cascode's higher threshold put VBN 0.6 mV high, and the tail moves 2.2 % per mV. Fix: a 7 um
  cascode (within 0.42 %).
- **The start-up bench never measured settling.** ngspice reads `>` in a `let` line as a redirection
  to a file, so `settle_us` was 0 whatever the circuit did, and the run folders held a file named
  `0.02`. Fix: `gt`. With the fix the single channel's bias settles within 0.09 to 0.99 us after a 1 us
  ramp.
- **A cell with m on its call changed every other instance of it.** In ngspice 45, once any X line
  calls a cell with m, the cell is rewritten for every instance, even one without m, so the group
  script's first two-level test was off by 7.3e-6. Fix: the test's reference cell lives in its own
  file; no project cell or bench calls a project cell with m.
- **The group drew 2.8 % less VREF current than 62 channels** in the first group check, and its supply
  current was 0.05 % low. Both runs shared one unscaled column bias, so the group's 62 slots kicked the
  same gate lines 62 times harder. Fix: the check scales the bias block with the member too (supply
  within 0.003 %, VREF and VTHP within 0.5 %).
- **The column's conversions took 500 s at tt** with one line segment per slot (960 extra nodes). Fix:
  segments of up to eight empty slots between the members, and the supply rails from member to member
  (280 s); ngspice's absolute tolerances scaled to the group's 62 channels halved it again, with the
  far channel's test-mode gain unchanged within 0.01 %.
- **Column runs stopped at power-up.** First at the pin node between a 0.5 ohm supply resistor and the
  rail, a node of femtoseconds (fix: the source drives the pin itself), then at slow_cold as the
  constant-gm core started at about 0.7 V with 64 slots on it, in ramps of 100 ns to 3 us, with the
  trapezoidal rule or gear, at any tolerance. Fix: the column runs use gear and a 10 ns ramp, and the
  start-up bench covers slow ramps.
- **Column runs still stopped at power-up** with the 10 ns ramp and the 100 Mohm IBIAS source: at
  slow_hot (CI run of commit 07de5f8) and, in 100 ns runs of the same deck, at slow_cold with 1.2 V or
  at reltol 1e-3, each time between 5 and 8 ns with a step too small reported at node ibias. The
  steps had grown to about 1 ns across the ramp, and the phase logic's gates and the constant-gm core
  woke up inside one of them. A smaller first step, trtol 1, itl4 100, gear of order 2 and a 200 fF
  capacitor on the start-up kick node each mended some cases and not others. Fix: every power-up ramp
  of the column benches is drawn with a corner every 0.5 ns, each a breakpoint; 24 runs of the first
  100 ns (four corners, 1.08 to 1.32 V, reltol 1e-3 and 1e-4) went through.
- **The column's fast runs still stop at IBIAS after power-up**, at slow_cold at 8.78 us in the CI run
  of commit b13961d and, with 20 jots a channel in `make column`, also at tt at 13.78 us, each time with
  a step too small at node ibias at reltol 1e-3. The repeat at the reference settings went through
  every time, at the cost of the stopped run's CPU (the slow_cold run took 478 s in CI against about
  250 s at the other corners). The cause was not found; not mended.
- **The far channel's threshold read 149.65 uV at tt and 1.08 V** in `make column` (circuits of commit
  b13961d), against 169.3 uV for one channel and the 153 uV at the bottom of the range; the column row
  is checked at fast_hot alone, where 160.5 uV passes. The CTIA's positive input holds VREF on Cs + Cf
  against the channel's own VSS, so the far channel's ground moving against the jot's between SHR and
  SHS reaches the input one to one. A trial in a copy with that capacitor on the pins' ground (node 0)
  gave 171.4 and 171.6 uV, shift 0.21 uV. Not mended yet: the fix is a quiet ground line for that
  capacitor, and then the far channel sits about 2 uV above one channel, close to 187 uV at fast_hot
  and 1.08 V, so the threshold's centring must be looked at with it. The column threshold deck also
  found no operating point at slow_cold and 1.32 V (step too small at IBIAS, both settings).
- **The far channel's threshold read 145 uV against 184.7 uV for one channel** (fast_hot, 1.08 V), with
  a shift of 5.1 uV between the rest of the column at 0 and at 2 e-. At each STROBE the 63 other
  StrongARMs kicked their aux pairs' gates through preamp 2's outputs, which lifted the shared VTHP and
  VTHN lines by 140 mV during the far channel's decision. Fix: each quantizer takes its threshold pins
  through 20 kohm onto a capacitor to ground (shift 0.27 uV with 1 pF).
- **With 1 pF on the threshold pins the model missed by 15.5 uV at fast_hot** (model_agreement at most
  15, CI run of commit 5aad05b): one channel's threshold at fast_hot and 1.32 V went from 178.8 to
  168.4 uV, while the model's parameters, taken from small-signal runs of the core, did not move. The
  hold changes how the StrongARM's own kick through the aux pair acts during its decision: 4 pF gave
  162.1 uV, 0.7 pF 170.3 uV, 0.34 pF 177.1 uV, and no capacitor at all 202.6 uV, with 2 to 20 kohm
  alike. 0.34 and 0.5 pF brought the model back within 11 uV, but then the convert bench (0.34 pF) and
  the column's conversions (both) stopped at slow_cold at every setting. Fix: 0.7 pF (model 13.7 uV
  apart at fast_hot; the far channel 161 to 162 uV with a shift under 0.2 uV for 0.5 and 1 pF), and
  the tester's IBIAS source in the column benches gets an output resistance of 100 Mohm, since an ideal
  source left IBIAS a node of gates alone on which the column's runs stopped at slow_cold.
- **The threshold then read 137 uV.** The far channel's zero-electron result was +38.6 uV against
  -6.6 uV with ideal rails and -4.9 uV with the jot referred to the far channel's own ground: the far
  end's ground moved against the jot's between SHR and SHS through the 30 um rails. The effect follows
  the rails' resistance (+16.3 uV at half of it). Fix: 60 um rails (159.9 and 160.1 uV, shift 0.23 uV,
  with 1 pF on the threshold pins).
  Hold capacitors on the column bias's gate lines were tried against the kickback and dropped, because
  they slowed the constant-gm core's start-up past 5 us at slow_cold.
- **The far channel's test-mode gain was 9.64 at slow_hot** with the single channel's 1 kohm drive on
  VINJH and VINJL. All 64 plates switch back to VINJH at 80 ns, which pulls the line by 3 mV; with 64 pF
  the line recovers in about 70 ns, and what is left when RST opens at 160 ns reaches the output through
  the amplifying loop, whose time constant is about as long, so the tail is far longer than the line's
  own. Fix: a column drives VINJH and VINJL through 250 ohm (10.0 to 10.07). Measured in the third
  period after power-up the gain read up to 10.04 even with 1 kohm, while the bias was still settling,
  so the bench measures the fifth.
