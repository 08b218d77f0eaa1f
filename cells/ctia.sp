* Capacitive transimpedance amplifier, gain Cs/Cf = 10

.subckt ctia VDD VSS JOT VREF VINJH VINJL RST RSTB INJ INJB ISTEP ISTEPB OUT VBP VBPC VBN VBNC

xota VDD VSS VREF X OUT VBP VBPC VBN VBNC ctia_ota

* Capacitors from one 100 fF unit, so the perimeter term cancels in the ratio.
* Top plates face the summing node and bottom plates the driven nodes.
xcf X OUT cap_cmim w=8.11u l=8.11u ; one unit
xcs cs_inner JOT cap_cmim w=8.11u l=8.11u m=10 ; 10 units, jot straight to the bottom plate
xcinj cinj_inner cinj_outer cap_cmim w=8.11u l=8.11u m=10 ; equal to Cs

* Gate level for the switches that stay on at X while it integrates. Thin-oxide
* NMOS gates at VDD leak hundreds of pA into X at fast_hot, which Cf integrates
* into a threshold shift. Their gates are driven from von, a switch threshold plus
* some overdrive above VREF, which clips near VDD in the slow corners.
xvon_src von VBP VDD VDD sg13_lv_pmos w=1u l=0.5u ; a fifth of a tail unit, 0.5 uA
xvon_diode von von VREF VSS sg13_lv_nmos w=0.15u l=12u ; switch replica with its source at VREF, long for the overdrive
cwire_von von VSS 10f

* reset
xrst X RST OUT VSS sg13_lv_nmos w=3u l=0.13u ; about 0.85 kohm at 1.08 V and slow, cold
xrst_dummy X dummy_gate X VSS sg13_lv_nmos w=1.5u l=0.13u ; half size, takes back the charge on X
xdummy_buf1_p dummy_gate_b RSTB von von sg13_lv_pmos w=0.5u l=0.13u
xdummy_buf1_n dummy_gate_b RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdummy_buf2_p dummy_gate dummy_gate_b von von sg13_lv_pmos w=0.5u l=0.13u
xdummy_buf2_n dummy_gate dummy_gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Mode switches at the summing node. Each capacitor has a series switch to X and
* a park switch to VREF, so the idle capacitor never floats.
xmode_cs X mode_cs_gate cs_inner VSS sg13_lv_nmos w=4u l=0.13u ; below 1 kohm at 1.08 V and slow, cold, and no wider for gate leakage
xpark_cs cs_inner INJ VREF VSS sg13_lv_nmos w=1u l=0.13u
xmode_inj X mode_inj_gate cinj_inner VSS sg13_lv_nmos w=4u l=0.13u
xpark_inj cinj_inner INJB VREF VSS sg13_lv_nmos w=1u l=0.13u

* mode switch drivers on von
xdrive_cs_p mode_cs_gate INJ von von sg13_lv_pmos w=0.5u l=0.13u
xdrive_cs_n mode_cs_gate INJ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdrive_inj_p mode_inj_gate INJB von von sg13_lv_pmos w=0.5u l=0.13u
xdrive_inj_n mode_inj_gate INJB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* injection plate, VINJH in reset and VINJL after the step
xplate_high cinj_outer ISTEPB VINJH VSS sg13_lv_nmos w=2u l=0.13u
xplate_low cinj_outer ISTEP VINJL VSS sg13_lv_nmos w=2u l=0.13u

* estimated wire loads
cwire_x X VSS 20f
cwire_out OUT VSS 30f
cwire_cinj cinj_outer VSS 15f

.ends ctia
