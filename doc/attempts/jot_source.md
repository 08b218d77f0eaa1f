# Jot source row attempts

The own row `jot_source` asks that the CDS result move by at most 0.1 uV per mV of the jot's reset-level
move, at every corner, for moves of up to 150 mV through the source of an in-pixel follower on a column
line (30 kohm, 0.5 pF). The bench is `benches/jot_source.sp`. At the start the prototype of that deck
(bank A every period, zero-electron jots with moves of +150 and -150 mV, schematic) gave 2.45 uV/mV at tt,
4.19 at slow_cold, 5.39 at slow_hot and 1.79 at fast_hot, against 0.01 uV/mV for the convert bench's own
source (10 kohm, 200 fF).

## Cause

The reset-level move reaches the summing node through Cs, so the source must deliver (Cs + Cjot) times
the move, and its time constant is R (Cs + Cjot), about 45 ns at tt and 50 ns at slow_cold for 30 kohm,
not the 15 ns that R Cjot alone suggests. This is why the resistance matters more than the line
capacitance: Cs is the larger capacitor. The move starts at 50 ns, and when RST opens at 160 ns about
11 % of it is still on its way (16.5 mV of a 150 mV move at slow_cold). From then on that remainder is
integrated onto Cf, so the CTIA output follows it ten times larger, through the amplifying loop, whose
closed-loop time constant is 45 to 67 ns (the settle bench's 50 mV step settles with 44 ns at tt and
56 ns at slow_cold). Two similar time constants in cascade leave a tail of (1 + t/tau) exp(-t/tau)
rather than exp(-t/tau), and 300 ns after RST opens, when SHR opens, that is 2 % of the remainder, about
0.3 mV at the CTIA input. Chs catches the rest of it at 940 ns. A +150 mV move also takes the OTA output
down to 0.17 V for a while, where its NMOS cascode leaves saturation, which is why the negative moves
read larger. Waveforms of the summing node show it: X sits 1.6 mV below its hold level 140 ns after RST
opens, tracking the jot's remaining settling mV for mV.

The floor is the source's own settling. With the OTA replaced by an ideal amplifier (a gain of 3000 with
no pole, in a scratch deck only) the same deck gave 0.12 uV/mV at tt and 0.22 to 0.32 uV/mV at slow_cold:
exp(-410 ns / tau) is 1.1e-4 for tau = 45 ns and 2.5e-4 for tau = 50 ns. So with the jot's reset at
50 ns and SHR opening at 460 ns, no amplifier meets 0.1 uV/mV at tt, slow_cold or slow_hot with this
source, whatever its speed. Only a smaller Cs (the specification fixes 1 pF), a later SHR (the jot's
step comes at 480 ns) or an earlier jot reset would move the floor.

## Attempt 1: input pair at the minimum length

The OTA's input pair went from 40 um x 0.2 um to 64 um x 0.13 um (the same gate area, so the same gate
leakage at the summing node), for more gm at the same current. The prototype deck gave 1.91 uV/mV at
tt, 3.23 at slow_cold, 4.21 at slow_hot and 1.47 at fast_hot, about 22 % better. The noise bench at
fast_hot rose from 76.4 to 82.5 uV against the 85 uV row, from the short devices' 1/f noise. Not kept.

## Attempt 2: lighter output load

Attempt 1 with the OTA's output load at 0.3 pF in place of 0.5 pF, so the amplifying loop is faster:
1.60 uV/mV at tt, 2.82 at slow_cold, 3.56 at slow_hot and 1.21 at fast_hot. The noise bench at fast_hot
gave 85.7 uV, which fails the noise row, because the load limits the band that the hold capacitors
sample. Not kept.

## Attempt 3: more OTA current

The OTA tail at 28 units in place of 20 and the folding sinks at 16 units in place of 12, for about
20 uA more (24 uW): 2.98 uV/mV at slow_cold. The channel's power (157 uW with the column bias) would
then be close to the 180 uW row, and the gain is small, since the source's own time constant is left.
Not kept.

A longer reset was also tried in scratch decks: RST to 260 ns gave 1.60 uV/mV at slow_cold, and RST to
340 ns 0.84 uV/mV, but SHR then opens only 200 or 120 ns after RST, and the zero-electron result moved by
3 to 15 uV, which breaks the CDS residue row (3 uV) that finding 1 of the design review set.

## Result

The row stays unmet and is listed in `signoff/pending` with the figures of the CI run. The channel holds
the convert bench's source, and the datasheet states the largest source at which the row is met.
