# Enaquil

Enaquil is a single-bit photon-counting readout channel for a quanta image sensor, in IHP SG13G2 at
1.2 V. It reads one jot per microsecond and answers one bit: 1 when the jot's reset-to-signal step is
larger than the threshold, nominally 170 uV at the CTIA input, which is half an electron for a jot of
340 uV/e-. A CTIA with a gain of 10 pins the quantizer's input common mode, so the jot's own reset
level never reaches the comparator. A ping-pong CDS bank lets the CTIA amplify one jot while the
quantizer decides on the previous one. The threshold is set by two pins on an auxiliary pair of the
second preamplifier, and a test mode injects a known step through a capacitor equal to the sampling
capacitor.

```
VINJH,VINJL --[plate sw, ISTEP]--Cinj--[mode sw, INJ]----+
                                                          |  +--Cf--[rst sw, RST]--+
JOT --------------------------------Cs--[mode sw, !INJ]---+--+-(-)                  |
                                                        X       OTA ---- CTIA_OUT --+--[bank A]--+--[pre1]--[pre2]--[StrongARM]--[latch, FF]-- DOUT
VREF ---------------------------------------------------------(+)                   +--[bank B]--+            |
                                                                                  SHR SHS BANK CLR      VTHP,VTHN            STROBE
IBIAS --[bias: OTA mirrors, constant-gm cell for pre1 and pre2]
```

## Results

All figures are schematic and come from the sign-off run `signoff run signoff/enaquil.toml` of commit
030186b in a fresh clone, as CI runs it (`.ci/run`, 2026-12-20), and a second such run of commit
ef4bb39 gave the same figures and the same verdict. The verdict was SIGNOFF OPEN: every
row that was run is met except the stretch row for threshold sigma, and the rows of the parts not
built yet stand in `signoff/pending`. Worst means the worst corner of the four (tt, slow_cold,
slow_hot, fast_hot) unless the row names fewer.

| Row | Limit | Worst | Where | Range over the corners |
| --- | --- | --- | --- | --- |
| Correct conversions, 100 jots of 0, 1 and 2 e-, typical | 100 of 100 | 100 | tt | |
| Correct conversions, every corner | 100 of 100 | 100 | all | 100 to 100 |
| Correct conversions at 1.0 V (stretch) | 100 of 100 | 100 | slow_cold, 1.0 V | |
| Threshold sigma at the CTIA input, 30 mismatch samples | at most 80 uV | 57.5 uV | slow_cold | |
| Threshold sigma (stretch) | at most 50 uV | 57.5 uV, missed | slow_cold | |
| Share of samples with threshold in 0 to 340 uV | at least 0.9 | 1 | slow_cold, slow_hot | |
| Gain through the test-mode injection | 9.7 to 10.3 | 9.913 | fast_hot | 9.913 to 9.960 |
| CTIA settling error 450 ns after the step | at most 0.5 % | 0.109 % | slow_hot | 0.014 to 0.109 % |
| Phase margin, worse of reset and amplifying loop | at least 55 deg | 65.1 deg | fast_hot | 65.1 to 82.4 deg |
| Input-referred noise at 85 C, .noise plus kT/C estimate | at most 85 uV | 76.4 uV | fast_hot | 71.9 to 76.4 uV |
| Average power at 1 MS/s | at most 180 uW | 145.6 uW | tt | |
| Preamp bias settling after a supply ramp of 1 or 100 us | at most 5 us | 0 us | all | |
| Preamp bias after a ramp against the cell started on | 0.98 to 1.02 | 1.00 | all | |
| Nominal threshold at one pin setting (own row) | 153 to 187 uV | 156.7 and 183.3 uV | tt, fast_hot | 156.7 to 183.3 uV |
| Threshold search bracketed in both banks (own row) | 1 | 1 | all | |
| CDS residue with SHR 200 ns longer (own row) | at most 3 uV | 1.52 uV | fast_hot | 0.29 to 1.52 uV |
| Wrong conversions after power-up and flush (own row) | 0 | 0 | all | |
| OTA DC gain with the output at VREF (own row) | at least 56 dB | 68.3 dB | slow_hot | 68.3 to 72.2 dB |
| Summing-node mode switch on-resistance (own row) | at most 1 kohm | 871 ohm | slow_hot | 717 to 871 ohm |
| CTIA droop over 400 ns after a 50 mV step (own row) | at most 0.1 % | 0.0011 % | fast_hot | |
| Conversions with the injection pins at 0.20 and 0.35 V (own row) | 100 of 100 | 100 | fast_hot | |

The specification binds the threshold sigma and window rows on the extracted qcore, which is not drawn
yet, so the schematic figures above do not close them. The model agreement, the sequencer's bench
and reset test, and its flow are not measured yet, because those parts are not built. The noise figure is an estimate from `.noise` weighted by the CDS
transfer plus kT/C terms, since ngspice has no periodic noise analysis. The jot's 10 kohm source is
noiseless in the noise bench, because its noise belongs to the jot. Both planted faults were caught
in the same run.

![The channel at tt on ten jots](doc/channel_tt.png)

The plot above is written by `make demo` (`enaquil/demo.py`), which runs the power bench at tt on
the schematic: ten jots of 1, 0, 2, 0, 1, 2, 2, 0, 1 and 0 electrons after four flush periods. It
shows the jot, the CTIA output, the read bank's step at the quantizer input (about 2 mV per
electron after charge sharing) and DOUT, which follows each jot two periods later. It was made from
the circuits of commit 030186b.

## Running it

    make test                          # unit tests, then the whole sign-off (what CI runs)
    make demo                          # the channel at typical on ten jots, DOUT against the expected bits
    make sim BENCH=gain CORNER=tt      # one bench at one corner while designing

`make demo` prints each conversion and writes the waveforms to `build/demo.png`. CI runs `.ci/run`,
which installs the Python packages in `requirements.txt`, runs `make test` and prints
`signoff/pending`.

The project needs `signoff`, the sign-off command installed on the design machines, together with
ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT`. The last line of `signoff run` is its verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending` with its reason.

## Blocks

| Block | File | Contents |
| --- | --- | --- |
| ctia_ota | `cells/ctia_ota.sp` | single-ended folded cascode, PMOS input pair, regulated NMOS cascodes |
| ctia | `cells/ctia.sp` | OTA, Cs, Cinj and Cf from one 100 fF cap_cmim unit, reset switch with half-size dummy, NMOS mode switches at the summing node with park switches that hold the idle plate at VREF, NMOS plate switches |
| cds_bank | `cells/cds_bank.sp` | two pairs of 1.2 pF hold capacitors with sample and read switches |
| preamp1 | `cells/preamp1.sp` | PMOS pair in weak inversion on rppd loads, A1 about 6 |
| preamp2 | `cells/preamp2.sp` | PMOS main pair and equal threshold pair on shared rppd loads |
| strongarm | `cells/strongarm.sp` | StrongARM latch with PMOS inputs |
| qcore | `cells/qcore.sp` | preamp1, preamp2 and strongarm, the block to be drawn with common-centroid pairs; once drawn, the threshold deck takes its netlist extracted in the same run, with mismatch, and fails without it |
| quantizer | `cells/quantizer.sp` | qcore, input clear switches, SR latch, kit flip-flop |
| bias | `cells/bias.sp` | IBIAS mirrors and cascode levels for the OTA, constant-gm cell with start-up for the preamps |
| phases | `cells/phases.sp` | bank decode and switch drivers from kit standard cells |
| enaquil | `cells/enaquil.sp` | bias and one channel |

Not built yet, and listed in `signoff/pending`: the drawn qcore, the Python model, the test sequencer
and its flow, and the datasheet. The sequencer will take a level request and a tester-ready handshake,
discard the conversions that follow a level change, and count a jot's DOUT two periods after the jot,
because that is when its decision is valid.

The threshold referred to the CTIA input is

    Vth,in = (VTHP - VTHN) (gm,aux / gm,main) / (alpha A1 G)

with alpha = Ch / (Ch + Cq) the charge sharing of the hold capacitor onto the quantizer input, A1 the
gain of preamp 1 and G = 10. The preamps run on a constant-gm current whose rppd resistor is drawn
like their loads, so A1 is a resistor ratio and one pin setting holds over the corners. The benches
use VTHP - VTHN = 5.43 mV at a common mode of 0.30 V, VREF = 0.33 V and IBIAS = 5 uA.

## Benches

Every bench is a plain ngspice deck in `benches/` except `threshold`, which is a Python command bench
(`enaquil/threshold.py`) that runs two interleaved searches, one per bank, on the CTIA, both banks and
the quantizer. It probes 0 and 340 uV first, takes in_window from those probes, and then bisects inside
the bracket that they give, out to -340 and +680 uV. A search that can't bracket prints no threshold.
The convert bench's jot pattern comes from `enaquil/pattern.py`, which writes
`benches/convert_jot.inc`; `enaquil/convert_check.py` reads DOUT in the middle of each window.

The CPU time of each bench in the same run, as the sum of its runs' wall times, which equal their
CPU times because each run is one single-threaded ngspice job and eight ran at a time on eight cores:

| Bench | Runs | CPU (s) | Longest run (s) |
| --- | --- | --- | --- |
| convert | 7 | 7831 | 1218 |
| threshold | 64 | 7568 | 154 |
| powerup | 4 | 595 | 154 |
| power | 1 | 173 | 173 |
| settle | 4 | 103 | 27 |
| residue | 4 | 65 | 17 |
| startup | 8 | 64 | 13 |
| gain | 4 | 44 | 12 |
| stability | 4 | 17 | 6 |
| noise | 4 | 10 | 3 |

The two faults rerun the threshold bench at each corner (129 s of wall time). The whole CI run took
48 minutes of wall time and 281 minutes of CPU on eight cores (47 and 268 in the second run), so it misses the aim of 25 minutes,
and on two cores it would take about 140 minutes. The convert bench runs at about 10 s of CPU per
simulated microsecond and the threshold bench at about 5 s.

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/design_notes.md`: the design failures met on the way, each with its cause and fix.
- `doc/attempts/`: the recorded attempts at rows that were missed.

The design follows the single-bit quanta image sensor readout with a CTIA ahead of the 1-bit quantizer
(Section 3, the readout chain, the CDS block and the 1-bit quantizer; Section 4, the common-mode
argument), and the noise of correlated double sampling as in "A 1280 x 1024 Backside Illuminated CMOS
Image Sensor with 0.75e- noise, 25fps and 120mW Power Consumption" (the analog signal path).
