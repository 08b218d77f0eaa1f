# Noise row attempts

The row asks for at most 85 uV rms at the CTIA input at 85 C in every corner. Before these attempts the noise bench gave 87.4 uV (tt), 85.7 uV (slow_cold and slow_hot) and 90.1 uV (fast_hot, VREF 0.33 V), with the OTA term at 87.8 uV at fast_hot.

## Attempt 1: faster pair, quieter regulators, output load

The per-device listing at fast_hot showed where the OTA term came from: the input pair (38.5 and 37.1 uV, half of it 1/f), the two folding sinks (26.8 and 26.1 uV), the two cascode regulators with their mirrors (44.7 uV together) and the 1 kohm VREF source (16.1 uV). Nearly all of it lies between 1 and 10 MHz, around the loop crossover, so we went at the bandwidth and the noise factor. The tail went from 16 to 20 units (50 uA) with the sinks unchanged, so each cascode branch now carries 5 uA and the supply current of the core stays the same, while the pair gm rises against the sinks. The regulator tails doubled to 5 uA, which lowers the regulator noise that reaches the output through the fold nodes. A 0.5 pF cap_cmim load at OUT limits the bandwidth that the hold capacitors sample, and von got 200 fF to ground. In scratch runs a 0.7 pF load gave 75.1 uV but a CDS residue of 3.3 uV at fast_hot, so the load was held at 0.5 pF. The noise bench gave 73.8 uV (tt), 71.9 uV (slow_cold and slow_hot) and 76.4 uV (fast_hot), with the OTA term at 73.7 uV at fast_hot. The settle bench gave 0.11 % at slow_hot and 0.03 % at slow_cold, and the worst phase margin is 65.1 degrees (reset loop, stability bench, fast_hot). The row is met.
