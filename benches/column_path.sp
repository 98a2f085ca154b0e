* ============================================================================
* column_path.sp   read-path column with twelve rows lumped
* ============================================================================

* The column of cells/column.spice under the same name, with only rows 0,
* 5, 10 and 15 whole, for the mismatch samples; a deck includes either. The twelve other rows keep their cells, dummy cells
* and row wires on the column lines, held at rest; their drivers are left
* out and their strobe inputs are added to the strobe wires. Everything
* outside the data rows must match cells/column.spice.

.include $ROOT/cells/gc_cell.spice
.include $ROOT/cells/dummy_cell.spice
.include $ROOT/cells/ref_cell.spice
.include $ROOT/cells/wwl_driver.spice
.include $ROOT/cells/rwl_driver.spice
.include $ROOT/cells/rsl_driver.spice
.include $ROOT/cells/level_gen.spice
.include $ROOT/cells/ref_gen.spice
.include $ROOT/cells/bl_precharge.spice
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/access_timer.spice

.subckt lumped_row wwl rwl rsl wbl rbl rblr pch_b vdd vss
* row lines held at rest
xwwl  wwl  vdd  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u
xrwl  rwl  vdd  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u
xrsl  rsl  vss  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u
xcell wwl  wbl  rwl  rsl  rbl  vss  gc_cell
xdum  rwl  rblr  pch_b  vss  dummy_cell
xw_wwl  wwl  vss  cparasitic  c=16f
xw_rwl  rwl  vss  cparasitic  c=16f
xw_rsl  rsl  vss  cparasitic  c=35f
.ends lumped_row

.subckt column sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 go write_en margin_en t1 t2 t3 vref_force rest bit1 bit0 wwl0
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5
+ rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 wbl vdd_timer
+ vdd_ctl vdd_wwl vhv_data vhv_ref vdd_rwl vdd_rsl vdd_level vdd_ref
+ vdd_pre vdd_sa vss

* ----------------------------------------------------------------------------
* Access timer and strobe wires
* ----------------------------------------------------------------------------

xtimer  go  write_en  margin_en  out  outb  rest  bit1  bit0  wwl_en  rsl_en
+ rsl_r  rwl_en  ref_en0  ref_en1  ref_en2  pch_w  share_w  clear_w  pch_r
+ share_r  pch_b  sae  vdd_timer  vdd_ctl  vss  access_timer

* column-wide strobes, about 100 um each
xw_wwl_en   wwl_en   vss  cparasitic  c=20f
xw_rwl_en   rwl_en   vss  cparasitic  c=20f
xw_rsl_en   rsl_en   vss  cparasitic  c=20f
xw_rsl_r    rsl_r    vss  cparasitic  c=20f
xw_pch_b    pch_b    vss  cparasitic  c=20f
* strobes made next to their blocks
xw_sae      sae      vss  cparasitic  c=5f
xw_ref_en0  ref_en0  vss  cparasitic  c=5f
xw_ref_en1  ref_en1  vss  cparasitic  c=5f
xw_ref_en2  ref_en2  vss  cparasitic  c=5f
xw_pch_w    pch_w    vss  cparasitic  c=5f
xw_share_w  share_w  vss  cparasitic  c=5f
xw_clear_w  clear_w  vss  cparasitic  c=5f
xw_pch_r    pch_r    vss  cparasitic  c=5f
xw_share_r  share_r  vss  cparasitic  c=5f

* strobe inputs of the twelve lumped rows' drivers
xw_wwl_en_rows  wwl_en  vss  cparasitic  c=16f
xw_rwl_en_rows  rwl_en  vss  cparasitic  c=24f
xw_rsl_en_rows  rsl_en  vss  cparasitic  c=16f
xw_rsl_r_rows   rsl_r   vss  cparasitic  c=24f

* ----------------------------------------------------------------------------
* Data rows 0, 5, 10 and 15 whole, the others lumped
* ----------------------------------------------------------------------------

xwwl0   sel0   wwl_en  wwl0   vdd_wwl  vhv_data  vss  wwl_driver
xrwl0   sel0   rwl_en  rwl0   vdd_rwl  vss  rwl_driver
xrsl0   sel0   rsl_en  rsl_r  rsl0   vdd_rsl  vss  rsl_driver
xcell0  wwl0   wbl  rwl0   rsl0   rbl  vss  gc_cell
xdum0   rwl0   rblr  pch_b  vss  dummy_cell
xw_wwl0  wwl0   vss  cparasitic  c=16f
xw_rwl0  rwl0   vss  cparasitic  c=16f
xw_rsl0  rsl0   vss  cparasitic  c=35f
xw_sel0  sel0   vss  cparasitic  c=5f
xwwl5   sel5   wwl_en  wwl5   vdd_wwl  vhv_data  vss  wwl_driver
xrwl5   sel5   rwl_en  rwl5   vdd_rwl  vss  rwl_driver
xrsl5   sel5   rsl_en  rsl_r  rsl5   vdd_rsl  vss  rsl_driver
xcell5  wwl5   wbl  rwl5   rsl5   rbl  vss  gc_cell
xdum5   rwl5   rblr  pch_b  vss  dummy_cell
xw_wwl5  wwl5   vss  cparasitic  c=16f
xw_rwl5  rwl5   vss  cparasitic  c=16f
xw_rsl5  rsl5   vss  cparasitic  c=35f
xw_sel5  sel5   vss  cparasitic  c=5f
xwwl10  sel10  wwl_en  wwl10  vdd_wwl  vhv_data  vss  wwl_driver
xrwl10  sel10  rwl_en  rwl10  vdd_rwl  vss  rwl_driver
xrsl10  sel10  rsl_en  rsl_r  rsl10  vdd_rsl  vss  rsl_driver
xcell10 wwl10  wbl  rwl10  rsl10  rbl  vss  gc_cell
xdum10  rwl10  rblr  pch_b  vss  dummy_cell
xw_wwl10 wwl10  vss  cparasitic  c=16f
xw_rwl10 rwl10  vss  cparasitic  c=16f
xw_rsl10 rsl10  vss  cparasitic  c=35f
xw_sel10 sel10  vss  cparasitic  c=5f
xwwl15  sel15  wwl_en  wwl15  vdd_wwl  vhv_data  vss  wwl_driver
xrwl15  sel15  rwl_en  rwl15  vdd_rwl  vss  rwl_driver
xrsl15  sel15  rsl_en  rsl_r  rsl15  vdd_rsl  vss  rsl_driver
xcell15 wwl15  wbl  rwl15  rsl15  rbl  vss  gc_cell
xdum15  rwl15  rblr  pch_b  vss  dummy_cell
xw_wwl15 wwl15  vss  cparasitic  c=16f
xw_rwl15 rwl15  vss  cparasitic  c=16f
xw_rsl15 rsl15  vss  cparasitic  c=35f
xw_sel15 sel15  vss  cparasitic  c=5f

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

* ----------------------------------------------------------------------------
* Reference rows: RSL tied to VSS, cell on RBLR, dummy on RBL
* ----------------------------------------------------------------------------

* the shared reference word line is held at VHV whenever the column is powered
xwwlr    vdd_wwl  vdd_wwl  wwlr  vdd_wwl  vhv_ref  vss  wwl_driver
xw_wwlr  wwlr  vss  cparasitic  c=48f
xrwlr0   vdd_rwl  ref_en0  rwlr0  vdd_rwl  vss  rwl_driver
xref0    wwlr  wblr0  rwlr0  vss  rblr  vss  ref_cell
xdumr0   rwlr0  rbl  pch_b  vss  dummy_cell
xw_rwlr0 rwlr0  vss  cparasitic  c=16f
xw_wblr0 wblr0  vss  cparasitic  c=3f
xrwlr1   vdd_rwl  ref_en1  rwlr1  vdd_rwl  vss  rwl_driver
xref1    wwlr  wblr1  rwlr1  vss  rblr  vss  ref_cell
xdumr1   rwlr1  rbl  pch_b  vss  dummy_cell
xw_rwlr1 rwlr1  vss  cparasitic  c=16f
xw_wblr1 wblr1  vss  cparasitic  c=3f
xrwlr2   vdd_rwl  ref_en2  rwlr2  vdd_rwl  vss  rwl_driver
xref2    wwlr  wblr2  rwlr2  vss  rblr  vss  ref_cell
xdumr2   rwlr2  rbl  pch_b  vss  dummy_cell
xw_rwlr2 rwlr2  vss  cparasitic  c=16f
xw_wblr2 wblr2  vss  cparasitic  c=3f

* ----------------------------------------------------------------------------
* Write levels, references, precharge and sensing
* ----------------------------------------------------------------------------

xlevel   t1  t2  t3  pch_w  share_w  clear_w  wbl  vdd_level  vss  level_gen
xforce_n force_n  margin_en  vdd_ref  vss  sg13g2_inv_1
xref     pch_r  share_r  margin_en  force_n  vref_force  wblr0  wblr1  wblr2
+ vdd_ref  vss  ref_gen
xpre     pch_b  rbl  rblr  vdd_pre  vss  bl_precharge
xsa      rbl  rblr  sae  pch_b  out  outb  vdd_sa  vss  sense_amp

* column lines over 19 rows
xw_wbl   wbl   vss  cparasitic  c=19f
xw_rbl   rbl   vss  cparasitic  c=19f
xw_rblr  rblr  vss  cparasitic  c=19f

.ends column
