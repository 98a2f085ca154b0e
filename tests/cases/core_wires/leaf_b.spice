* core_wires test case: schematic of leaf_b
.subckt leaf_b bl vss
C1  bl  vss  1f
.ends leaf_b
