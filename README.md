# Enaquil

Enaquil is a single-bit photon-counting readout channel for a quanta image sensor, in IHP SG13G2 at
1.2 V. It reads one jot per microsecond and answers one bit: 1 when the jot's reset-to-signal step is
larger than the threshold, nominally 170 uV at the CTIA input, which is half an electron for a jot of
340 uV/e-. A CTIA with a gain of 10 pins the quantizer's input common mode, so the jot's own reset
level never reaches the comparator. A ping-pong CDS bank lets the CTIA amplify one jot while the
quantizer decides on the previous one. The threshold is set by two pins on an auxiliary pair of the
second preamplifier, and a test mode injects a known step through a capacitor equal to the sampling
capacitor. The datasheet (`doc/datasheet.md`) describes the channel as a product.

```
VINJH,VINJL --[plate sw, ISTEP]--Cinj--[mode sw, INJ]----+
                                                          |  +--Cf--[rst sw, RST]--+
JOT --------------------------------Cs--[mode sw, !INJ]---+--+-(-)                  |
                                                        X       OTA ---- CTIA_OUT --+--[bank A]--+--[pre1]--[pre2]--[StrongARM]--[latch, FF]-- DOUT
VREF --[hold sw, CLR]--+--------------------------------------(+)                   +--[bank B]--+            |
                   Cs + Cf                                                        SHR SHS BANK CLR      VTHP,VTHN            STROBE
IBIAS --[bias: OTA mirrors, constant-gm cell with cascoded mirrors for pre1 and pre2]
```

## Results

All figures below come from the CI run of commit b13961d in a fresh clone with a copy of the shared
documents beside it (`.ci/run`, 2026-12-21). `signoff/qcore.toml` ended with SIGNOFF PASS, and
`signoff/enaquil.toml` with SIGNOFF OPEN: every row of the specification and every column row was met,
the jot-source row was missed and stands in `signoff/pending` with its figure, the stretch row for
threshold sigma was printed as missed, and all five planted faults of the channel were caught.
"Extracted" means that the bench simulates qcore from its extracted netlist with the rest as
schematic; "schematic" benches contain no qcore, and "model" is the Python model with its parameters
from block runs at the same corner. Worst is the worst corner of the four locked ones (tt, slow_cold,
slow_hot, fast_hot) unless the row names fewer.

| Row | Limit | Worst | Where | Range | Netlist |
| --- | --- | --- | --- | --- | --- |
| Correct conversions, 100 jots of 0, 1 and 2 e-, typical | 100 of 100 | 100 | tt | | extracted |
| Correct conversions, every corner | 100 of 100 | 100 | all | 100 to 100 | extracted |
| Correct conversions at 1.0 V (stretch) | 100 of 100 | 100 | slow_cold, 1.0 V | | extracted |
| Threshold sigma at the CTIA input, 30 mismatch samples | at most 80 uV | 50.9 uV | slow_cold | | extracted |
| Threshold sigma (stretch) | at most 50 uV | 50.9 uV, missed | slow_cold | | extracted |
| Share of samples with threshold in 0 to 340 uV | at least 0.9 | 1 | slow_cold, slow_hot | | extracted |
| Gain through the test-mode injection | 9.7 to 10.3 | 9.933 | fast_hot | 9.933 to 9.961 | schematic |
| CTIA settling error 450 ns after the step | at most 0.5 % | 0.120 % | slow_hot | 0.017 to 0.120 % | schematic |
| Phase margin, worst of reset, amplifying and test loops | at least 55 deg | 64.7 deg | fast_hot | 64.7 to 82.1 deg | schematic |
| Input-referred noise at 85 C, .noise plus kT/C estimate | at most 85 uV | 77.4 uV | fast_hot | 71.2 to 77.4 uV | extracted |
| Average power at 1 MS/s | at most 180 uW | 157.0 uW | tt | | extracted |
| Preamp bias settling after a supply ramp of 1 or 100 us | at most 5 us | 1.00 us | slow_cold, 1 us | 0 to 1.00 us | schematic |
| Preamp bias after a ramp against the cell started on | 0.98 to 1.02 | 1.00 | all | | schematic |
| Nominal threshold at one pin setting, 1.08 and 1.32 V (own row) | 153 to 187 uV | 184.7 uV | fast_hot, 1.08 V | 156.7 to 184.7 uV | extracted |
| Threshold search bracketed in both banks (own row) | 1 | 1 | all | | extracted |
| CDS residue with SHR 200 ns longer (own row) | at most 3 uV | 1.02 uV | fast_hot | 0.10 to 1.02 uV | schematic |
| Wrong conversions after power-up and flush (own row) | 0 | 0 | all | | extracted |
| OTA DC gain with the output at VREF (own row) | at least 56 dB | 68.3 dB | slow_hot | 68.3 to 72.2 dB | schematic |
| Summing-node mode switch on-resistance (own row) | at most 1 kohm | 725 ohm | slow_hot | 592 to 725 ohm | schematic |
| CTIA droop over 400 ns after a 50 mV step (own row) | at most 0.1 % | 0.0012 % | fast_hot | | schematic |
| Average VREF current per channel, normal mode (own row) | at most 10 nA | 1.77 nA | fast_hot | 0.14 to 1.77 nA | extracted |
| Conversions with the injection pins at 0.20 and 0.35 V (own row) | 10 of 10 | 10 | fast_hot | | extracted |
| CDS change per mV of the jot's reset-level move, 30 kohm and 0.5 pF source (own row) | at most 0.1 uV/mV | 5.85 uV/mV, missed (pending) | slow_hot | 1.86 to 5.85 uV/mV | schematic |
| Model 50 % threshold against the transistors | at most 15 uV | 13.66 uV | fast_hot | 0.30 to 13.66 uV | model and extracted |
| Sequencer's self-checking bench | 0 failures | 0 | | | RTL in Icarus |
| Sequencer outputs unknown after reset | 0 | 0 | | | RTL in Icarus |
| Sequencer routing violations | 0 | 0 | | | OpenROAD, sg13g2_stdcell |
| Sequencer worst setup slack, slow and fast, 5 % derate | at least 0 ns | 2.891 ns | slow | | OpenROAD, sg13g2_stdcell |
| Sequencer worst hold slack, slow and fast, 5 % derate | at least 0 ns | 0.074 ns | fast | | OpenROAD, sg13g2_stdcell |

The column's own rows, from the same run, are in the column section below. The noise figure is an
estimate from `.noise` weighted by the CDS transfer, plus kT/C terms and the quantizer's noise referred
through the gains measured in the same run, since ngspice has no periodic noise analysis; the
StrongARM's share is an estimate for a clocked circuit. The jot's 10 kohm source is noiseless in the
noise bench, because its noise belongs to the jot. All six planted faults were caught in the same run:
`threshold_pins_crossed`, `dout_stuck_high`, `cs_eleven_units`, `sequencer_dout_early` and
`far_slot_double` on the channel and its column, and `load_segment_bypassed` on qcore, whose decision
row it fails. The six crossings of the ranges and the 200-sample mismatch run are below; both were run
on earlier circuits.

![The channel at tt on ten jots](doc/channel_tt.png)

The plot above is written by `make demo` (`enaquil/demo.py`), which runs the power bench at tt with
the extracted core: ten jots of 1, 0, 2, 0, 1, 2, 2, 0, 1 and 0 electrons after four flush periods. It
shows the jot, the CTIA output, the read bank's step at the quantizer input (about 2 mV per electron
after charge sharing) and DOUT, which follows each jot two periods later. It was made by `make
datasheet` on the circuits of commit 9eb3052.

## The drawn quantizer core

![qcore as drawn](doc/qcore_layout.png)

qcore (preamp 1, preamp 2 and the StrongARM) is the drawn block. `layout/qcore.py` places the kit's
PCells and draws the wires, and `make layout` writes `build/gds/qcore.gds` and the plot above
(`doc/qcore_layout.png`, written by the same script). The signal runs from left to right along a
horizontal axis, P nets below it and N nets above, so every differential net is routed mirror-symmetric.
Each input pair (preamp 1, preamp 2's main and threshold pairs, the StrongARM) is an A B B A row of the
halves that the schematic splits, with a dummy at each end, in a source-tied n-well with its own ntap
ring. Each preamp's two loads lie side by side in the same orientation, four equal rppd segments each.
ptap guard rings surround each preamp, the StrongARM and the block, and every port and the inner nets
pre1p, pre1n, pre2p and pre2n are labelled on metal in the top cell.

| Figure | Value |
| --- | --- |
| Size | 371.3 x 30.9 um, 11457 um2 |
| Devices (schematic, extracted) | 38 after LVS merges parallel devices; 136 transistor fingers and 16 resistor segments as drawn |
| Wiring capacitance | 578 fF in all; 46.6 fF on INP and 46.5 fF on INN, 31 fF of each to preamp 1's tail and well |
| DRC, LVS | no violation in the kit's deck; the extracted netlist matches the schematic |

The figures come from the same CI run, through qcore's own configuration (DRC, LVS and extraction);
the capacitance of each input is the sum of the capacitors on that net in the run's extraction.

The StrongARM is the most sensitive part of the drawing: 0.1 fF more on OUTP or on its internal node p
moves its decision point by 100 to 200 uV at the core input, so those nodes are balanced to about 10 aF.

## Running it

    make test                          # unit tests, then signoff run on every configuration (what CI runs)
    make sim BENCH=gain CORNER=tt      # one bench at one corner while designing
    make layout                        # draw qcore: build/gds/qcore.gds and doc/qcore_layout.png
    make extract                       # Magic's netlist of qcore with each transistor's fingers merged
    make mismatch                      # 200 threshold samples at slow_cold and one preamp 1 pair alone
    make crossings                     # each block's shortest bench at the crossings of the ranges
    make demo                          # the channel at typical on ten jots, DOUT against the expected bits
    make dlogh                         # the model bench at the four corners and the D-log-H plot
    make datasheet                     # every plot of the datasheet, from the runs that it names
    make column                        # the column rows off CI's corners, 20 jots a channel, jot sources

CI runs `.ci/run`, which installs what the checks use, runs `make test` and prints `signoff/pending`.
The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45, KLayout, Magic, Netgen, Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME` with
OpenROAD, Yosys and OpenSTA, and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs make,
ngspice, KLayout, Magic, Netgen, Icarus Verilog and patch from Debian where they are missing. OpenROAD
and its flow scripts have no Debian package (and Debian's Yosys is older than the 0.69 that the flow
was run with), so they come with the design machines' image, and `.ci/run` stops with a message where
one of them, or `signoff`, is missing. The last line of `signoff run` is its verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its
reason.

There are two configurations. `signoff/enaquil.toml` holds the channel's rows at the locked corners;
every bench that contains qcore simulates its extracted netlist, and the rest is schematic.
`signoff/qcore.toml` signs off the drawn core alone (DRC, LVS, extraction and a row of right decisions
at 0.3 mV of each sign at the core input, at tt, slow_cold and fast_hot), with the layout fault
`load_segment_bypassed`. The configurations in `sweeps/` serve the make targets above and are not run
by CI.

## Blocks

| Block | File | Contents |
| --- | --- | --- |
| ctia_ota | `cells/ctia_ota.sp` | single-ended folded cascode, PMOS input pair, regulated NMOS cascodes |
| ctia | `cells/ctia.sp` | OTA, Cs, Cinj and Cf from one 100 fF cap_cmim unit, reset switch with half-size dummy, NMOS mode switches at the summing node with park switches that hold the idle plate at VREF, NMOS plate switches, the OTA's positive input held on Cs + Cf from CLR, switch gate level on a local copy of VREF |
| cds_bank | `cells/cds_bank.sp` | two pairs of 1.2 pF hold capacitors with sample and read switches |
| preamp1 | `cells/preamp1.sp` | PMOS pair in weak inversion on rppd loads, A1 about 6 |
| preamp2 | `cells/preamp2.sp` | PMOS main pair and equal threshold pair on shared rppd loads |
| strongarm | `cells/strongarm.sp` | StrongARM latch with PMOS inputs |
| qcore | `cells/qcore.sp`, `layout/qcore.py` | preamp1, preamp2 and strongarm, the drawn block |
| quantizer | `cells/quantizer.sp` | qcore behind a 20 kohm, 0.7 pF filter on each threshold pin, input clear switches, SR latch, kit flip-flop |
| column_bias | `cells/column_bias.sp` | IBIAS reference, constant-gm core with start-up, and the output slot: a cascoded PMOS copy of IBIAS (IREF) and a cascoded NMOS copy of the constant-gm current (IPRE), 2.5 uA each per channel |
| channel_bias | `cells/channel_bias.sp` | the channel's own bias diodes: VBN, VBP, VBPC and VBNC from IREF, VBPRE from IPRE |
| bias | `cells/bias.sp` | one column bias with one slot and one channel's bias diodes, the bias of the block benches |
| phases | `cells/phases.sp` | bank decode and switch drivers from kit standard cells |
| channel | `cells/channel.sp` | channel bias, phases, CTIA, CDS bank and quantizer, the cell that a column repeats |
| enaquil | `cells/enaquil.sp` | one column bias with one slot and one channel |
| test_sequencer | `rtl/test_sequencer.sv`, `flow/` | production test through the test mode, in sg13g2_stdcell |

The threshold referred to the CTIA input is

    Vth,in = (VTHP - VTHN) (gm,aux / gm,main) / (alpha A1 G)

with alpha = Ch / (Ch + Cq) the charge sharing of the hold capacitor onto the quantizer input, A1 the
gain of preamp 1 and G = 10. The preamps run on a constant-gm current whose rppd resistor is drawn
like their loads, so A1 is a resistor ratio, and the bias mirrors are cascoded, so it does not follow
the supply. The bias reaches each channel as two currents, which the channel turns into its own
levels, so that a column can share one bias block (see the column section below). The benches use VTHP -
VTHN = 6.16 mV at a common mode of 0.30 V, VREF = 0.33 V and IBIAS = 5 uA. At that one setting the threshold stays within 170 uV +/- 10 % on the extracted core at
every corner and at both ends of the supply range.

The OTA's input device on the summing node leaks tens of picoamperes through its thin gate oxide at
fast_hot, and Cf integrates that between the two CDS samples. We cancel it rather than shrink the
device (which would cost noise): the OTA's positive input holds VREF on a capacitor of Cs + Cf,
connected to the pin only while CLR is high, so its own gate current moves it just enough for the loop
to undo the summing node's drift. The switch opens inside RST, so its charge settles in the reset loop
and is common to both samples.

## Column of channels

A column holds 64 channels on one bias block. The analog pins (IBIAS, VREF, VINJH, VINJL, VTHP, VTHN),
the supply and the timing bus are shared along the column, and each channel has its own JOT and DOUT.
The channel that a column repeats is `cells/channel.sp`: phases, CTIA, CDS bank and quantizer, with the
channel's own bias diodes (`cells/channel_bias.sp`). The column bias (`cells/column_bias.sp`) holds the
IBIAS reference and the constant-gm core, and hands each channel two currents from a copy-mirror slot
of its own: IREF (2.5 uA, a copy of IBIAS) into the channel, and IPRE (2.5 uA, the constant-gm current)
out of it. Each channel rebuilds VBP, VBPC, VBN, VBNC and VBPRE from them on its own rails, so a drop
along the supply rails does not turn into a current error, and A1 stays a ratio of the column's Rb to
each channel's loads. `cells/enaquil.sp` is the single channel of the specification: one column bias
with one slot and one channel, with its ports unchanged, and `cells/bias.sp` is the same bias for the
block benches.

Each quantizer takes VTHP and VTHN through 20 kohm onto 0.7 pF of its own. Without that, every StrongARM
of the column kicks the shared threshold lines through its aux pair's drain overlap at the same instant,
which lifted them by 140 mV during the far channel's decision.

The lines run along the column at a pitch of 70 um a channel, so the far channel sits 4.48 mm from the
pins. Resistances take the top of the kit's sheet-resistance range (Metal2 103 mohm/sq, TopMetal2
14.5 mohm/sq, from the SG13G2 Process Specification, section 2.13), and capacitances are estimates
(Metal2 18 aF/um2 of area and 75 aF/um per edge, TopMetal2 3.2 aF/um2 and 60 aF/um per edge, with the
neighbouring lines).

| Line | Metal | Width | R along the column | C along the column | Budget |
| --- | --- | --- | --- | --- | --- |
| VDD, VSS | TopMetal2 | 60 um | 1.08 ohm | 1.40 pF | far channel's supply within 20 mV; see below |
| VINJH, VINJL | Metal2 | 4 um | 115 ohm | 1.00 pF | 64 pF of Cinj within 70 ns with a 1 kohm drive |
| VREF, VTHP, VTHN | Metal2 | 2 um | 231 ohm | 0.84 pF | VREF within 1 mV; threshold rows |
| timing bus, each phase | Metal2 | 1 um | 461 ohm | 0.75 pF | far edges within 2 ns of the pin's |
| IREF, IPRE, each channel | Metal2 | 0.3 um | up to 1.54 kohm | up to 0.70 pF | start-up row |

30 um rails would hold the far channel's supply within 20 mV, but its ground then moved against the
jot's by about 45 uV between SHR and SHS (the jot's reference is the pixel array's ground, taken at the
column's pins), which read as a 45 uV offset and lowered the far channel's threshold to 137 uV. The
effect follows the rails' resistance, so they are 60 um wide. The injection pins of a column need a
stronger drive than one channel's: with 1 kohm the far channel's test-mode gain was 9.64 at slow_hot,
so a column drives VINJH and VINJL through 250 ohm (the datasheet's column page). The figures of these
design steps (140 mV on the threshold lines, 137 uV, 45 uV, 9.64) come from single-corner design runs on
working copies ahead of commit 8d0a87a, which `doc/design_notes.md` describes and which were not kept.

The column benches simulate three members on the column bias and the shared lines: the far channel
(slot 64, the victim), its neighbour (slot 63) and one group in the middle of the lines (slot 32) that
stands for the other 62, where its current gives the far end the same drop as 62 channels spread along
the rails. ngspice can't scale a channel with m on its call, so `enaquil/group.py` flattens the channel,
from the netlist that signoff hands the bench, to the kit's devices with every device's m, every
capacitor and every wire load multiplied by 62, into the run folder at each run. The group's jot is
driven through the jot model's resistance over 62 with 62 times its capacitance, its DOUT carries 62
loads, and its bias slot is 62 units. The lines are segments of up to eight empty slots between the
members, and ngspice's absolute tolerances are scaled to the group's 62 channels.

| Bench | What it runs |
| --- | --- |
| column | power-up, four flush periods, six jots on each real channel with the group stepping between 0 and 2 e- against them, then test mode on the whole column; conversions, power per channel, STROBE's skew to the far channel and the far channel's test-mode gain |
| column_threshold | the reduced column (each member's bias diodes, CTIA, CDS bank and quantizer, the phases from the bench): two searches of the far channel's threshold bracketed to 0.5 uV in both banks, the other 63 at 0 and at 2 e- |
| column_startup | the column bias with its three slots and each member's bias diodes, OTA and preamp tails, under supply ramps of 1 and 100 us, against one channel's bias started on |
| column_group | the group alone and one channel alone, each on pins and drivers scaled to its units, on the same stimulus |

The column's rows, from the CI run of commit b13961d (the same run as the results table above), with
the extracted quantizer core in every member:

| Row | Limit | Worst | Where | Range |
| --- | --- | --- | --- | --- |
| Conversions of both real channels, 6 jots each, the group stepping between 0 and 2 e- | 12 of 12 | 12 | all | 12 to 12 |
| The far channel's threshold, the other 63 at 0 and at 2 e- | 153 to 187 uV | 160.5 uV | fast_hot, 1.08 V | 160.50 to 160.52 uV |
| Its shift between those two, each search bracketed to 0.5 uV | at most 3 uV | 0.01 uV | fast_hot, 1.08 V | |
| The far channel's test-mode gain with the whole column injecting | 9.7 to 10.3 | 9.980 | slow_hot | 9.980 to 10.027 |
| Time for the column bias and every member's rebuilt levels to come within 2 %, supply ramps of 1 and 100 us | at most 5 us | 2.83 us | slow_hot, 1 us | 0 to 2.83 us |
| Those levels after the ramp against the same cells started on | 0.98 to 1.02 | 0.9971 | tt, 1 us | 0.9971 to 0.9997 |
| Average power per channel, the bias block's share included | at most 180 uW | 143.5 uW | tt | |
| The group's supply, VREF and VTHP currents against 62 times one channel's (own row) | 0.99 to 1.01 | 0.99938 (VREF) | tt | 0.99938 to 1.00104 |

The power per channel at the other corners, from the same runs, is 117.2 uW at slow_cold, 129.7 uW at
slow_hot and 179.1 uW at fast_hot (the row is set at tt). STROBE reaches the far channel 0.51 to
0.53 ns after the pin's edge. The column's conversions ran at the fast settings at tt, slow_hot and
fast_hot; at slow_cold the fast run stopped with a step too small at IBIAS at 8.8 us and the figures
come from the repeat at the reference settings. The threshold searches took 286 s of ngspice CPU at the
fast settings. The far channel's threshold (160.5 uV) lies 24 uV below the single channel's at the
same corner and supply (184.7 uV). With 30 um rails it was 137 uV and the far channel's offset followed
the rails' resistance (the design notes record the steps): the far end's ground moves against the
jot's between SHR and SHS. A trial at tt, below, takes the gap apart.

`make column` ran on the circuits of commit b13961d (20 minutes of wall time, 55 CPU minutes, the runs
in `build/column/`). Its sims run rows off their own corners on purpose, so their verdicts are not
used; the figures are these:

| Run | Result |
| --- | --- |
| column, 20 jots on each real channel, four corners | 40 of 40 conversions at every corner; power per channel 117.2 (slow_cold), 129.7 (slow_hot), 143.5 (tt) and 179.1 uW (fast_hot); test-mode gain 9.980 to 10.027. The fast runs stopped at tt (13.78 us) and slow_cold (8.78 us) with a step too small at IBIAS, and their figures come from the repeat at the reference settings |
| column_threshold at tt and 1.08 V | 149.65 and 150.00 uV, shift 0.35 uV: below the 153 uV of the single channel's range, which the column row checks at fast_hot and 1.08 V alone |
| column_threshold at slow_cold and 1.32 V | no figure: the operating point failed at both settings with a step too small at IBIAS |
| column_group at slow_cold, slow_hot and fast_hot | supply, VREF and VTHP currents 0.99875 to 1.0011 of 62 channels |
| jot_source over 10 to 30 kohm and 0.2 to 0.5 pF, four corners | the datasheet's table of jot sources; the same figures as the run on the circuits of commit 5aad05b |

The far channel's threshold thus lies about 20 uV below one channel's at tt as at fast_hot, which the
single channel's margin at the low end (156.7 uV at slow_cold and 1.32 V) does not hold. The cause is
the CTIA's own reference: the OTA's positive input holds VREF on Cs + Cf against the channel's VSS, and
the far channel's VSS moves against the jot's ground between SHR and SHS. A trial in a copy with that
capacitor taken to the pins' ground instead (an ideal quiet line) gave 171.4 and 171.6 uV at tt and
1.08 V, against 169.3 uV for one channel. This stands in `signoff/pending` with the lever: a quiet
ground line along the column for that capacitor, with the threshold's centring checked again at
fast_hot, where the far channel would then sit near one channel's 184.7 uV.

## Model

`enaquil/model.py` is the channel reduced to four parameters at the CTIA input: the gain G, the
threshold Vth,in, the offset (the zero-electron CDS result over G, gate leakage and reset residue
included) and the read noise sigma. A jot of k electrons steps the input by k times 340 uV, and

    P(1 | k) = Phi((k 340 uV + offset - Vth,in) / sigma)
    D(H)     = sum over k of Poisson(k; H) P(1 | k)

give the bit density D at an exposure of H electrons per jot. The model bench
(`enaquil/model_bench.py`) takes the parameters at its own corner from block runs on the cells that
signoff hands over: the test-mode gain (the gain deck), the zero-electron result (the residue deck's
timed run), alpha, A1, the threshold pair's gain ratio and the pin setting from an AC run of the
extracted core with bank B on its inputs, and the noise from the noise deck's `.noise` estimate. The
model's 50 % threshold, found on its own P(1), is then compared with a transistor search of both
banks on the same netlist, bracketed within 5.3 uV, and `error_uv` is their distance. `make dlogh`
runs the bench at the four corners and plots D against H for one channel and for an array with the
threshold spread of the last `make mismatch` run (`doc/dlogh.png`).

## Test sequencer

The sequencer (`rtl/test_sequencer.sv`) runs a production test through the test mode. For each
injection level it asks the tester for the level, waits for the tester's answer, injects once per
period and counts the ones on DOUT, so that an S-curve of ones against the step gives each channel's
threshold and read noise. It runs on the 50 MHz clock of the timing bus, so every edge lies on the
20 ns grid. The first two injections after a level change are not counted, and each jot's DOUT is
taken at 360 ns two periods after its step, in the middle of the window in which it is valid.
`doc/sequencer.md` describes a test step by step, the benches and the flow.

| Port | Direction | Width | Function |
| --- | --- | --- | --- |
| CLK | in | 1 | 50 MHz, the timing bus's clock |
| RST_N | in | 1 | asynchronous reset, active low, every output low |
| PERIOD | in | 1 | high for the first cycle of each period |
| START | in | 1 | a rising edge starts a test while BUSY is low |
| LEVELS, CONVERSIONS | in | 8, 12 | levels per test and counted conversions per level, held during a test |
| LEVEL_REQ, LEVEL | out | 1, 8 | asks the tester to set level LEVEL on VINJH and VINJL |
| LEVEL_READY | in | 1 | the tester's answer that its pins are set |
| INJ, ISTEP | out | 1, 1 | test mode and injection step of the channel |
| DOUT | in | 1 | the channel's decision |
| COUNT, COUNT_VALID | out | 12, 1 | ones of the level just finished, valid for one period |
| BUSY, DONE | out | 1, 1 | test under way, test finished |

`tb/run_sequencer.sh` runs the self-checking bench in Icarus around a behavioural channel with the
two-period DOUT latency and a noisy threshold, and `tb/run_reset.sh` the reset test. `flow/run.sh`
takes the sequencer through the kit's stock OpenROAD flow on sg13g2_stdcell, repairs it at the slow
and fast corners, and times the routed block in OpenSTA at each corner alone with a 5 % derate.

## Benches

Every bench is a plain ngspice deck in `benches/` except the command benches: `model` (above),
`sequencer`, `reset` and `flow` (the sequencer's), the whole-channel benches `convert`, `power` and
`powerup` (`enaquil/whole_channel.py`), the column benches (`enaquil/column_bench.py`, below), and
`threshold`, a Python bench
(`enaquil/threshold.py`, `enaquil/search.py`) on the CTIA, both banks and the quantizer. The threshold bench drives one
ngspice session in pipe mode per run and pauses at every DOUT read, so the search sets each bank's next
jot from the decisions it has already seen. Each bank first gets probes at 0 and 340 uV, which give
in_window, then a probe at the threshold estimated from preamp 2's output just before each STROBE, and
then steps outwards and bisects until it has a bracket of 5.3 uV or less whose ends decided 0 and 1.
A search that can't bracket between -340 and +680 uV prints no threshold. The deck takes qcore from the
netlist that signoff extracts in the same run and exits non-zero where that core is missing or carries
no wiring capacitance. It runs at reltol 1e-3 except from 775 to 900 ns of each period, around the
decision, repeats a run that stops early at the project's settings, and adds 1 pA/V from every node to
ground, with which its operating point converges in every mismatch sample.

The convert bench's jot pattern comes from `enaquil/pattern.py`, which writes `benches/convert_jot.inc`;
`enaquil/convert_check.py` reads DOUT in the middle of each window and writes each jot's CDS result
(Chs - Chr at the CTIA input) to `cds.txt` in the run folder. The whole-channel benches write their deck
from the bench file in `benches/` with the header and netlist that signoff hands over, and run it with
the trapezoidal rule, damped with xmu=0.4, and a step ceiling of 10 ns. Convert and powerup run at
reltol 1e-3 except from 775 to 900 ns of each period, where they switch to reltol 1e-4 and gear; power
runs at the reference settings, reltol 1e-4 with gear from 775 to 900 ns. A run that stops early is
repeated at the reference settings, as the threshold bench's is, and one that stops there too is
repeated with gear throughout; the figures then come from the run that went through alone
(`ENAQUIL_WHOLE_CHANNEL_SIM=fast|reference|gear` picks the settings by hand). The column benches
(`enaquil/column_bench.py`) run gear throughout, at reltol 1e-3 outside 775 to 900 ns in their fast
settings and at 1e-4 in their reference ones, to which a stopped run falls back, and draw every
power-up ramp with a corner every 0.5 ns. The settings and what they were checked against are in
`doc/design_notes.md`.

The `jot_source` bench (`benches/jot_source.sp`) runs the CTIA and both banks on zero-electron jots
whose reset level moves by up to 150 mV through the source of an in-pixel follower on a column line
(30 kohm, 0.5 pF), and prints the largest change of the CDS result per mV of move.

The wall time of each bench's runs in the CI run of commit b13961d, summed (from each run's command
and log files in the run folder). Each run is one single-threaded job and at most eight ran at a time on
eight cores, but they slowed each other down: the sums below come to about 14 % more than the run's
user time.

| Bench | Runs | Sum of wall times (s) | Longest run (s) |
| --- | --- | --- | --- |
| threshold | 68 | 2357 | 53 |
| convert | 5 | 2187 | 483 |
| column | 4 | 1228 | 478 |
| power | 6 | 596 | 109 |
| flow | 1 | 301 | 301 |
| column_threshold | 1 | 290 | 290 |
| model | 4 | 248 | 68 |
| powerup | 4 | 233 | 61 |
| column_startup | 8 | 139 | 29 |
| settle | 4 | 102 | 28 |
| column_group | 1 | 97 | 97 |
| startup | 8 | 72 | 19 |
| residue | 4 | 69 | 20 |
| gain | 4 | 51 | 14 |
| jot_source | 4 | 51 | 13 |
| noise | 4 | 30 | 9 |
| stability | 4 | 11 | 3 |
| sequencer, reset | 2 | 2 | 2 |
| the five faults of the channel (cs_eleven_units 667, dout_stuck_high 514, threshold_pins_crossed 480, far_slot_double 372, sequencer_dout_early 7) | 22 | 2040 | 244 |
| qcore (its own configuration, with its fault) | 7 | 137 | 22 |

The whole CI run took 26.1 minutes of wall time and 149.2 minutes of CPU (user time of the run), within
the 170 allowed but against an aim of 100, which comes to about 75 minutes on two cores. The run before
the column (commit 2e25e30) took 160.8 CPU minutes. The column's benches and its fault added about
2100 s of wall time; the convert deck at the decision-window tolerance (qualified in the design notes)
took its sum from 4044 to 2187 s, and its longest run from 890 to 483 s. No run took 10 minutes; the
longest were convert at fast_hot and the column at slow_cold, where the fast run stopped and was
repeated at the reference settings. This stands in `signoff/pending` against the aim.

## Mismatch and crossings

`make mismatch` ran on the circuits of commit 05236a5 with the extracted core and fixed seeds. The
bias split into the column bias and the channel's own bias diodes, and the filter on each quantizer's
threshold pins, came later, and `make mismatch` was not run again on them; the CI run's 30 samples are
in the results table above.

| Run | Samples | Result | Against |
| --- | --- | --- | --- |
| Threshold at slow_cold, CTIA input | 200 | sigma 49.8 uV, mean 161.5 uV, all 200 within 0 to 340 uV (20.5 to 278.5 uV) | the plan's 65 uV; the specification's 80 uV and, for the stretch row, 50 uV |
| One preamp 1 pair alone (two halves of 64 um x 1 um a side), tt | 200 | offset sigma 316 uV | 275 uV from the kit's 2.2 mV um per device |

The mean is that of the 200 thresholds that the same run printed. The pair's spread is 15 % above what
the per-device coefficient alone gives, which puts the whole device mismatch of the kit (threshold,
length and current factor together) at about 2.5 mV um for this size. One threshold sample of the 200
stopped at reltol 1e-3 and was measured by the bench's repeat at the reference settings.

`make dlogh` spreads the model's threshold by this run's sigma for the array curves of the datasheet,
and `make datasheet` draws its histogram.

`make crossings`, run on the circuits of commit 05236a5, took each block's shortest bench to the six
crossings of supply, temperature and process that the locked corners leave out. Every row was met there
after the mode switches were widened; `doc/crossings.md` has the table. It was not run again on the
column's bias and threshold-pin filter.

## Documents

- `doc/datasheet.md`: the channel as a product, with its pins, timing, characteristics over the
  corners, threshold, bit density and test mode.
- `doc/sequencer.md`: the test sequencer, its benches and its flow.
- `doc/design_review.rst`: the reviews of the plan and of the first cut, each finding with its fix and
  the run that covers it.
- `doc/design_notes.md`: the design failures met on the way, each with its cause and fix, and the
  simulation settings with their before and after CPU times.
- `doc/attempts/`: the recorded attempts at rows that were missed.
- `doc/crossings.md`: each block's shortest bench at the crossings of the ranges.

The design follows the single-bit quanta image sensor readout with a CTIA ahead of the 1-bit quantizer
(Section 3, the readout chain, the CDS block and the 1-bit quantizer; Section 4, the common-mode
argument), and the noise of correlated double sampling as in "A 1280 x 1024 Backside Illuminated CMOS
Image Sensor with 0.75e- noise, 25fps and 120mW Power Consumption" (the analog signal path).
