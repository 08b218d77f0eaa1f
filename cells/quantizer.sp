* Quantizer: clear switches, core, decision latch and output register

.subckt quantizer VDD VSS INP INN VREF CLR STROBE VTHP VTHN VBPRE DOUT

* input clear
xclrp INP CLR VREF VSS sg13_lv_nmos w=1u l=0.13u            ; clears Cq in 3.5 ns at slow_cold, limit 10 ns
xclrn INN CLR VREF VSS sg13_lv_nmos w=1u l=0.13u            ; clears Cq in 3.5 ns at slow_cold, limit 10 ns

xcore VDD VSS INP INN VTHP VTHN STROBE decp decn VBPRE qcore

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
