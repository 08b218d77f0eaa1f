# Enaquil single-bit readout channel

Enaquil reads one jot of a quanta image sensor every microsecond and answers one bit. DOUT is 1 when
the jot's reset-to-signal step is larger than the threshold, which is set to 170 uV at the CTIA input,
half an electron for a jot of 340 uV/e-. A capacitive transimpedance amplifier (CTIA) with a gain of
10 amplifies the step onto one of two hold pairs of a correlated double sampling bank, and a 1-bit
quantizer decides on the pair that was filled one period earlier. The channel runs from one supply of
1.08 to 1.32 V between -20 and 85 C in IHP SG13G2, and needs no trim. A test mode injects a known
step, so a production tester can measure each channel's threshold and read noise through its pins,
and a small test sequencer in standard cells runs that test.

```
VINJH,VINJL --[plate sw, ISTEP]--Cinj--[mode sw, INJ]----+
                                                          |  +--Cf--[rst sw, RST]--+
JOT --------------------------------Cs--[mode sw, !INJ]---+--+-(-)                  |
                                                        X       OTA ---- CTIA_OUT --+--[bank A]--+--[pre1]--[pre2]--[StrongARM]--[latch, FF]-- DOUT
VREF --[hold sw, CLR]--+--------------------------------------(+)                   +--[bank B]--+            |
                   Cs + Cf                                                        SHR SHS BANK CLR      VTHP,VTHN            STROBE
IBIAS --[bias: OTA mirrors, constant-gm cell for pre1 and pre2]
```

Cs, Cinj and Cf are built from one 100 fF MIM unit (10, 10 and 1 units), so the gain is a ratio of
like capacitors. The jot couples only its step through Cs, so its reset level (anywhere from 0.4 to
1.0 V) never reaches the quantizer, whose input common mode is VREF. The quantizer core (two
resistor-loaded preamplifiers and a StrongARM comparator) is the drawn block, with common-centroid
input pairs.

## Pins

| Pin | Kind | Level | Function |
| --- | --- | --- | --- |
| VDD, VSS | supply | 1.08 to 1.32 V | one supply for the analog blocks and the logic |
| IBIAS | analog in | 5 uA into the channel, pin at 0.47 to 0.55 V | bias reference |
| JOT | analog in | 0.4 to 1.0 V, source of at most 10 kohm with up to 0.5 pF of line | jot column output, 340 uV/e- |
| VREF | analog in | 0.33 V (0.28 to 0.35 V), through at most 1 kohm | CTIA reference and quantizer input common mode |
| VINJH, VINJL | analog in | 0.20 to 0.35 V | injection references, step = VINJH - VINJL |
| VTHP, VTHN | analog in | 6.16 mV apart at a common mode of 0.30 V | threshold setting |
| RST, SHR, SHS, BANK, CLR, STROBE | logic in | 0 / VDD | phases from the chip's timing bus |
| INJ, ISTEP | logic in | 0 / VDD | test mode and its injection step |
| DOUT | logic out | 0 / VDD | 1 means one or more electrons |

The IBIAS pin's level is from an operating point of the bias block (`cells/bias.sp`) at 5 uA on the
circuits of commit 87b9de1, at the four corners and at 1.08 and 1.32 V: 0.471 V at fast_hot, 0.500 V at
tt, 0.532 V at slow_cold and 0.552 V at slow_hot, the same at both supplies within 0.1 mV.

BANK high means that bank A fills and bank B is read. BANK must change only while CLR is high and SHR
and SHS are low.

The jot's reset level must settle before SHR opens at 460 ns, because what is left of it then reaches
the CTIA output through Cs and the amplifying loop. The source sees Cs as well as its line, so its
resistance matters more than the line's capacitance. `make column` ran the jot-source bench
(zero-electron jots with reset-level moves of up to 150 mV, the move at 50 ns) at the four corners, on
the circuits of commit b13961d. The CDS result moves by at most 0.1 uV per mV of move, the project's
limit, with a source of 10 kohm and a line of 0.2 or 0.5 pF:

| Source | Line | Largest CDS change (uV per mV of move) | Worst corner |
| --- | --- | --- | --- |
| 10 kohm | 0.2 pF | 0.078 | slow_hot |
| 10 kohm | 0.5 pF | 0.061 | slow_hot |
| 15 kohm | 0.2 pF | 0.156 | slow_hot |
| 15 kohm | 0.5 pF | 0.319 | slow_hot |
| 20 kohm | 0.2 pF | 0.528 | slow_hot |
| 20 kohm | 0.5 pF | 1.11 | slow_hot |
| 30 kohm | 0.2 pF | 2.85 | slow_hot |
| 30 kohm | 0.5 pF | 5.85 | slow_hot |

An in-pixel follower at about 1 uA on a column line (30 kohm, 0.5 pF) is therefore not supported: even
an ideal amplifier would leave 0.12 to 0.32 uV per mV with it, since the source charges Cs and its line
with a time constant of 45 to 50 ns and only 410 ns pass between the move and SHR's opening.

## Timing

One conversion takes one period of 1 us, and every edge lies on a 20 ns grid of the 50 MHz timing
bus.

```
ns / 100  0    1    2    3    4    5    6    7    8    9
CLR       ###_______________________________________________
BANK      _X________________________________________________  toggles at 20 ns
RST       __######__________________________________________
SHR       __#####################___________________________
ISTEP     ####____________________##########################  test mode, consecutive injections
SHS       ________________________#######################___
STROBE    _______________________________________####_______
DOUT      ===========================================X======  changes at 860 ns, taken at 360 ns
```

| Signal | High from (ns) | to (ns) | Purpose |
| --- | --- | --- | --- |
| CLR | 0 | 60 | quantizer inputs to VREF |
| BANK | toggles at 20 | | swaps the filling and the read bank |
| RST | 40 | 160 | CTIA reset while the next jot settles on Cs |
| SHR | 40 | 460 | Chr loads the reset loop, then holds the reset level |
| jot step or ISTEP | 480 | | signal arrives |
| SHS | 480 | 940 | signal level held 460 ns after the step |
| STROBE | 780 | 860 | the StrongARM decides on the read bank |

The decision for the jot sampled in period k is valid on DOUT from 860 ns of period k+1 to 860 ns of
period k+2, so a receiver should take it at 360 ns of period k+2. After power-up the hold capacitors
start far from VREF, and the first four periods must be discarded.

## Electrical characteristics

Every figure below is from the CI run of commit b13961d (`.ci/run` in a fresh clone; the channel's
configuration ended SIGNOFF OPEN with only the jot-source row open, the quantizer core's SIGNOFF PASS)
unless its row names another run. Min and max are over the four locked corners (tt at 1.2 V and 27 C,
slow_cold at 1.08 V and -20 C, slow_hot at 1.08 V and 85 C, fast_hot at 1.32 V and 85 C), and typical
is tt. "Extracted" means that the quantizer core is simulated from its extracted layout and the rest
from the schematic, and "schematic" that the bench contains no quantizer core. The supply is 1.2 V at
tt, IBIAS 5 uA, VREF 0.33 V and VTHP - VTHN 6.16 mV.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- | --- |
| Correct conversions | 100 jots of 0, 1 and 2 e-, reset level moving within 0.4 to 1.0 V | 100 | 100 | 100 | of 100 | extracted |
| Correct conversions at 1.0 V | slow_cold | 100 | | | of 100 | extracted |
| Threshold at the CTIA input | no mismatch, 1.08 and 1.32 V at each corner (typical at 1.2 V, from the model bench's search) | 156.7 | 167.9 | 184.7 | uV | extracted |
| Threshold sigma | slow_cold, 30 mismatch samples | | 50.9 | | uV | extracted |
| Threshold sigma | slow_cold, 200 mismatch samples (make mismatch, circuits of commit 05236a5, before the bias split and the threshold-pin filter) | | 49.8 | | uV | extracted |
| Share of samples with threshold within 0 to 340 uV | slow_cold and slow_hot, 30 samples each | 1 | | | | extracted |
| Zero-electron offset | timed CDS run, gate leakage included, at the CTIA input | -8.6 | -2.9 | -2.9 | uV | schematic |
| Read noise | 85 C, input-referred, .noise plus kT/C estimate | 71.2 | 74.0 | 77.4 | uV rms | extracted |
| Gain | through the test-mode injection, 5 mV step | 9.932 | 9.953 | 9.961 | V/V | schematic |
| Settling error | 450 ns after a 50 mV step | 0.017 | 0.022 | 0.120 | % | schematic |
| Phase margin | worst of the reset and amplifying loops | 64.7 | 71.7 | 82.1 | deg | schematic |
| OTA DC gain | output at VREF | 68.3 | 70.8 | 72.2 | dB | schematic |
| CDS residue | change of the zero-electron result with SHR 200 ns longer | 0.10 | 0.10 | 1.02 | uV | schematic |
| CTIA droop | 400 ns after a 50 mV step, fast_hot | | | 0.0012 | % | schematic |
| Mode switch on-resistance | summing node to a capacitor plate | 592 | 592 | 725 | ohm | schematic |
| Average power | tt, 1 MS/s, one channel with its own column bias | | 157.0 | | uW | extracted |
| Average VREF current | per channel, normal mode | 0.14 | 0.14 | 1.77 | nA | extracted |
| Preamp bias start-up | supply ramps of 1 and 100 us, time to within 2 % | 0 | 0.11 | 1.00 | us | schematic |
| Wrong conversions after power-up | after the four flush periods | | | 0 | | extracted |
| Charge sharing alpha | hold capacitor onto the quantizer input | 0.574 | 0.612 | 0.645 | | extracted |
| Preamp 1 gain A1 | | 5.96 | 6.09 | 6.09 | V/V | extracted |
| Model against transistors | 50 % threshold, input-referred | 0.30 | 0.30 | 13.66 | uV | model and extracted |

The noise is an estimate, because ngspice has no periodic noise analysis. It sums the CTIA's `.noise`
weighted by the CDS transfer, the kT/C of both hold capacitors and of the quantizer inputs, and the
preamplifiers' noise referred through the gains measured in the same run, with a hand estimate for the
StrongARM. At each corner's own temperature (the model bench's runs) the same estimate gives 58 uV at
slow_cold (-20 C) and 67 uV at tt (27 C).

## Threshold

Referred to the CTIA input the threshold is

    Vth,in = (VTHP - VTHN) (gm,aux / gm,main) / (alpha A1 G)

where gm,aux / gm,main is the ratio of the threshold pair to the main pair of preamp 2 (about 0.99),
alpha = Ch / (Ch + Cq) is the charge sharing of a hold capacitor onto the quantizer input (0.57 to
0.65), A1 is the gain of preamp 1 (about 6.0) and G is the CTIA gain. The preamps run on a constant-gm
current whose resistor is drawn like their loads, so A1 is a resistor ratio and holds over the
corners. A single pin setting of VTHP - VTHN = 6.16 mV gives 170 uV within +/- 10 % at every corner
and at both supply ends, and the threshold scales with the setting.

![Threshold against the pin setting](threshold_pins.png)

The points are the threshold bench swept over the pin setting without mismatch, at tt, slow_cold and
fast_hot and at 1.08 and 1.32 V each, and the lines are the model at each corner's own supply with the
parameters of the model bench (both from `make datasheet` on the circuits of commit 9eb3052, extracted
core). At 6.16 mV the transistors give 156.6 to 184.6 uV, and at 0 mV between 1.1 and 9.8 uV, which is
the zero-electron offset with its sign turned. The slope is 25.6 to 28.7 uV per mV of VTHP - VTHN. The
model follows the transistors within 2.8 uV at slow_cold over the whole sweep, but at fast_hot it reads
about 3 % high, 5.2 uV at the nominal setting and 10.5 uV at twice that. The sweep was not run again on
the later circuits (the bias split into the column bias and the channel's own diodes, and the 20 kohm,
0.7 pF filter on each quantizer's threshold pins). In the CI run of commit b13961d the nominal setting
gives 156.7 to 184.7 uV, and the model reads 13.7 uV apart at fast_hot, where the filter moved the
transistors' threshold at 1.32 V from 178.8 to 170.3 uV and the model's parameters did not follow.

Every channel's threshold differs by device mismatch, mostly that of preamp 1's input pair, which
nothing in the channel trims.

![Threshold histogram, 200 mismatch samples](threshold_histogram.png)

The histogram holds 200 fixed-seed mismatch samples of the extracted core at slow_cold and 1.08 V
(`make mismatch` on the circuits of commit 05236a5, which the later commits leave unchanged). Their
mean is 161.5 uV and their sigma 49.8 uV, and all 200 lie within 0 to 340 uV (20.5 to 278.5 uV).

## Bit density

A single-bit sensor reads light as the share of ones, the bit density D, at an exposure of H electrons
per jot on average. The model of the channel gives each jot of k electrons a step of k times 340 uV
and decides 1 with the probability

    P(1 | k) = Phi((k 340 uV + offset - Vth,in) / sigma_read)

so that D(H) is the sum over k of Poisson(k; H) P(1 | k). The model takes its gain (through the test
mode), offset (a timed zero-electron CDS run, gate leakage included), threshold (alpha, A1 and the pair
ratio from an AC run of the extracted quantizer core) and read noise (the noise bench's estimate) from
block simulations at each corner, and its 50 % threshold agrees with a search on transistors within
0.30 to 13.66 uV over the four corners (CI run of commit b13961d), against the 15 uV that the
specification allows. With a threshold at half an electron and no noise, D(H) = 1 - exp(-H).

![D-log-H curves](dlogh.png)

The curves come from `make dlogh` on the circuits of commit 9eb3052: the model at the four corners,
solid for one channel and dashed for an array whose thresholds spread by the 49.8 uV of the 200-sample
run, taken in quadrature with the read noise. The read noise is the noise bench's estimate at each
corner's own temperature (58 uV at slow_cold to 76.4 uV at fast_hot). In the dark one channel reads 1
in 0.26 to 0.88 % of its jots and the array in 1.7 to 2.6 %. At H = 1 the bit density is 62.8 to
63.3 %, against 63.2 % for an ideal channel, so the curves differ mainly at low exposure.

## Test mode and the test sequencer

With INJ high the mode switches at the CTIA's summing node disconnect Cs and connect Cinj, and the
injected step is VINJH - VINJL, referred one to one to the CTIA input. Cinj's far plate sits at VINJH
through reset and falls to VINJL when ISTEP rises at 480 ns, so ISTEP must be low in every RST and
rise again for each injection. INJ must change only while RST is high, and the first conversion after
a change must be discarded.

The test sequencer (`rtl/test_sequencer.sv`) runs that test from the 50 MHz clock of the timing bus.
For each level it raises LEVEL_REQ with the level number on LEVEL, waits until the tester answers on
LEVEL_READY that VINJH and VINJL have settled, injects for two periods that it does not count, and then
counts the ones of CONVERSIONS jots, each taken at 360 ns two periods after its step. COUNT holds the
result for one period with COUNT_VALID high. Ones against the injected step give the S-curve of the
channel, whose 50 % point is the threshold and whose slope gives the read noise.

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| CLK | in | 1 | 50 MHz, the timing bus's clock |
| RST_N | in | 1 | asynchronous reset, active low. Every output is low at once, and the release is synchronised |
| PERIOD | in | 1 | high for the first cycle of each period, the cycle in which CLR rises |
| START | in | 1 | a rising edge starts a test while BUSY is low |
| LEVELS | in | 8 | number of levels, held during a test |
| CONVERSIONS | in | 12 | counted conversions per level, held during a test |
| LEVEL_REQ | out | 1 | asks the tester to set level LEVEL |
| LEVEL | out | 8 | index of the requested level, 0 to LEVELS - 1. It changes only on the edge where LEVEL_REQ rises |
| LEVEL_READY | in | 1 | the tester's answer that its pins are set |
| INJ | out | 1 | test mode of the channel |
| ISTEP | out | 1 | injection step of the channel |
| DOUT | in | 1 | the channel's decision |
| COUNT | out | 12 | ones of the level just finished, held until the next level finishes |
| COUNT_VALID | out | 1 | high for one period when COUNT changes |
| BUSY | out | 1 | a test is under way |
| DONE | out | 1 | the last test has finished |

The sequencer's own description (`doc/sequencer.md`) gives the handshake step by step, its timing
within a period, the count latency and the results of its benches and of the OpenROAD flow.

## In a column

A column of 64 channels shares one bias block, the analog pins, the supply and the timing bus, and each
channel keeps its own JOT and DOUT. The bias block at the column's pins takes the one IBIAS current and
hands each channel two currents of its own, which the channel turns into its bias levels on its own
rails. The pins of a column need the following drive.

| Pin | Drive for a column of 64 | Why |
| --- | --- | --- |
| IBIAS | 5 uA for the whole column, pin at 0.47 to 0.55 V (see Pins) | one reference for every channel |
| VREF, VTHP, VTHN | through at most 1 kohm, as for one channel | each channel filters its own threshold pins (20 kohm onto 0.7 pF) |
| VINJH, VINJL | through at most 250 ohm | all 64 injection plates switch together; with 1 kohm the far channel's test-mode gain fell to 9.64 at slow_hot in a design run ahead of commit 8d0a87a |
| VDD, VSS | a top-metal pair of at most 1.1 ohm a rail along the column (60 um of TopMetal2 for 4.48 mm) | the far channel's ground moves against the jot's between SHR and SHS with the rails' resistance, which lowers its threshold (below) |
| timing bus | 200 ohm drivers, 1 um Metal2 along the column | STROBE reaches the far channel within 0.51 to 0.53 ns of the pin |

| Parameter | Conditions | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- | --- |
| Correct conversions, far channel and its neighbour | 6 jots each, the other 62 stepping between 0 and 2 e- against them | 12 | 12 | 12 | of 12 |
| Far channel's threshold | fast_hot at 1.08 V, the other 63 at 0 and at 2 e- | 160.5 | | 160.5 | uV |
| Its shift between those two | each search bracketed to 0.5 uV | | | 0.01 | uV |
| Far channel's test-mode gain | the whole column injecting | 9.980 | 10.018 | 10.027 | V/V |
| Bias start-up | supply ramps of 1 and 100 us, column bias and every channel's levels within 2 % | 0 | 2.51 | 2.83 | us |
| Levels after start-up | against the same cells started on | 0.9971 | | 0.9997 | |
| Average power per channel | 1 MS/s, the bias block's share included | 117.2 | 143.5 | 179.1 | uW |
| STROBE delay to the far channel | from the pin's edge | 0.51 | 0.52 | 0.53 | ns |

Typical is tt at 1.2 V; the bias start-up's typical is tt's 1 us ramp. Every figure in this table is
from the CI run of commit b13961d. The power row of the specification is set at tt; the other corners
are printed by the same runs.

The far channel's threshold lies about 20 uV below one channel's. At fast_hot and 1.08 V, where one
channel's threshold is highest, that leaves 160.5 uV, but at tt and 1.08 V `make column` (circuits of
commit b13961d) gave 149.65 uV, below the 153 uV at which one channel's range starts. At slow_cold
and 1.32 V, where one channel reads 156.7 uV, it is expected lower still, but that run found no
operating point, so there is no figure. The far
channel's ground moves against the jot's between the two samples, and the CTIA's reference holds
against the channel's own ground. A column of this release therefore does not hold the single
channel's threshold range at every corner.

The column figures come from the column benches, which simulate the far channel (slot 64), its
neighbour and one group for the other 62 channels, flattened and scaled from the channel's netlist, on
the column bias and the shared lines. They are schematic figures with the extracted quantizer core.
The 62 channels of the group are identical and step together, so mismatch between channels is not in
them, and the lines' capacitances are estimates (the README's column section). `make column` ran the
conversions with 20 jots a channel at the four corners, the threshold at tt and the group check at the
other corners (the README records those figures).

## Waveforms

![The channel at tt on ten jots](channel_tt.png)

`make demo` runs the channel at tt with the extracted core (circuits of commit 9eb3052) on ten jots of
1, 0, 2, 0, 1, 2, 2, 0, 1 and 0 electrons after the four flush periods. The panels show the jot, the
CTIA output, the read bank's step at the quantizer input (about 2 mV per electron after charge
sharing) and DOUT, which gives each jot's bit two periods later. All ten bits were right.

## Layout of the quantizer core

![qcore as drawn](qcore_layout.png)

The quantizer core measures 371.3 x 30.9 um. Each input pair is an A B B A row of the halves that the
schematic splits, with a dummy at each end, in a source-tied n-well with its own ntap ring, and every
differential net is routed mirror-symmetric. In qcore's own configuration of the same CI run the core
has no DRC violation in the kit's deck and its extracted netlist matches the schematic in LVS.

## What is not covered

The figures above come from simulation alone, and some parts of the channel were not exercised.

- Only the quantizer core is drawn. The CTIA, the hold bank, the bias and the phase drivers are
  schematics with estimated wire loads, and the timing bus is modelled as 200 ohm drivers with 500 fF
  of line on each pin.
- The read noise is an estimate from `.noise` with the CDS weighting and kT/C terms, because ngspice
  has no periodic noise analysis and its devices are silent in transient. The StrongARM's share is a
  hand estimate for a clocked circuit, and the jot's own source noise is left out.
- Mismatch was run at slow_cold (200 samples outside CI, 30 in CI) and at slow_hot (30 samples, for
  the share within 0 to 340 uV). The spread at the other corners was not simulated, and the D-log-H
  curves use the slow_cold spread at every corner.
- The threshold sigma misses the stretch aim of 50 uV in CI's 30 samples (50.9 uV), although the
  200-sample run, on earlier circuits, gives 49.8 uV.
- The gain, settling, start-up and residue benches (and the model bench's gain and zero-electron
  runs, which use the same decks) reach their operating point only through ngspice's transient
  fallback.
- The column was simulated as its far channel, its neighbour and one group of 62 identical channels
  scaled from one, on estimated line loads. Mismatch between the channels of a column, a column of
  drawn channels and the column's own layout were not simulated. The far channel's threshold was
  searched at fast_hot and 1.08 V (CI) and at tt and 1.08 V (`make column`) only.
- The test sequencer was simulated in Icarus against a behavioural channel and placed and routed
  alone. It was not simulated together with the transistor-level channel.
- Nothing outside the supply range of 1.08 to 1.32 V (except the conversion at 1.0 V) or the
  temperature range of -20 to 85 C was simulated, and nothing about ESD, ageing or radiation.
