* Channel bias, OTA mirrors and constant-gm cell

.subckt bias VDD VSS IBIAS VBP VBPC VBN VBNC VBPRE

* reference, two sink units under a cascode
xref_cas IBIAS vbnc_gate ref_mid VSS sg13_lv_nmos w=10u l=0.5u ; OTA cascode density at 5 uA
xref ref_mid VBN VSS VSS sg13_lv_nmos w=4u l=1u m=2 ; OTA sink unit
xfilt IBIAS VBN VSS rppd w=0.5u l=20u ; about 10 kohm, filters the sink gates

* tail gate
xdbp VBP VBP VDD VDD sg13_lv_pmos w=5u l=0.5u ; one tail unit
xnbp_cas VBP vbnc_gate nbp_mid VSS sg13_lv_nmos w=5u l=0.5u
xnbp nbp_mid VBN VSS VSS sg13_lv_nmos w=4u l=1u ; one sink unit, 2.5 uA

* load cascode gate
xdbpc VBPC VBPC VDD VDD sg13_lv_pmos w=0.5u l=8u ; long diode leaves the loads about 0.3 V
xnbpc VBPC VBN VSS VSS sg13_lv_nmos w=2u l=1u ; half a sink unit, 1.25 uA

* constant-gm core in weak inversion, wells tied to sources so that I = n Ut ln(8) / Rb
xcg_a cg_gate cg_gate VDD VDD sg13_lv_pmos w=5u l=0.5u m=10 ; W/L 100 keeps 2.5 uA in weak inversion
xcg_b cg_cas cg_gate cg_src cg_src sg13_lv_pmos w=5u l=0.5u m=80 ; K = 8
xcg_rb VDD cg_src VSS rppd w=1u l=106u ; Rb about 28 kohm for 2.5 uA, drawn like the preamp loads
xcg_na cg_na cg_nb VSS VSS sg13_lv_nmos w=2u l=2u
xcg_nb cg_nb cg_nb VSS VSS sg13_lv_nmos w=2u l=2u

* NMOS cascodes, so that every mirror output sits at the diode's Vds whatever the supply
xcg_nc cg_cas cg_cas cg_nb VSS sg13_lv_nmos w=4u l=1u ; stacked diode, the cascode gate level
xcg_nac cg_gate cg_cas cg_na VSS sg13_lv_nmos w=4u l=1u

* start-up, off once the core conducts
xsu_pull su_kick VSS VDD VDD sg13_lv_pmos w=0.15u l=60u ; weak pull-up, about 0.1 uA standing current
xsu_sense su_kick cg_nb VSS VSS sg13_lv_nmos w=2u l=2u
xsu_kick cg_gate su_kick VSS VSS sg13_lv_nmos w=0.5u l=1u

* preamp reference, one unit device as diode
xpre_n pre_mid cg_nb VSS VSS sg13_lv_nmos w=2u l=2u ; 2.5 uA
xpre_nc VBPRE cg_cas pre_mid VSS sg13_lv_nmos w=4u l=1u
xpre_d VBPRE VBPRE VDD VDD sg13_lv_pmos w=2u l=2u ; the preamp unit device

* Fold node level for the cascode regulators. A fifth of the current is PTAT from the
* core and the rest is IBIAS, so the level stays near 0.16 V from cold and slow
* resistors to hot and fast ones, where the sink Vdsat is highest.
xfl_p vbnc_gate VBPRE VDD VDD sg13_lv_pmos w=0.4u l=2u ; a fifth of a preamp unit, 0.5 uA
xfl_q vbnc_gate VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ; 0.8 tail unit, 2 uA
xfl_d vbnc_gate vbnc_gate VBNC VSS sg13_lv_nmos w=5u l=0.5u ; OTA cascode density, gate for the cascodes here
xfl_r VBNC VSS VSS rppd w=1u l=230u ; about 60 kohm

.ends bias
