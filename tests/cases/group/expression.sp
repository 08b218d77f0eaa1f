* A subcircuit parameter used in an expression
.subckt outer vdd gate vss fingers=2
xn vdd gate vss vss sg13_lv_nmos w=1u l=0.13u m={fingers}
.ends outer
