* A subcircuit that never ends
.subckt outer vdd gate vss
xn vdd gate vss vss sg13_lv_nmos w=1u l=0.13u
