* A voltage source inside the cell
.subckt outer vdd gate vss
vbias gate vss 0.6
xn vdd gate vss vss sg13_lv_nmos w=1u l=0.13u
.ends outer
