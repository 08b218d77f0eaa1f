* Enaquil readout channel: the column's cell on a column bias of its own

.subckt enaquil VDD VSS IBIAS JOT VREF VINJH VINJL VTHP VTHN RST SHR SHS BANK CLR STROBE INJ ISTEP DOUT

* bias block with one output slot
xcolumn VDD VSS IBIAS srcg srcc sinkg sinkc column_bias
xslot VDD VSS srcg srcc sinkg sinkc iref ipre bias_slot units=1

* the channel
xchannel VDD VSS iref ipre JOT VREF VINJH VINJL VTHP VTHN RST SHR SHS BANK CLR STROBE INJ ISTEP DOUT channel

* estimated wire loads from the slot to the channel
cw_iref iref VSS 20f
cw_ipre ipre VSS 20f

.ends enaquil
