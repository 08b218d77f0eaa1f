* A parameter defined inside the cell
.subckt outer vdd gate vss
.param width=1u
xn vdd gate vss vss sg13_lv_nmos w=1u l=0.13u
.ends outer
