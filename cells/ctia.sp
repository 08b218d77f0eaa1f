* Capacitive transimpedance amplifier, gain Cs/Cf = 10

.subckt ctia VDD VSS JOT VREF VINJH VINJL CLR RST RSTB INJ INJB ISTEP ISTEPB OUT VBP VBPC VBN VBNC

xota VDD VSS vref_hold X OUT VBP VBPC VBN VBNC ctia_ota

* The OTA's positive input holds VREF on a capacitor of Cs + Cf from each CLR on. The gate leakage
* of the input pair then moves both inputs alike: what the summing node's device leaks onto Cf is
* cancelled by the positive input drifting on Cs + Cf, which the loop passes on with a gain of
* 1 + Cs/Cf. The switch opens inside RST, so its charge and kT/C settle in the reset loop and are
* common to both CDS samples.
xhold_switch vref_hold CLR VREF VSS sg13_lv_nmos w=1u l=1u ; long for a low off current, 1.5 tau inside CLR at slow_cold
xhold vref_hold VSS cap_cmim w=8.11u l=8.11u m=11 ; Cs + Cf

* Capacitors from one 100 fF unit, so the perimeter term cancels in the ratio.
* Top plates face the summing node and bottom plates the driven nodes.
xcf X OUT cap_cmim w=8.11u l=8.11u ; one unit
xcs cs_inner JOT cap_cmim w=8.11u l=8.11u m=10 ; 10 units, jot straight to the bottom plate
xcinj cinj_inner cinj_outer cap_cmim w=8.11u l=8.11u m=10 ; equal to Cs

* Gate level for the switches that stay on at X while it integrates. Thin-oxide
* NMOS gates at VDD leak hundreds of pA into X at fast_hot, which Cf integrates
* into a threshold shift, and the leakage falls about fourfold per 0.15 V of gate
* level. So von is a short-channel switch replica at a copy of VREF plus a
* resistor drop, which gives the switches a fixed overdrive and follows their
* threshold from fast_hot (about 0.9 V) to slow_cold (near VDD).
xvon_src von VBP VDD VDD sg13_lv_pmos w=4u l=0.5u ; 0.8 tail unit, 2 uA
xvon_r von von_mid VSS rppd w=0.5u l=170u ; about 90 kohm, 0.18 V of overdrive
xvon_diode von_mid von_mid vref_copy VSS sg13_lv_nmos w=1u l=0.13u ; switch length, so the threshold tracks
xvon_cap von VSS cap_cmim w=8.11u l=8.11u m=2 ; holds von through the driver edges
cwire_von von VSS 10f

* Copy of VREF for the replica's source, which keeps the replica current off the
* VREF pin that a column of channels shares. A fixed sink takes about 2 uA and a
* PMOS-input follower the difference, because the replica current runs from
* 1.5 uA at slow_cold (where the source above is clipped) to 2.1 uA at fast_hot.
* The sink is sized so that the copy sits a little below VREF at fast_hot, where
* the gate leakage into X grows with von.
xcopy_tail copy_tail VBP VDD VDD sg13_lv_pmos w=5u l=0.5u m=2 ; two tail units, 5 uA
xcopy_ref copy_mirror VREF copy_tail copy_tail sg13_lv_pmos w=8u l=1u
xcopy_out vref_copy vref_copy copy_tail copy_tail sg13_lv_pmos w=8u l=1u
xcopy_mirror_in copy_mirror copy_mirror VSS VSS sg13_lv_nmos w=2u l=2u
xcopy_mirror_out vref_copy copy_mirror VSS VSS sg13_lv_nmos w=2u l=2u
xcopy_sink vref_copy VBN VSS VSS sg13_lv_nmos w=3.2u l=1u ; 0.8 sink unit, about 2.1 uA at VREF

* reset
xrst X RST OUT VSS sg13_lv_nmos w=3u l=0.13u ; about 0.85 kohm at 1.08 V and slow, cold
xrst_dummy X dummy_gate X VSS sg13_lv_nmos w=1.75u l=0.13u ; a little over half size, since its gate only rises to von
xdummy_buf1_p dummy_gate_b RSTB von von sg13_lv_pmos w=0.5u l=0.13u
xdummy_buf1_n dummy_gate_b RSTB VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdummy_buf2_p dummy_gate dummy_gate_b von von sg13_lv_pmos w=0.5u l=0.13u
xdummy_buf2_n dummy_gate dummy_gate_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* Mode switches at the summing node. Each capacitor has a series switch to X and
* a park switch to VREF, so the idle capacitor never floats.
xmode_cs X mode_cs_gate cs_inner VSS sg13_lv_nmos w=6u l=0.13u ; 0.6 to 0.9 kohm on von at every crossing, no wider for gate leakage
xpark_cs cs_inner INJ VREF VSS sg13_lv_nmos w=1u l=0.13u
xmode_inj X mode_inj_gate cinj_inner VSS sg13_lv_nmos w=6u l=0.13u
xpark_inj cinj_inner INJB VREF VSS sg13_lv_nmos w=1u l=0.13u

* mode switch drivers on von
xdrive_cs_p mode_cs_gate INJ von von sg13_lv_pmos w=0.5u l=0.13u
xdrive_cs_n mode_cs_gate INJ VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xdrive_inj_p mode_inj_gate INJB von von sg13_lv_pmos w=0.5u l=0.13u
xdrive_inj_n mode_inj_gate INJB VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* injection plate, VINJH in reset and VINJL after the step
xplate_high cinj_outer ISTEPB VINJH VSS sg13_lv_nmos w=2u l=0.13u
xplate_low cinj_outer ISTEP VINJL VSS sg13_lv_nmos w=2u l=0.13u

* Output load. It limits the bandwidth of the OTA noise that the hold capacitors
* sample, at the cost of settling time, which has margin at 450 ns.
xcload OUT VSS cap_cmim w=8.11u l=8.11u m=5 ; 0.5 pF, held down by the reset-release residue

* estimated wire loads
cwire_x X VSS 20f
cwire_out OUT VSS 30f
cwire_cinj cinj_outer VSS 15f

.ends ctia
