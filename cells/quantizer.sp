* Quantizer: clear switches, core, decision latch and output register

.subckt quantizer VDD VSS INP INN VREF CLR STROBE VTHP VTHN VBPRE DOUT

* input clear
xclrp INP CLR VREF VSS sg13_lv_nmos w=1u l=0.13u            ; clears Cq in 3.5 ns at slow_cold, limit 10 ns
xclrn INN CLR VREF VSS sg13_lv_nmos w=1u l=0.13u            ; clears Cq in 3.5 ns at slow_cold, limit 10 ns

* Threshold pins through a local low-pass. In a column every StrongARM kicks its aux pair's gates
* through the drain overlap at the same instant, which lifted the shared VTHP and VTHN lines by 140 mV
* during the far channel's decision; each channel's kick now stays on its own capacitors. The hold also
* sets how the StrongARM's own kick acts on its decision: one channel's threshold at fast_hot and 1.32 V
* is 178.8 uV with no filter, 170.3 uV with 0.7 pF and 168.4 uV with 1 pF, while the column's runs
* stopped at slow_cold with less than 0.7 pF.
xthp_filter VTHP thp VSS rppd w=0.5u l=38u ; about 20 kohm
xthn_filter VTHN thn VSS rppd w=0.5u l=38u
xthp_hold thp VSS cap_cmim w=21.8u l=21.8u ; 0.7 pF
xthn_hold thn VSS cap_cmim w=21.8u l=21.8u

xcore VDD VSS INP INN thp thn STROBE decp decn VBPRE qcore

* decision latch
* The StrongARM outputs rest low, so both latch inputs are inactive between decisions.
xinvp setb decp VDD VSS sg13g2_inv_1
xinvn resetb decn VDD VSS sg13g2_inv_1
xnandq hold setb holdb VDD VSS sg13g2_nand2_1
xnandqb holdb resetb hold VDD VSS sg13g2_nand2_1

* output register, clocked on the fall of STROBE
xinvs strobeb STROBE VDD VSS sg13g2_inv_1
xreg DOUT doutb strobeb hold VDD VDD VSS sg13g2_dfrbp_1

.ends quantizer
