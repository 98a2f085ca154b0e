* core_wires test case: the core as extracted; rbl carries 12.5 fF, wbl 6 fF
.subckt column_core rbl wbl vss
C0 rbl vss 10f
C1 rbl wbl 2e-15
C2 rbl xa_inner 0.5f
C3 wbl vss 4f
X0 rbl vss cap_cmim l=40u w=40u
.ends column_core
