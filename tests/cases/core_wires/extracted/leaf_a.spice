* core_wires test case: leaf_a as extracted; bl carries 3.5 fF, wb 1 fF
.subckt leaf_a bl wb vss
C0 bl vss 2e-15
C1 bl wb 1f
C2 bl inner 0.5f
X0 inner vss cap_cmim l=4u w=4u
.ends leaf_a
