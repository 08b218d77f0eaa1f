* Channel bias: the OTA and preamp gate levels rebuilt from the column's currents

.subckt channel_bias VDD VSS IREF IPRE VBP VBPC VBN VBNC VBPRE

* reference, one sink unit under a cascode
xref_cas IREF vbnc_gate ref_mid VSS sg13_lv_nmos w=7u l=0.5u ; reference near the sinks' Vds, 7 um as narrow devices run a higher threshold
xref ref_mid VBN VSS VSS sg13_lv_nmos w=4u l=1u ; one OTA sink unit at 2.5 uA
xfilt IREF VBN VSS rppd w=0.5u l=20u ; about 10 kohm, filters the sink gates

* tail gate
xdbp VBP VBP VDD VDD sg13_lv_pmos w=5u l=0.5u ; one tail unit
xnbp_cas VBP vbnc_gate nbp_mid VSS sg13_lv_nmos w=5u l=0.5u
xnbp nbp_mid VBN VSS VSS sg13_lv_nmos w=4u l=1u ; one sink unit, 2.5 uA

* load cascode gate
xdbpc VBPC VBPC VDD VDD sg13_lv_pmos w=0.5u l=8u ; long diode leaves the loads about 0.3 V
xnbpc VBPC VBN VSS VSS sg13_lv_nmos w=2u l=1u ; half a sink unit, 1.25 uA

* preamp reference, one unit device as diode
xpre_d IPRE IPRE VDD VDD sg13_lv_pmos w=2u l=2u ; the preamp unit device
xpre_filt IPRE VBPRE VSS rppd w=0.5u l=20u ; about 10 kohm, outside the diode loop, filters what the column line picks up

* Fold node level for the cascode regulators. A fifth of the current is PTAT from the
* core and the rest follows IREF, so the level stays near 0.16 V from cold and slow
* resistors to hot and fast ones, where the sink Vdsat is highest.
xfl_p vbnc_gate VBPRE VDD VDD sg13_lv_pmos w=0.4u l=2u ; a fifth of a preamp unit, 0.5 uA
xfl_q vbnc_gate VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ; 0.8 tail unit, 2 uA
xfl_d vbnc_gate vbnc_gate VBNC VSS sg13_lv_nmos w=5u l=0.5u ; OTA cascode density, gate for the cascodes here
xfl_r VBNC VSS VSS rppd w=1u l=230u ; about 60 kohm

.ends channel_bias
