* Quantizer preamplifier 1

.subckt preamp1 VDD VSS INP INN OUTP OUTN VBPRE

* tail
xtail tail VBPRE VDD VDD sg13_lv_pmos w=2u l=2u m=6          ; 6 units, 15 uA

* input pair, two halves a side for the common-centroid layout
* W/L of 128 keeps the pair in weak inversion, so gm follows the constant-gm bias.
* Fingers stay at 8 um because the kit model gives a far higher |Vth| on very wide single fingers.
xinp1 OUTN INP tail tail sg13_lv_pmos w=64u l=1u ng=8       ; 128 um2 a side, about 45 uV at alpha 0.6
xinp2 OUTN INP tail tail sg13_lv_pmos w=64u l=1u ng=8       ; other half
xinn1 OUTP INN tail tail sg13_lv_pmos w=64u l=1u ng=8       ; 128 um2 a side, about 45 uV at alpha 0.6
xinn2 OUTP INN tail tail sg13_lv_pmos w=64u l=1u ng=8       ; other half

* neutralization
* The inputs float once CLR falls, so gate-drain charge from an output still settling from the
* last conversion would stay on them (about 1 % of the last step). Each input also drives a device
* of half the pair width with source and drain on the opposite output, which cancels the pair's
* differential Cgd.
xneup1 OUTP INP OUTP tail sg13_lv_pmos w=32u l=1u ng=4      ; two overlaps of half width equal one Cgd
xneup2 OUTP INP OUTP tail sg13_lv_pmos w=32u l=1u ng=4      ; other half
xneun1 OUTN INN OUTN tail sg13_lv_pmos w=32u l=1u ng=4      ; two overlaps of half width equal one Cgd
xneun2 OUTN INN OUTN tail sg13_lv_pmos w=32u l=1u ng=4      ; other half

* loads
xloadn OUTN VSS VSS rppd w=1u l=120u                         ; A1 = gm R about 6, drawn like the bias resistor
xloadp OUTP VSS VSS rppd w=1u l=120u                         ; A1 = gm R about 6, drawn like the bias resistor

.ends preamp1
