* core_wires test case: leaf_b as extracted; bl carries 1.5 fF
.subckt leaf_b bl vss
C0 bl vss 1.5f
C1 bl bl 9f
.ends leaf_b
