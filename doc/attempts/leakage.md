# Gate leakage at the summing node

Gate leakage into X is integrated on Cf between SHR and SHS and shifts the zero-electron CDS result, which the threshold mean budget allows up to 20 uV at fast_hot. Before these attempts the residue bench gave a zero-electron result of -36.6 uV at fast_hot from about 70 pA into X: the mode switch 38 pA, the OTA input 21 pA and the reset dummy 12 pA, with the switch gates at von = 1.06 V.

## Attempt 1: lower and tracking switch gate level

The gate current of the switches falls about fourfold for every 0.15 V less on the gate, while the old replica (a long, narrow diode) did not follow the short switch threshold, so von stayed near 1.06 V at fast_hot. Now von is a short-channel replica diode (w = 1 um, l = 0.13 um) at VREF plus the drop of 2 uA in an rppd of about 90 kohm. It gives 0.90 V at fast_hot and 1.03 V at slow_cold, which keeps the mode switch resistance flat over the corners. The mode switches were widened from 4 to 5 um, and the reset dummy from 1.5 to 1.75 um because its gate now rises less. At fast_hot the leakage into X is 37 pA (mode switch 12 pA, input 24 pA, dummy 3.5 pA). The residue bench gave a zero-electron result of -17.3 uV (fast_hot), -5.5 uV (tt), -4.4 uV (slow_cold) and -6.0 uV (slow_hot), with a residue of at most 1.5 uV. The stability bench gave a mode switch resistance of 717 to 871 ohm. The budget is met, with 2.7 uV to spare at fast_hot.
