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
