* a leaf whose two copies differ
.subckt other a b
rother a b 1k
.ends other

.subckt other a b
rother a b 2k
.ends other
