* Enaquil channel, the cell that a column repeats

.subckt channel VDD VSS IREF IPRE JOT VREF VINJH VINJL VTHP VTHN RST SHR SHS BANK CLR STROBE INJ ISTEP DOUT

* own bias levels, rebuilt from the column's two currents on this channel's rails
xbias VDD VSS IREF IPRE vbp vbpc vbn vbnc vbpre channel_bias

* phase decode and switch drivers
xphases VDD VSS RST SHR SHS BANK CLR STROBE INJ ISTEP
+ rstd rstb shra shsa shrb shsb rda rdb clrd strobed injd injb istepd istepb phases

* signal path
xctia VDD VSS JOT VREF VINJH VINJL clrd rstd rstb injd injb istepd istepb ctia_out vbp vbpc vbn vbnc ctia
xbank VDD VSS ctia_out shra shsa shrb shsb rda rdb read_p read_n cds_bank
xquantizer VDD VSS read_p read_n VREF clrd strobed VTHP VTHN vbpre DOUT quantizer

* estimated wire loads of the timing bus stubs
cw_rst RST VSS 20f
cw_shr SHR VSS 20f
cw_shs SHS VSS 20f
cw_bank BANK VSS 20f
cw_clr CLR VSS 20f
cw_strobe STROBE VSS 20f
cw_inj INJ VSS 20f
cw_istep ISTEP VSS 20f

* estimated wire loads between blocks
cw_ctia_out ctia_out VSS 15f
cw_read_p read_p VSS 10f
cw_read_n read_n VSS 10f
cw_vbpre vbpre VSS 20f

.ends channel
