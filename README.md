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
VINJH,VINJL --[plate sw, ISTEP]--Cinj--[mode T-sw, INJ]--+
                                                          |  +--Cf--[rst sw, RST]--+
JOT --------------------------------Cs--[mode T-sw, !INJ]-+--+-(-)                  |
                                                        X       OTA ---- CTIA_OUT --+--[bank A]--+--[pre1]--[pre2]--[StrongARM]--[latch, FF]-- DOUT
VREF ---------------------------------------------------------(+)                   +--[bank B]--+            |
                                                                                  SHR SHS BANK CLR      VTHP,VTHN            STROBE
IBIAS --[bias: OTA mirrors, constant-gm cell for pre1 and pre2]
```

## Results

RESULTS_TABLE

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
| ctia | `cells/ctia.sp` | OTA, Cs, Cinj and Cf from one 100 fF cap_cmim unit, reset switch with half-size dummy, NMOS mode T-switches at the summing node, NMOS plate switches |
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

CPU_TABLE

## Documents

- `doc/design_review.rst`: the review of the plan, each finding with its fix and the run that covers it.
- `doc/design_notes.md`: the design failures met on the way, each with its cause and fix.
- `doc/attempts/`: the recorded attempts at rows that were missed.

The design follows the single-bit quanta image sensor readout with a CTIA ahead of the 1-bit quantizer
(Section 3, the readout chain, the CDS block and the 1-bit quantizer; Section 4, the common-mode
argument), and the noise of correlated double sampling as in "A 1280 x 1024 Backside Illuminated CMOS
Image Sensor with 0.75e- noise, 25fps and 120mW Power Consumption" (the analog signal path).
