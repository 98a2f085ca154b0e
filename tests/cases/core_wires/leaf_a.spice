* core_wires test case: schematic of leaf_a
.subckt leaf_a bl wb vss
C1  bl  wb  1f
.ends leaf_a
