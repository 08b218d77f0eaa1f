* a leaf that the netlist gives twice, word for word
.subckt leaf a b
rleaf a b 1k
.ends leaf

.subckt top a b
xleaf a b leaf
.ends top

.subckt leaf a b
rleaf a b 1k
.ends leaf
