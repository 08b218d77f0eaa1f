* Enaquil channel on its pins, driven as on the chip
* The deck provides the supply source on vdd_src, the jot source on jot_src and the INJ and ISTEP
* drivers.

.include cells/ctia.sp
.include cells/qcore.sp
.include cells/quantizer.sp
.include cells/channel.sp
.include cells/enaquil.sp

* analog pins
vvref vref_src 0 {vref_pin}
rvref vref_src vref {ranalog}
vvinjh vinjh_src 0 {vinjh_pin}
rvinjh vinjh_src vinjh {ranalog}
vvinjl vinjl_src 0 {vinjl_pin}
rvinjl vinjl_src vinjl {ranalog}
vvthp vthp_src 0 {vthcm_pin + vthdiff_pin/2}
rvthp vthp_src vthp {ranalog}
vvthn vthn_src 0 {vthcm_pin - vthdiff_pin/2}
rvthn vthn_src vthn {ranalog}

* supply and bias current pin
rsupply vdd_src vdd 0.5
iibias vdd ibias {ibias_pin}

* jot model
rjot jot_src jot {jot_rs}
cjot jot 0 {jot_c}

xenaquil vdd 0 ibias jot vref vinjh vinjl vthp vthn rst shr shs bank clr strobe inj istep dout enaquil

* DOUT load: a logic input and its wire
xdout_load dout_b dout vdd 0 sg13g2_inv_1
cdout dout 0 10f
