* Two-level cell for the group tests, in the netlist forms that the parser must take

.SUBCKT Inner Drain Gate VSS
Rbleed drain vss 20k ; to ground
XN drain gate VSS VSS sg13_lv_nmos w=1u
+ l=0.5u m=3 $ three devices
.ENDS Inner

.subckt outer vdd gate vss
rtop vdd drain 2k
* wire load
ctop drain vss 100f
xinner drain gate vss INNER m=2
.ends
