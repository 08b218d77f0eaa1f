# Design notes

Failures met while building the channel, each with its cause and the fix that went in.

## Benches

- **DOUT stuck between the rails in the first power run.** DOUT read 0.03 V and 1.0 V at 1.2 V, and
  4 of 10 conversions counted as wrong. The logic input that loads DOUT in the bench was connected with
  its output on DOUT (the kit inverter's ports are Y, A), so it fought the flip-flop. Fix: the load's
  input is on DOUT.
