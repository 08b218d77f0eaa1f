* Ping-pong CDS hold bank

.subckt cds_bank VDD VSS IN SHRA SHSA SHRB SHSB RDA RDB OUTP OUTN

* bank A
xsample_ra IN SHRA hold_ra VSS sg13_lv_nmos w=2u l=0.13u ; about 2 kohm, well inside the CTIA settling
xsample_sa IN SHSA hold_sa VSS sg13_lv_nmos w=2u l=0.13u ; same as the reset sample, so their charge cancels
xchr_a hold_ra VSS cap_cmim w=28.23u l=28.23u ; 1.2 pF
xchs_a hold_sa VSS cap_cmim w=28.23u l=28.23u ; 1.2 pF
xread_ra hold_ra RDA OUTN VSS sg13_lv_nmos w=1u l=0.13u ; about 4 kohm into the quantizer input
xread_sa hold_sa RDA OUTP VSS sg13_lv_nmos w=1u l=0.13u

* bank B
xsample_rb IN SHRB hold_rb VSS sg13_lv_nmos w=2u l=0.13u
xsample_sb IN SHSB hold_sb VSS sg13_lv_nmos w=2u l=0.13u
xchr_b hold_rb VSS cap_cmim w=28.23u l=28.23u
xchs_b hold_sb VSS cap_cmim w=28.23u l=28.23u
xread_rb hold_rb RDB OUTN VSS sg13_lv_nmos w=1u l=0.13u
xread_sb hold_sb RDB OUTP VSS sg13_lv_nmos w=1u l=0.13u

* estimated wire loads
cwire_in IN VSS 40f
cwire_outp OUTP VSS 20f
cwire_outn OUTN VSS 20f

.ends cds_bank
