* A call of a cell that no source defines
.subckt outer vdd gate vss
rtop vdd drain 2k
xinner drain gate vss nowhere
.ends outer
