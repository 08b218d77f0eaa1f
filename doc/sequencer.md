# Test sequencer

The test sequencer (`rtl/test_sequencer.sv`) runs a production test of the channel through its test
mode. For each injection level it asks the tester to set VINJH - VINJL, injects that step once per
period, and counts the ones that DOUT gives. The tester reads one count per level, and the S-curve
of counts against the step gives the threshold and the read noise of the channel without a probe on
an analog node.

It runs on the 50 MHz clock of the timing bus. A cycle counter, set to 1 by PERIOD, gives the cycle
within the 1 us period (0 to 49), and every output is a register that changes on a clock edge, so
every edge lies on the 20 ns grid.

## How a test runs

The tester sets LEVELS and CONVERSIONS and pulses START. BUSY rises, and for each level in turn:

1. The sequencer raises LEVEL_REQ with the level's index on LEVEL (0 for the first level). INJ and
   ISTEP are low, so the tester may move its pins.
2. The tester sets VINJH and VINJL for that index and raises LEVEL_READY. The sequencer drops
   LEVEL_REQ, and the tester drops LEVEL_READY after that.
3. INJ rises at 80 ns of the next period, and ISTEP rises at 480 ns of that period and of each of
   the next CONVERSIONS + 1 periods. ISTEP falls at 80 ns of the following period, inside RST, so
   every one of these periods injects a fresh step.
4. The first two injections are not counted. The first is the conversion after INJ rises, which is
   always discarded, and the second is a period of margin for pins that are still settling after
   LEVEL_READY. The next CONVERSIONS injections are counted.
5. INJ falls at 80 ns of the period after the last step, and the next level's request follows.

When the last jot of a level has been taken, COUNT holds the number of ones among exactly
CONVERSIONS jots and COUNT_VALID is high for one period (50 cycles). After the last level BUSY falls
and DONE rises on the same edge as that level's COUNT_VALID. DONE stays high until the next START.
With LEVELS = 0 a START only sets DONE.

For example, with LEVELS = 5, CONVERSIONS = 400 and a tester table of 0, 85, 170, 255 and 340 uV,
the bench gives counts of 0, 35, 192, 363 and 400, against 0.9, 31.3, 200, 368.7 and 399.1 expected
from a threshold of 170 uV and 60 uV of noise.

## Ports

The port table is in the datasheet (Test mode and the test sequencer).

LEVELS has 8 bits, which gives up to 255 levels, enough for a sweep from -340 to +680 uV in steps
of about 4 uV. CONVERSIONS has 12 bits, so up to 4095 conversions per level. At the 50 % point of
the S-curve that resolves the threshold to about 1.2 uV rms with 60 uV of noise, and a level takes
about 4 ms. COUNT has the same width as CONVERSIONS.

START and LEVEL_READY come from the tester, which need not run on CLK, so each passes a two-flop
synchroniser. The two cycles only delay the next edge at 80 ns. DOUT needs no synchroniser, because
it changes only on STROBE's fall at 860 ns and the sequencer takes it at 360 ns.

## Timing of a period

| Time in the period | Edge | Cycle before the edge |
| --- | --- | --- |
| 0 ns | PERIOD high for one cycle (input) | |
| 80 ns | ISTEP falls. INJ rises at the start of a level's injections and falls after them | 3 |
| 360 ns | DOUT is taken, for the jot whose step was at 480 ns two periods earlier | 17 |
| 380 ns | the count is updated. At the end of a level, COUNT and COUNT_VALID change | 18 |
| 480 ns | ISTEP rises in every injecting period | 23 |
| 860 ns | DOUT changes on STROBE's fall (input) | |

LEVEL_REQ, LEVEL, BUSY and DONE change on whichever clock edge the handshake reaches. While
LEVEL_REQ is high, ISTEP is low.

## Count latency

The decision for the jot of period k is on DOUT from 860 ns of period k + 1 to 860 ns of period
k + 2, and the sequencer takes it at 360 ns of period k + 2, in the middle of that window. COUNT and
COUNT_VALID therefore change at 380 ns of period k + 2 after the last counted step of period k, 1.9
us after that step. A level takes CONVERSIONS + 3 periods when the tester answers within about
0.9 us, and one more period for each further microsecond that it takes.

## Benches

`tb/run_sequencer.sh` runs `tb/sequencer_tb.sv` in Icarus and prints `failures = N`. The bench plays
the tester, which answers after a varying delay off the clock grid, and a behavioural channel with a
threshold of 170 uV and 60 uV rms of Gaussian noise from a fixed seed. The channel gives the wrong
bit for the first conversion after INJ changes and for any conversion while the pins are still
settling, which they do for up to 1.5 us after LEVEL_READY. It runs five tests: five levels from 0
to 340 uV at 400 conversions, 340 then 0 uV at 200, three levels at 1 conversion, one level at 0
conversions, and a test with no levels.
Each COUNT must equal the bench's own count of the ones of the jots that should be counted, and must
lie within 4 sigma of the binomial expectation. The bench also checks the edges of every output, the
handshake, BUSY, DONE and the width of COUNT_VALID. ISTEP must fall inside RST and stay low from
80 ns to the end of RST at 160 ns, so that the reset absorbs its falling step.

`tb/run_reset.sh` runs `tb/reset_tb.sv` and prints `unknown_outputs = N` and `high_outputs = N`. It
holds RST_N low with DOUT, LEVELS and CONVERSIONS unknown and the clock and PERIOD running, and checks
the 26 output bits at the end of reset, 5 cycles after its release, just after a second reset during
an injection, and 5 cycles after that release.

The planted fault `tests/faults/sequencer_dout_early.patch` takes each decision one period early,
and the bench prints `failures = 14` on it.

## Flow

`flow/run.sh` runs the stock OpenROAD flow on `flow/config.mk` and then times the routed block in
OpenSTA at each corner alone, with the SPEF of the flow's extraction and a derate of 0.95 early and
1.05 late. Its results go to `$SIGNOFF_DIR`, or to `build/flow` when that is unset.

| Setting | Value |
| --- | --- |
| Corners repaired | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), hold margin 0.1 ns |
| Core utilisation, placement density | 40 %, 0.6 |
| Clock tree | clusters of 8 at most, buffers every 40 um |
| Tracks | 0.48 um in x and 0.42 um in y on Metal1 to Metal5 |
| Global routing | layer adjustment 0.3 on Metal2 to Metal5 |
| Fill | sg13g2_fill_1 and sg13g2_fill_2, no decap cells |
| Threads | 1 |

`flow/constraint.sdc` puts the 50 MHz clock on CLK with 0.2 ns of setup and 0.05 ns of hold
uncertainty. Inputs arrive from 0 to 10 ns after the edge, because the timing bus launches them on
the same edge and we allow the tester half a cycle. Outputs must settle within 4 ns of their edge
(an output delay of 16 ns, and 0 ns for hold), a fifth of a cycle, so that INJ and ISTEP stay close
to the grid. At 100 um between clock buffers the root of the tree drove all 16 cluster
buffers, twice the fanout limit of 8, so the buffers are 40 um apart.

`violations` is the sum of the detailed router's DRC count, the nets that fail the antenna check
after routing, and the slew, capacitance and fanout violations found by OpenSTA at both corners.

| Figure | Value |
| --- | --- |
| violations | 0 |
| setup_slack_ns (slow corner, an output path) | 2.891 |
| hold_slack_ns (fast corner) | 0.074 |
| Cells after synthesis | 560, of which 84 flip-flops |
| Core area, standard cell area | 22078 um2, 10382 um2 |
| CPU time | 322 s for the whole bench, 271 s of it in the flow's steps |

These figures come from `flow/run.sh` run by `signoff sim` as the bench flow on the sequencer as
committed in 2e25e30, and the CI run of that commit gave the same three figures. With the platform's own tracks and layer adjustment, global routing
alone took 259 CPU seconds instead of 38.
