* Node names in mixed case, one node spelled two ways
.SUBCKT Leaf Top
rfirst top MidNode 1k
Rsecond midnode 0 1k
.ENDS Leaf

.subckt Outer VDD
xleaf vdd leaf
.ends Outer
