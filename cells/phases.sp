* Enaquil phase decode and switch drivers

.subckt phases VDD VSS RST SHR SHS BANK CLR STROBE INJ ISTEP RSTD RSTB SHRA SHSA SHRB SHSB RDA RDB CLRD STROBED INJD INJB ISTEPD ISTEPB

* bank decode
* BANK only changes while CLR is high and SHR and SHS are low, so the gates below never glitch.
xbank_n bank_n BANK VDD VSS sg13g2_inv_1
xshra SHRA SHR BANK VDD VSS sg13g2_and2_1
xshsa SHSA SHS BANK VDD VSS sg13g2_and2_1
xshrb SHRB SHR bank_n VDD VSS sg13g2_and2_1
xshsb SHSB SHS bank_n VDD VSS sg13g2_and2_1

* read enable
* The read switches wait for CLRD to fall, so a bank never meets a quantizer input that is still being cleared.
xread read_enable CLR CLRD VDD VSS sg13g2_nor2_1
xrda RDA read_enable bank_n VDD VSS sg13g2_and2_1
xrdb RDB read_enable BANK VDD VSS sg13g2_and2_1

* reset switch and its dummy
* RSTD comes through two inv_1 and RSTB through one. Both end in the same small inverter, which keeps the
* skew near 25 ps at tt, about half of what a buf_2 against an inv_1 gives.
xrst_n rst_n RST VDD VSS sg13g2_inv_1
xrstd RSTD rst_n VDD VSS sg13g2_inv_1
xrstb RSTB RST VDD VSS sg13g2_inv_1

* quantizer clocks
xclrd CLRD CLR VDD VSS sg13g2_buf_2
xstrobed STROBED STROBE VDD VSS sg13g2_buf_2

* test mode pairs, built like the reset pair
xinj_n inj_n INJ VDD VSS sg13g2_inv_1
xinjd INJD inj_n VDD VSS sg13g2_inv_1
xinjb INJB INJ VDD VSS sg13g2_inv_1
xistep_n istep_n ISTEP VDD VSS sg13g2_inv_1
xistepd ISTEPD istep_n VDD VSS sg13g2_inv_1
xistepb ISTEPB ISTEP VDD VSS sg13g2_inv_1

* estimated wire loads, about 50 um of route each
cw_rstd RSTD VSS 5f
cw_rstb RSTB VSS 5f
cw_shra SHRA VSS 5f
cw_shsa SHSA VSS 5f
cw_shrb SHRB VSS 5f
cw_shsb SHSB VSS 5f
cw_rda RDA VSS 5f
cw_rdb RDB VSS 5f
cw_clrd CLRD VSS 5f
cw_strobed STROBED VSS 5f
cw_injd INJD VSS 5f
cw_injb INJB VSS 5f
cw_istepd ISTEPD VSS 5f
cw_istepb ISTEPB VSS 5f

.ends
