* Quantizer preamplifier 2 with the threshold pair

.subckt preamp2 VDD VSS INP INN THP THN OUTP OUTN VBPRE

* tails
xtailm tailm VBPRE VDD VDD sg13_lv_pmos w=2u l=2u m=3       ; 3 units, 7.5 uA
xtaila taila VBPRE VDD VDD sg13_lv_pmos w=2u l=2u m=3       ; equal to the main tail, so gm,aux = gm,main

* main pair, halves
xinp1 OUTN INP tailm tailm sg13_lv_pmos w=48u l=1u ng=6     ; 96 um2 a side, both pairs under 14 uV over A1
xinp2 OUTN INP tailm tailm sg13_lv_pmos w=48u l=1u ng=6     ; other half
xinn1 OUTP INN tailm tailm sg13_lv_pmos w=48u l=1u ng=6     ; 96 um2 a side, both pairs under 14 uV over A1
xinn2 OUTP INN tailm tailm sg13_lv_pmos w=48u l=1u ng=6     ; other half

* threshold pair, crossed so that THP - THN subtracts
xthp1 OUTP THP taila taila sg13_lv_pmos w=48u l=1u ng=6     ; copy of the main pair
xthp2 OUTP THP taila taila sg13_lv_pmos w=48u l=1u ng=6     ; other half
xthn1 OUTN THN taila taila sg13_lv_pmos w=48u l=1u ng=6     ; copy of the main pair
xthn2 OUTN THN taila taila sg13_lv_pmos w=48u l=1u ng=6     ; other half

* loads
* Both pairs' current flows in the loads, so A2 is held near 3.5 to keep the main and
* threshold pairs out of triode at fast_hot, where Vsg is lowest and I R highest.
xloadn OUTN VSS VSS rppd w=2u l=264u                         ; A2 about 3.5, twice the width to match
xloadp OUTP VSS VSS rppd w=2u l=264u                         ; A2 about 3.5, twice the width to match

.ends preamp2
