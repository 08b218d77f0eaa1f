* Quantizer core: preamplifiers and StrongARM

.subckt qcore VDD VSS INP INN THP THN CLK OUTP OUTN VBPRE

xpre1 VDD VSS INP INN pre1p pre1n VBPRE preamp1
xpre2 VDD VSS pre1p pre1n THP THN pre2p pre2n VBPRE preamp2
xlatch VDD VSS pre2p pre2n CLK OUTP OUTN strongarm

.ends qcore
