* CTIA amplifier, folded cascode with PMOS input and regulated NMOS cascodes

.subckt ctia_ota VDD VSS INP INN OUT VBP VBPC VBN VBNC

* tail, 20 bias units
xtail tail VBP VDD VDD sg13_lv_pmos w=5u l=0.5u m=20 ; 50 uA, wide for a low Vdsat at 1.08 V

* input pair in its own n-well
xinn fold_out INN tail tail sg13_lv_pmos w=40u l=0.2u ng=5 ; near weak inversion for gm, 8 um2 keeps gate leakage on Cf low
xinp fold_dio INP tail tail sg13_lv_pmos w=40u l=0.2u ng=5 ; 8 um fingers stay below the model's wide-device Vth step

* Folding sinks, 12 units each. The pair takes 25 uA of each 30 uA, so the
* cascode branches run at 5 uA. The sinks are about as noisy as the pair, and a
* larger tail with the same sinks buys pair gm at no extra supply current.
xsink_out fold_out VBN VSS VSS sg13_lv_nmos w=4u l=1u m=12 ; 30 uA, wide for a low Vdsat under the output
xsink_dio fold_dio VBN VSS VSS sg13_lv_nmos w=4u l=1u m=12

* nmos cascodes
xcasn_out OUT casn_gate fold_out VSS sg13_lv_nmos w=5u l=0.5u m=8 ; 5 uA in weak inversion
xcasn_dio dio casd_gate fold_dio VSS sg13_lv_nmos w=5u l=0.5u m=8

* Cascode regulators. The kit's NMOS reaches an intrinsic gain of only about 20
* at 0.17 V, so both cascodes are boosted to reach 56 dB. VBNC is the fold node
* level they hold, not a cascode gate. Each side has its own regulator, because a
* shared gate would move the mirror side's fold node and cancel the boost.
xreg_tail reg_tail VBP VDD VDD sg13_lv_pmos w=5u l=0.5u m=2 ; two tail units, 5 uA, since regulator noise reaches the output through the fold node
xreg_sense casn_gate fold_out reg_tail reg_tail sg13_lv_pmos w=1u l=1u ; narrow, so the source sits high enough to keep it saturated
xreg_ref reg_mid VBNC reg_tail reg_tail sg13_lv_pmos w=1u l=1u
xreg_mirror_in reg_mid reg_mid VSS VSS sg13_lv_nmos w=1u l=2u
xreg_mirror_out casn_gate reg_mid VSS VSS sg13_lv_nmos w=1u l=2u

xregd_tail regd_tail VBP VDD VDD sg13_lv_pmos w=5u l=0.5u m=2
xregd_sense casd_gate fold_dio regd_tail regd_tail sg13_lv_pmos w=1u l=1u
xregd_ref regd_mid VBNC regd_tail regd_tail sg13_lv_pmos w=1u l=1u
xregd_mirror_in regd_mid regd_mid VSS VSS sg13_lv_nmos w=1u l=2u
xregd_mirror_out casd_gate regd_mid VSS VSS sg13_lv_nmos w=1u l=2u

* pmos cascode mirror load
xcasp_out OUT VBPC load_out VDD sg13_lv_pmos w=4u l=0.5u
xcasp_dio dio VBPC load_dio VDD sg13_lv_pmos w=4u l=0.5u
xload_out load_out dio VDD VDD sg13_lv_pmos w=5u l=1u ; strongly inverted for low noise
xload_dio load_dio dio VDD VDD sg13_lv_pmos w=5u l=1u

.ends ctia_ota
