* ============================================================================
* column_path.sp   read-path column with twelve rows lumped
* ============================================================================

* The column of cells/column.spice under the same name and hierarchy, with
* only rows 0, 5, 10 and 15 whole, for the mismatch samples; a deck includes
* either. The twelve other rows keep their cells and dummy cells on the
* column lines, held at rest; their drivers are left out and their strobe
* inputs are added to the strobe wires. Everything else is the column's own
* subcircuits.

.include $ROOT/cells/column_core.spice
.include $ROOT/cells/column_shell.spice

.subckt lumped_row wwl rwl rsl wbl rbl rblr pch_b vdd vss
* row lines held at rest
xwwl  wwl  vdd  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u
xrwl  rwl  vdd  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u
xrsl  rsl  vss  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u
xcell wwl  wbl  rwl  rsl  rbl  vss  gc_cell
xdum  rwl  rblr  pch_b  vss  dummy_cell
.ends lumped_row

.subckt core_rows_path sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 wwl_en rwl_en rsl_en rsl_r pch_b wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6
+ wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6
+ rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6
+ rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 wbl rbl rblr vdd_wwl vhv_data
+ vdd_rwl vdd_rsl vss

xwwl0   sel0   wwl_en  wwl0   vdd_wwl  vhv_data  vss  wwl_driver
xrwl0   sel0   rwl_en  rwl0   vdd_rwl  vss  rwl_driver
xrsl0   sel0   rsl_en  rsl_r  rsl0   vdd_rsl  vss  rsl_driver
xcell0  wwl0   wbl  rwl0   rsl0   rbl  vss  gc_cell
xdum0   rwl0   rblr  pch_b  vss  dummy_cell
xwwl5   sel5   wwl_en  wwl5   vdd_wwl  vhv_data  vss  wwl_driver
xrwl5   sel5   rwl_en  rwl5   vdd_rwl  vss  rwl_driver
xrsl5   sel5   rsl_en  rsl_r  rsl5   vdd_rsl  vss  rsl_driver
xcell5  wwl5   wbl  rwl5   rsl5   rbl  vss  gc_cell
xdum5   rwl5   rblr  pch_b  vss  dummy_cell
xwwl10  sel10  wwl_en  wwl10  vdd_wwl  vhv_data  vss  wwl_driver
xrwl10  sel10  rwl_en  rwl10  vdd_rwl  vss  rwl_driver
xrsl10  sel10  rsl_en  rsl_r  rsl10  vdd_rsl  vss  rsl_driver
xcell10 wwl10  wbl  rwl10  rsl10  rbl  vss  gc_cell
xdum10  rwl10  rblr  pch_b  vss  dummy_cell
xwwl15  sel15  wwl_en  wwl15  vdd_wwl  vhv_data  vss  wwl_driver
xrwl15  sel15  rwl_en  rwl15  vdd_rwl  vss  rwl_driver
xrsl15  sel15  rsl_en  rsl_r  rsl15  vdd_rsl  vss  rsl_driver
xcell15 wwl15  wbl  rwl15  rsl15  rbl  vss  gc_cell
xdum15  rwl15  rblr  pch_b  vss  dummy_cell

xrow1   wwl1   rwl1   rsl1   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow2   wwl2   rwl2   rsl2   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow3   wwl3   rwl3   rsl3   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow4   wwl4   rwl4   rsl4   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow6   wwl6   rwl6   rsl6   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow7   wwl7   rwl7   rsl7   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow8   wwl8   rwl8   rsl8   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow9   wwl9   rwl9   rsl9   wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow11  wwl11  rwl11  rsl11  wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow12  wwl12  rwl12  rsl12  wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow13  wwl13  rwl13  rsl13  wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row
xrow14  wwl14  rwl14  rsl14  wbl  rbl  rblr  pch_b  vdd_rsl  vss  lumped_row

* strobe inputs of the twelve lumped rows' drivers
xw_wwl_en_rows  wwl_en  vss  cparasitic  c=16f
xw_rwl_en_rows  rwl_en  vss  cparasitic  c=24f
xw_rsl_en_rows  rsl_en  vss  cparasitic  c=16f
xw_rsl_r_rows   rsl_r   vss  cparasitic  c=24f

.ends core_rows_path

.subckt column_core_path sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
+ sel13 sel14 sel15 wwl_en rwl_en rsl_en rsl_r ref_en0 ref_en1 ref_en2 t1 t2 t3 pch_w
+ share_w clear_w pch_r share_r margin_en force_n vref_force pch_b sae out outb wwl0
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12
+ rsl13 rsl14 rsl15 wblr0 wblr1 wblr2 wbl rbl rblr vdd_wwl vhv_data vhv_ref vdd_rwl
+ vdd_rsl vdd_level vdd_ref vdd_pre vdd_sa vss

xrows sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 wwl_en rwl_en rsl_en rsl_r pch_b wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8
+ wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8
+ rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8
+ rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 wbl rbl rblr vdd_wwl vhv_data vdd_rwl vdd_rsl
+ vss core_rows_path
xbase ref_en0 ref_en1 ref_en2 t1 t2 t3 pch_w share_w clear_w pch_r share_r margin_en
+ force_n vref_force pch_b sae out outb wwlr rwlr0 rwlr1 rwlr2 wblr0 wblr1 wblr2 wbl rbl
+ rblr vdd_wwl vhv_ref vdd_rwl vdd_level vdd_ref vdd_pre vdd_sa vss core_base

.ends column_core_path

.subckt column sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 go write_en margin_en t1 t2 t3 vref_force rest bit1 bit0 wwl0
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5
+ rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 wbl vdd_timer
+ vdd_ctl vdd_wwl vhv_data vhv_ref vdd_rwl vdd_rsl vdd_level vdd_ref
+ vdd_pre vdd_sa vss wiring=1

xshell  go  write_en  margin_en  out  outb  rest  bit1  bit0  wwl_en  rsl_en
+ rsl_r  rwl_en  ref_en0  ref_en1  ref_en2  pch_w  share_w  clear_w  pch_r  share_r
+ pch_b  sae  force_n  wbl  rbl  rblr  wblr0  wblr1  wblr2  wwlr  rwlr0  rwlr1  rwlr2
+ vdd_timer  vdd_ctl  vdd_ref  vss  column_shell  wiring={wiring}

xcore sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14
+ sel15 wwl_en rwl_en rsl_en rsl_r ref_en0 ref_en1 ref_en2 t1 t2 t3 pch_w share_w
+ clear_w pch_r share_r margin_en force_n vref_force pch_b sae out outb wwl0 wwl1 wwl2
+ wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlr rwl0
+ rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11
+ rsl12 rsl13 rsl14 rsl15 wblr0 wblr1 wblr2 wbl rbl rblr vdd_wwl vhv_data vhv_ref
+ vdd_rwl vdd_rsl vdd_level vdd_ref vdd_pre vdd_sa vss column_core_path

xloads wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12
+ rsl13 rsl14 rsl15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 vss row_loads  wiring={wiring}

.ends column
