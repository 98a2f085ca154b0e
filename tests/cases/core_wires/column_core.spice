* core_wires test case: a schematic of two leaves, one of them a level down
.include leaf_a.spice
.include leaf_b.spice

.subckt rows bl vss
xb  bl  vss  leaf_b
.ends rows

.subckt column_core rbl wbl vss
xa  rbl  wbl  vss  leaf_a
xr  rbl  vss  rows
.ends column_core
