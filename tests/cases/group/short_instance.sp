* A kit device with too few nodes
.subckt outer vdd gate vss
xn vdd gate sg13_lv_nmos w=1u l=0.13u
.ends outer
