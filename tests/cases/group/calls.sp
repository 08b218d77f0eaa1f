* Cells with one fault each, and one with a dotted node name that must pass
.subckt leaf a b
rleaf a b 1k
.ends leaf

.subckt leaf_mid a b
rupper a mid 1k
rlower mid b 1k
.ends leaf_mid

.subckt wide a b
xleaf a b leaf w=2u
.ends wide

.subckt loop a b
xself a b loop
.ends loop

.subckt few a b
xleaf a leaf
.ends few

.subckt bare a b
xbare
.ends bare

.subckt bad_value a b
cload a b tenf
.ends bad_value

.subckt node_taken a b
rtop a xleaf.mid 1k
xleaf a b leaf_mid
.ends node_taken

.subckt name_taken a b
r.xleaf.rupper a b 1k
xleaf a b leaf_mid
.ends name_taken

.subckt dotted a b
rtop a xleaf.b 1k
xleaf a b leaf
.ends dotted
