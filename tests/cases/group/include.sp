* A source that includes another
.include two_level.sp
.subckt outer vdd gate vss
xn vdd gate vss vss sg13_lv_nmos w=1u l=0.13u
.ends outer
