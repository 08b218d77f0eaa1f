* The two-level cell as ngspice must be given it, for the reference instance

* m on a call of a cell replaces the m of every device inside it, and does so for every instance of
* that cell once any call in the deck carries m. So this file repeats the cell without m on its calls
* and is never read together with two_level.sp.
.subckt inner drain gate vss
rbleed drain vss 20k
xn drain gate vss vss sg13_lv_nmos w=1u l=0.5u m=3
.ends inner

.subckt outer_plain vdd gate vss
rtop vdd drain 2k
ctop drain vss 100f
xinner_a drain gate vss inner
xinner_b drain gate vss inner
.ends outer_plain
