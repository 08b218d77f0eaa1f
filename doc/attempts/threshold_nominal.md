# Nominal threshold at one pin setting

The project's own row asks for the threshold at the CTIA input within 170 uV +/- 10 % (153 to 187 uV)
at every corner, at one fixed setting of VTHP - VTHN. Figures are from the threshold bench without
mismatch (`signoff sim signoff/enaquil.toml threshold --corner C --samples 0`), schematic.

## Attempt 1: the quantizer's own setting, 6.16 mV at 0.30 V

The quantizer bench put 170 uV at 6.16 mV with the quantizer alone, using the measured alpha, A1 and
gm ratio. In the channel the threshold bench gave 178.0 uV (tt), 178.0 uV (slow_cold), 188.6 uV
(slow_hot) and 204.5 uV (fast_hot), so the row was missed at slow_hot and fast_hot. Two effects add
at fast_hot. Gate leakage into the summing node moves the zero-electron CDS result by -17.3 uV there
against about -5 uV elsewhere (residue bench, `zero_uv`), which raises the threshold by the same
amount. The hold capacitors are cap_cmim, 10 % low in the bcs corner, while the quantizer bench held
them at a fixed 1.2 pF, so alpha fell from 0.595 to 0.56 in the channel and the threshold rose by
another 6 %.

## Attempt 2: the setting centred on the corners, 5.43 mV at 0.30 V

Taking each corner's threshold as a part that scales with the pin setting plus the leakage offset,
the setting that centres the extremes is 6.16 mV x 0.882 = 5.43 mV. The threshold bench gave
156.7 uV (tt), 156.7 uV (slow_cold), 164.7 uV (slow_hot) and 183.3 uV (fast_hot). The row is met,
with 3.7 uV to spare at both ends, which is close to the search's own resolution of 5.3 uV. The
spread itself (27 uV) is the leakage at fast_hot and the cap_cmim corner against the preamp's gate
capacitance, and narrowing it is the next step for this row.

## The row at both supply ends, on the extracted core

The row now holds at 1.08 and 1.32 V on each of the four corners, judged on the extracted qcore with the
threshold bench's adaptive search (`signoff sim signoff/enaquil.toml threshold --corner
tt,slow_cold,slow_hot,fast_hot --samples 0`).

### Attempt 3: supply dependence removed at its cause, 5.43 mV

With the preamp reference on plain mirrors, the tail current rose by 13 % from 1.08 to 1.32 V (8 % of
it the mirror under the reference diode). NMOS cascodes on every mirror of the constant-gm cell and the
preamp reference cut that to 3.2 %. On the extracted core the threshold then ran from 141.3 uV
(slow_cold, 1.32 V) to 178.3 uV (fast_hot, 1.08 V), a ratio of 1.26, so no pin setting could meet the
row. Missed.

### Attempt 4: the OTA's gate leakage cancelled, pins centred at 6.05 mV

The fast_hot excess was the OTA input device's gate current integrating on Cf (zero-electron result
-17.7 uV there against about -5 uV elsewhere). The OTA's positive input now holds VREF on a capacitor of
Cs + Cf, so its own gate current cancels the summing node's. At 5.43 mV the threshold ran from 140.5 to
165.7 uV (ratio 1.18), and at 6.05 mV from 156.5 to 184.3 uV. Met, but a later netlist of the same core
with merged fingers and 1 pA/V to ground in the deck gave 153.6 uV at slow_cold and 1.32 V, within the
search's resolution of the limit.

### Attempt 5: pins at 6.16 mV

The same eight points gave 156.4 uV (slow_cold, 1.32 V) to 183.5 uV (fast_hot, 1.08 V), 3.4 uV inside
each end of the row. Met.

The mode switches were widened afterwards for a crossing of the ranges, which raised the gate leakage
a little. The CI run of commit 340f3a1 gave 156.6 to 184.6 uV over the eight points, and the crossings
(`doc/crossings.md`) 156.6 to 184.6 uV over theirs.
