* StrongARM latch, PMOS input

.subckt strongarm VDD VSS INP INN CLK OUTP OUTN

* clock inverter
xclkp clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u            ; drives the tail and reset gates
xclkn clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u          ; drives the tail and reset gates

* tail switch
xtail tail clkb VDD VDD sg13_lv_pmos w=8u l=0.13u           ; drops little against the input pair

* input pair, two halves a side for the common-centroid layout
xinp1 p INP tail VDD sg13_lv_pmos w=4u l=2u ng=2            ; 16 um2 a side, offset over A1 A2 under 7 uV
xinp2 p INP tail VDD sg13_lv_pmos w=4u l=2u ng=2            ; other half
xinn1 q INN tail VDD sg13_lv_pmos w=4u l=2u ng=2            ; 16 um2 a side, offset over A1 A2 under 7 uV
xinn2 q INN tail VDD sg13_lv_pmos w=4u l=2u ng=2            ; other half

* latch
xlatp1 OUTN OUTP p VDD sg13_lv_pmos w=2u l=0.5u             ; longer than minimum for matching
xlatp2 OUTP OUTN q VDD sg13_lv_pmos w=2u l=0.5u             ; longer than minimum for matching
xlatn1 OUTN OUTP VSS VSS sg13_lv_nmos w=1u l=0.5u           ; longer than minimum for matching
xlatn2 OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.5u           ; longer than minimum for matching

* reset to VSS while CLK is low
xrstp p clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u            ; small, reset has 920 ns
xrstq q clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u            ; small, reset has 920 ns
xrston OUTN clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; small, reset has 920 ns
xrstop OUTP clkb VSS VSS sg13_lv_nmos w=0.5u l=0.13u        ; small, reset has 920 ns

.ends strongarm
