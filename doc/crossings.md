# Crossings of the ranges

The locked corners pair slow transistors with slow passives at 1.08 V and fast ones with fast passives
at 1.32 V. The crossings below take each block's shortest bench to the combinations that those corners
leave out. They come from `make crossings` (configuration `sweeps/crossings.toml`) on the circuits of
commit 05236a5, with the drawn core extracted for every bench that contains it, except the quantizer
bench, which probes device margins and runs on the schematic.

| Crossing | Transistors | Passives | Temperature | Supply |
| --- | --- | --- | --- | --- |
| fast_hot_low | ff | bcs | 85 C | 1.08 V |
| slow_cold_high | ss | wcs | -20 C | 1.32 V |
| slow_fastrc_cold | ss | bcs | -20 C | 1.08 V |
| slow_fastrc_hot | ss | bcs | 85 C | 1.08 V |
| fast_slowrc_cold | ff | wcs | -20 C | 1.32 V |
| fast_slowrc_hot | ff | wcs | 85 C | 1.32 V |

## Results

| Crossing | Gain | Phase margin (deg) | A0 (dB) | Mode switch (ohm) | Bias start-up | Power (uW) | VREF (nA) | Threshold at 1.08 / 1.32 V (uV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| fast_hot_low | 9.934 | 69.7 | 68.2 | 733 | 0 us, ratio 1.00 | 154.1 | 0.24 | 184.6 / 178.6 |
| slow_cold_high | 9.962 | 72.3 | 73.3 | 456 | 0 us, ratio 1.00 | 155.0 | 0.11 | 160.2 / 156.6 |
| slow_fastrc_cold | 9.962 | 78.3 | 72.2 | 786 | 0 us, ratio 1.00 | 131.3 | 0.67 | 178.8 / 175.3 |
| slow_fastrc_hot | 9.945 | 74.1 | 68.0 | 844 | 0 us, ratio 1.00 | 148.4 | 0.46 | 182.5 / 177.9 |
| fast_slowrc_cold | 9.944 | 68.7 | 72.5 | 448 | 0 us, ratio 1.00 | 158.6 | 0.92 | 163.2 / 162.1 |
| fast_slowrc_hot | 9.928 | 68.0 | 68.4 | 512 | 0 us, ratio 1.00 | 179.6 | 1.37 | 166.6 / 160.4 |

Every row of the specification and every own row that these benches carry is met at every crossing:
gain 9.7 to 10.3, phase margin at least 55 degrees, A0 at least 56 dB, the mode switch at most 1 kohm,
start-up within 5 us to within 2 %, VREF at most 10 nA, the nominal threshold within 153 to 187 uV at
both supply ends, and ten of ten conversions on the power bench, also with the injection pins at 0.20
and 0.35 V. The power row binds at tt only; the largest figure, 179.6 uW, is at fast transistors with
slow passives and 85 C.

The quantizer bench alone (schematic, threshold from its own gains) gave alpha 0.605 to 0.621, A1 5.73
to 6.34 and 160 to 176 uV, with right decisions 60 uV either side of the threshold at every crossing.

## What the crossings changed

The first run of the crossings found the mode switch at 1059 ohm at slow_fastrc_hot, because the switch
gate's overdrive is a bias current through an rppd, which fast resistors shrink. The mode switches went
from 5 to 6 um, and the table above is the run after that change.

The smallest OTA output margin (Vds - Vdsat, printed by the stability bench) is 0.2 mV at
fast_slowrc_hot, on the NMOS cascode under the output, with A0 still 68.4 dB because the cascode is
regulated. It is 9.2 mV at slow_fastrc_hot and at least 21 mV elsewhere. No row binds it, and it is
the first place to look if the output stage changes.
