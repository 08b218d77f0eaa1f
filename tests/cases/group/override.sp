* Another inner cell, which must win over the two-level file's when it is given first
.subckt inner drain gate vss
rbleed drain vss 40k
xn drain gate vss vss sg13_lv_nmos w=1u l=0.5u m=3
.ends inner
