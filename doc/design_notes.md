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
- **Open: the switch gate level draws 2 uA from VREF.** It moves VREF by about 2 mV through the bench's
  1 kohm. A column that shares VREF adds this for every channel, so the level generator must move off
  VREF before the column is built.

## Channel

- **Nominal threshold out of window at slow_hot and fast_hot.** At the quantizer's own pin setting
  the channel read 178 to 204.5 uV. The leakage offset at fast_hot and the cap_cmim corner (10 % low
  at bcs, which lowers alpha) both raise the threshold there, and the quantizer bench had held its
  model hold capacitors fixed. Fix: the pin setting was centred on the corners (5.43 mV), which meets
  the row with 3.7 uV to spare. See `doc/attempts/threshold_nominal.md`.
- **Operating points reached only through the transient fallback.** The sign-off run notes this for
  the gain, settle, stability and residue benches, and the threshold decks' logs show it too. Stability and noise check that OUT, X and VREF
  sit where they should before they measure, and the transient benches measure only after the CTIA
  has been reset within the run, but the cause (floating hold nodes and an open reset at t = 0) is
  still to be removed.
