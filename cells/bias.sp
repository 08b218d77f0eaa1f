* Channel bias: the column bias with one slot, and the channel's own levels

.subckt bias VDD VSS IBIAS VBP VBPC VBN VBNC VBPRE

xcolumn VDD VSS IBIAS srcg srcc sinkg sinkc column_bias
xslot VDD VSS srcg srcc sinkg sinkc iref ipre bias_slot units=1
xchannel VDD VSS iref ipre VBP VBPC VBN VBNC VBPRE channel_bias

* estimated wire loads from the slot to the channel
cw_iref iref VSS 20f
cw_ipre ipre VSS 20f

.ends bias
