* Column bias: IBIAS reference, constant-gm core and the gate lines of the output slots

.subckt column_bias VDD VSS IBIAS SRCG SRCC SINKG SINKC

* IBIAS reference
* The cascode shares the mirror's gate. That works because the mirror's Vgs is well above the
* cascode's, which leaves the mirror about 0.3 V of Vds with IBIAS near 0.5 V.
xin_cas IBIAS IBIAS in_mid VSS sg13_lv_nmos w=16u l=2u m=4 ; wide, weak inversion for a low Vgs
xin in_mid IBIAS VSS VSS sg13_lv_nmos w=1u l=12u m=4 ; four units of 1.25 uA, narrow and long for a high Vgs and low DIBL

* turn to the supply side
xturn_cas SRCC IBIAS turn_mid VSS sg13_lv_nmos w=16u l=2u ; one unit, 1.25 uA
xturn turn_mid IBIAS VSS VSS sg13_lv_nmos w=1u l=12u

* Reference hold. Each STROBE of a column kicks the slots' outputs, and through the turn cascode the
* kick reached IBIAS, a node of gates alone on the pin's current source, where the transient stopped.
xhold_ibias IBIAS VSS cap_cmim w=36.5u l=36.5u ; 2 pF, about 0.2 us at 5 uA

* Source reference. The resistor drop puts the cascode gate below the mirror gate, which leaves
* the turn above enough room at 1.08 V, where two stacked PMOS diodes would not.
xsrc_ref src_mid SRCG VDD VDD sg13_lv_pmos w=4u l=1u ; one unit, half a slot
xsrc_ref_cas SRCG SRCC src_mid src_mid sg13_lv_pmos w=8u l=1u ; own well, low Vsg
xsrc_r SRCG SRCC VSS rppd w=0.5u l=230u ; about 120 kohm, 0.15 V at 1.25 uA

* constant-gm core in weak inversion, wells tied to sources so that I = n Ut ln(8) / Rb
xcg_a cg_gate cg_gate VDD VDD sg13_lv_pmos w=5u l=0.5u m=10 ; W/L 100 keeps 2.5 uA in weak inversion
xcg_b SINKC cg_gate cg_src cg_src sg13_lv_pmos w=5u l=0.5u m=80 ; K = 8
xcg_rb VDD cg_src VSS rppd w=1u l=106u ; Rb about 28 kohm for 2.5 uA, drawn like the preamp loads
xcg_na cg_na SINKG VSS VSS sg13_lv_nmos w=2u l=2u
xcg_nb SINKG SINKG VSS VSS sg13_lv_nmos w=2u l=2u

* NMOS cascodes, so that every sink slot sits at the diode's Vds whatever the supply
xcg_nc SINKC SINKC SINKG VSS sg13_lv_nmos w=4u l=1u ; stacked diode, the cascode gate level
xcg_nac cg_gate SINKC cg_na VSS sg13_lv_nmos w=4u l=1u

* start-up, off once the core conducts
xsu_pull su_kick VSS VDD VDD sg13_lv_pmos w=0.15u l=60u ; weak pull-up, about 0.1 uA standing current
xsu_sense su_kick SINKG VSS VSS sg13_lv_nmos w=2u l=2u
xsu_kick cg_gate su_kick VSS VSS sg13_lv_nmos w=0.5u l=1u

.ends column_bias

* Output slot, one channel's pair of copy mirrors (units=62 stands for 62 channels)
.subckt bias_slot VDD VSS SRCG SRCC SINKG SINKC IREF IPRE units=1

* IREF, sourced into the channel
xsrc src_mid SRCG VDD VDD sg13_lv_pmos w=4u l=1u m={2*units} ; twice the column reference, 2.5 uA
xsrc_cas IREF SRCC src_mid src_mid sg13_lv_pmos w=8u l=1u m={2*units}

* IPRE, pulled out of the channel
xsink sink_mid SINKG VSS VSS sg13_lv_nmos w=2u l=2u m={units} ; copy of the core's diode, 2.5 uA
xsink_cas IPRE SINKC sink_mid VSS sg13_lv_nmos w=4u l=1u m={units}

.ends bias_slot
