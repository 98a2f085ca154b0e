* ============================================================================
* column_core.spice   drawn column core: rows, references and sensing
* ============================================================================

.include gc_cell.spice
.include dummy_cell.spice
.include ref_cell.spice
.include wwl_driver.spice
.include rwl_driver.spice
.include rsl_driver.spice
.include level_gen.spice
.include ref_gen.spice
.include bl_precharge.spice
.include sense_amp.spice

* ----------------------------------------------------------------------------
* Sixteen data rows: drivers, cell on RBL, dummy on RBLR
* ----------------------------------------------------------------------------

.subckt core_rows sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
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
xwwl1   sel1   wwl_en  wwl1   vdd_wwl  vhv_data  vss  wwl_driver
xrwl1   sel1   rwl_en  rwl1   vdd_rwl  vss  rwl_driver
xrsl1   sel1   rsl_en  rsl_r  rsl1   vdd_rsl  vss  rsl_driver
xcell1  wwl1   wbl  rwl1   rsl1   rbl  vss  gc_cell
xdum1   rwl1   rblr  pch_b  vss  dummy_cell
xwwl2   sel2   wwl_en  wwl2   vdd_wwl  vhv_data  vss  wwl_driver
xrwl2   sel2   rwl_en  rwl2   vdd_rwl  vss  rwl_driver
xrsl2   sel2   rsl_en  rsl_r  rsl2   vdd_rsl  vss  rsl_driver
xcell2  wwl2   wbl  rwl2   rsl2   rbl  vss  gc_cell
xdum2   rwl2   rblr  pch_b  vss  dummy_cell
xwwl3   sel3   wwl_en  wwl3   vdd_wwl  vhv_data  vss  wwl_driver
xrwl3   sel3   rwl_en  rwl3   vdd_rwl  vss  rwl_driver
xrsl3   sel3   rsl_en  rsl_r  rsl3   vdd_rsl  vss  rsl_driver
xcell3  wwl3   wbl  rwl3   rsl3   rbl  vss  gc_cell
xdum3   rwl3   rblr  pch_b  vss  dummy_cell
xwwl4   sel4   wwl_en  wwl4   vdd_wwl  vhv_data  vss  wwl_driver
xrwl4   sel4   rwl_en  rwl4   vdd_rwl  vss  rwl_driver
xrsl4   sel4   rsl_en  rsl_r  rsl4   vdd_rsl  vss  rsl_driver
xcell4  wwl4   wbl  rwl4   rsl4   rbl  vss  gc_cell
xdum4   rwl4   rblr  pch_b  vss  dummy_cell
xwwl5   sel5   wwl_en  wwl5   vdd_wwl  vhv_data  vss  wwl_driver
xrwl5   sel5   rwl_en  rwl5   vdd_rwl  vss  rwl_driver
xrsl5   sel5   rsl_en  rsl_r  rsl5   vdd_rsl  vss  rsl_driver
xcell5  wwl5   wbl  rwl5   rsl5   rbl  vss  gc_cell
xdum5   rwl5   rblr  pch_b  vss  dummy_cell
xwwl6   sel6   wwl_en  wwl6   vdd_wwl  vhv_data  vss  wwl_driver
xrwl6   sel6   rwl_en  rwl6   vdd_rwl  vss  rwl_driver
xrsl6   sel6   rsl_en  rsl_r  rsl6   vdd_rsl  vss  rsl_driver
xcell6  wwl6   wbl  rwl6   rsl6   rbl  vss  gc_cell
xdum6   rwl6   rblr  pch_b  vss  dummy_cell
xwwl7   sel7   wwl_en  wwl7   vdd_wwl  vhv_data  vss  wwl_driver
xrwl7   sel7   rwl_en  rwl7   vdd_rwl  vss  rwl_driver
xrsl7   sel7   rsl_en  rsl_r  rsl7   vdd_rsl  vss  rsl_driver
xcell7  wwl7   wbl  rwl7   rsl7   rbl  vss  gc_cell
xdum7   rwl7   rblr  pch_b  vss  dummy_cell
xwwl8   sel8   wwl_en  wwl8   vdd_wwl  vhv_data  vss  wwl_driver
xrwl8   sel8   rwl_en  rwl8   vdd_rwl  vss  rwl_driver
xrsl8   sel8   rsl_en  rsl_r  rsl8   vdd_rsl  vss  rsl_driver
xcell8  wwl8   wbl  rwl8   rsl8   rbl  vss  gc_cell
xdum8   rwl8   rblr  pch_b  vss  dummy_cell
xwwl9   sel9   wwl_en  wwl9   vdd_wwl  vhv_data  vss  wwl_driver
xrwl9   sel9   rwl_en  rwl9   vdd_rwl  vss  rwl_driver
xrsl9   sel9   rsl_en  rsl_r  rsl9   vdd_rsl  vss  rsl_driver
xcell9  wwl9   wbl  rwl9   rsl9   rbl  vss  gc_cell
xdum9   rwl9   rblr  pch_b  vss  dummy_cell
xwwl10  sel10  wwl_en  wwl10  vdd_wwl  vhv_data  vss  wwl_driver
xrwl10  sel10  rwl_en  rwl10  vdd_rwl  vss  rwl_driver
xrsl10  sel10  rsl_en  rsl_r  rsl10  vdd_rsl  vss  rsl_driver
xcell10 wwl10  wbl  rwl10  rsl10  rbl  vss  gc_cell
xdum10  rwl10  rblr  pch_b  vss  dummy_cell
xwwl11  sel11  wwl_en  wwl11  vdd_wwl  vhv_data  vss  wwl_driver
xrwl11  sel11  rwl_en  rwl11  vdd_rwl  vss  rwl_driver
xrsl11  sel11  rsl_en  rsl_r  rsl11  vdd_rsl  vss  rsl_driver
xcell11 wwl11  wbl  rwl11  rsl11  rbl  vss  gc_cell
xdum11  rwl11  rblr  pch_b  vss  dummy_cell
xwwl12  sel12  wwl_en  wwl12  vdd_wwl  vhv_data  vss  wwl_driver
xrwl12  sel12  rwl_en  rwl12  vdd_rwl  vss  rwl_driver
xrsl12  sel12  rsl_en  rsl_r  rsl12  vdd_rsl  vss  rsl_driver
xcell12 wwl12  wbl  rwl12  rsl12  rbl  vss  gc_cell
xdum12  rwl12  rblr  pch_b  vss  dummy_cell
xwwl13  sel13  wwl_en  wwl13  vdd_wwl  vhv_data  vss  wwl_driver
xrwl13  sel13  rwl_en  rwl13  vdd_rwl  vss  rwl_driver
xrsl13  sel13  rsl_en  rsl_r  rsl13  vdd_rsl  vss  rsl_driver
xcell13 wwl13  wbl  rwl13  rsl13  rbl  vss  gc_cell
xdum13  rwl13  rblr  pch_b  vss  dummy_cell
xwwl14  sel14  wwl_en  wwl14  vdd_wwl  vhv_data  vss  wwl_driver
xrwl14  sel14  rwl_en  rwl14  vdd_rwl  vss  rwl_driver
xrsl14  sel14  rsl_en  rsl_r  rsl14  vdd_rsl  vss  rsl_driver
xcell14 wwl14  wbl  rwl14  rsl14  rbl  vss  gc_cell
xdum14  rwl14  rblr  pch_b  vss  dummy_cell
xwwl15  sel15  wwl_en  wwl15  vdd_wwl  vhv_data  vss  wwl_driver
xrwl15  sel15  rwl_en  rwl15  vdd_rwl  vss  rwl_driver
xrsl15  sel15  rsl_en  rsl_r  rsl15  vdd_rsl  vss  rsl_driver
xcell15 wwl15  wbl  rwl15  rsl15  rbl  vss  gc_cell
xdum15  rwl15  rblr  pch_b  vss  dummy_cell

.ends core_rows

* ----------------------------------------------------------------------------
* Reference rows, write levels, references, precharge and sensing
* ----------------------------------------------------------------------------

.subckt core_base ref_en0 ref_en1 ref_en2 t1 t2 t3 pch_w share_w clear_w pch_r share_r
+ margin_en force_n vref_force pch_b sae out outb wwlr rwlr0 rwlr1 rwlr2 wblr0 wblr1
+ wblr2 wbl rbl rblr vdd_wwl vhv_ref vdd_rwl vdd_level vdd_ref vdd_pre vdd_sa vss

* the shared reference word line is held at VHV whenever the column is powered
xwwlr    vdd_wwl  vdd_wwl  wwlr  vdd_wwl  vhv_ref  vss  wwl_driver
xrwlr0   vdd_rwl  ref_en0  rwlr0  vdd_rwl  vss  rwl_driver
xref0    wwlr  wblr0  rwlr0  vss  rblr  vss  ref_cell
xdumr0   rwlr0  rbl  pch_b  vss  dummy_cell
xrwlr1   vdd_rwl  ref_en1  rwlr1  vdd_rwl  vss  rwl_driver
xref1    wwlr  wblr1  rwlr1  vss  rblr  vss  ref_cell
xdumr1   rwlr1  rbl  pch_b  vss  dummy_cell
xrwlr2   vdd_rwl  ref_en2  rwlr2  vdd_rwl  vss  rwl_driver
xref2    wwlr  wblr2  rwlr2  vss  rblr  vss  ref_cell
xdumr2   rwlr2  rbl  pch_b  vss  dummy_cell

xlevel   t1  t2  t3  pch_w  share_w  clear_w  wbl  vdd_level  vss  level_gen
xref     pch_r  share_r  margin_en  force_n  vref_force  wblr0  wblr1  wblr2
+ vdd_ref  vss  ref_gen
xpre     pch_b  rbl  rblr  vdd_pre  vss  bl_precharge
xsa      rbl  rblr  sae  pch_b  out  outb  vdd_sa  vss  sense_amp

.ends core_base

* ----------------------------------------------------------------------------
* Whole core
* ----------------------------------------------------------------------------

.subckt column_core sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12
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
+ vss core_rows
xbase ref_en0 ref_en1 ref_en2 t1 t2 t3 pch_w share_w clear_w pch_r share_r margin_en
+ force_n vref_force pch_b sae out outb wwlr rwlr0 rwlr1 rwlr2 wblr0 wblr1 wblr2 wbl rbl
+ rblr vdd_wwl vhv_ref vdd_rwl vdd_level vdd_ref vdd_pre vdd_sa vss core_base

.ends column_core
