* ============================================================================
* column.spice   one 16-row column with references, drivers and sensing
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
.include access_timer.spice

* Row lines and the write bitline are ports, so that a bench can load them
* with the other fifteen columns of the macro or hold WBL in a retention
* test. The supply pins are split by block group so that a bench can
* measure each; they are one net in the macro.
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

* ----------------------------------------------------------------------------
* Data rows: drivers, cell on RBL, dummy on RBLR, row wires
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
xwwl1   sel1   wwl_en  wwl1   vdd_wwl  vhv_data  vss  wwl_driver
xrwl1   sel1   rwl_en  rwl1   vdd_rwl  vss  rwl_driver
xrsl1   sel1   rsl_en  rsl_r  rsl1   vdd_rsl  vss  rsl_driver
xcell1  wwl1   wbl  rwl1   rsl1   rbl  vss  gc_cell
xdum1   rwl1   rblr  pch_b  vss  dummy_cell
xw_wwl1  wwl1   vss  cparasitic  c=16f
xw_rwl1  rwl1   vss  cparasitic  c=16f
xw_rsl1  rsl1   vss  cparasitic  c=35f
xw_sel1  sel1   vss  cparasitic  c=5f
xwwl2   sel2   wwl_en  wwl2   vdd_wwl  vhv_data  vss  wwl_driver
xrwl2   sel2   rwl_en  rwl2   vdd_rwl  vss  rwl_driver
xrsl2   sel2   rsl_en  rsl_r  rsl2   vdd_rsl  vss  rsl_driver
xcell2  wwl2   wbl  rwl2   rsl2   rbl  vss  gc_cell
xdum2   rwl2   rblr  pch_b  vss  dummy_cell
xw_wwl2  wwl2   vss  cparasitic  c=16f
xw_rwl2  rwl2   vss  cparasitic  c=16f
xw_rsl2  rsl2   vss  cparasitic  c=35f
xw_sel2  sel2   vss  cparasitic  c=5f
xwwl3   sel3   wwl_en  wwl3   vdd_wwl  vhv_data  vss  wwl_driver
xrwl3   sel3   rwl_en  rwl3   vdd_rwl  vss  rwl_driver
xrsl3   sel3   rsl_en  rsl_r  rsl3   vdd_rsl  vss  rsl_driver
xcell3  wwl3   wbl  rwl3   rsl3   rbl  vss  gc_cell
xdum3   rwl3   rblr  pch_b  vss  dummy_cell
xw_wwl3  wwl3   vss  cparasitic  c=16f
xw_rwl3  rwl3   vss  cparasitic  c=16f
xw_rsl3  rsl3   vss  cparasitic  c=35f
xw_sel3  sel3   vss  cparasitic  c=5f
xwwl4   sel4   wwl_en  wwl4   vdd_wwl  vhv_data  vss  wwl_driver
xrwl4   sel4   rwl_en  rwl4   vdd_rwl  vss  rwl_driver
xrsl4   sel4   rsl_en  rsl_r  rsl4   vdd_rsl  vss  rsl_driver
xcell4  wwl4   wbl  rwl4   rsl4   rbl  vss  gc_cell
xdum4   rwl4   rblr  pch_b  vss  dummy_cell
xw_wwl4  wwl4   vss  cparasitic  c=16f
xw_rwl4  rwl4   vss  cparasitic  c=16f
xw_rsl4  rsl4   vss  cparasitic  c=35f
xw_sel4  sel4   vss  cparasitic  c=5f
xwwl5   sel5   wwl_en  wwl5   vdd_wwl  vhv_data  vss  wwl_driver
xrwl5   sel5   rwl_en  rwl5   vdd_rwl  vss  rwl_driver
xrsl5   sel5   rsl_en  rsl_r  rsl5   vdd_rsl  vss  rsl_driver
xcell5  wwl5   wbl  rwl5   rsl5   rbl  vss  gc_cell
xdum5   rwl5   rblr  pch_b  vss  dummy_cell
xw_wwl5  wwl5   vss  cparasitic  c=16f
xw_rwl5  rwl5   vss  cparasitic  c=16f
xw_rsl5  rsl5   vss  cparasitic  c=35f
xw_sel5  sel5   vss  cparasitic  c=5f
xwwl6   sel6   wwl_en  wwl6   vdd_wwl  vhv_data  vss  wwl_driver
xrwl6   sel6   rwl_en  rwl6   vdd_rwl  vss  rwl_driver
xrsl6   sel6   rsl_en  rsl_r  rsl6   vdd_rsl  vss  rsl_driver
xcell6  wwl6   wbl  rwl6   rsl6   rbl  vss  gc_cell
xdum6   rwl6   rblr  pch_b  vss  dummy_cell
xw_wwl6  wwl6   vss  cparasitic  c=16f
xw_rwl6  rwl6   vss  cparasitic  c=16f
xw_rsl6  rsl6   vss  cparasitic  c=35f
xw_sel6  sel6   vss  cparasitic  c=5f
xwwl7   sel7   wwl_en  wwl7   vdd_wwl  vhv_data  vss  wwl_driver
xrwl7   sel7   rwl_en  rwl7   vdd_rwl  vss  rwl_driver
xrsl7   sel7   rsl_en  rsl_r  rsl7   vdd_rsl  vss  rsl_driver
xcell7  wwl7   wbl  rwl7   rsl7   rbl  vss  gc_cell
xdum7   rwl7   rblr  pch_b  vss  dummy_cell
xw_wwl7  wwl7   vss  cparasitic  c=16f
xw_rwl7  rwl7   vss  cparasitic  c=16f
xw_rsl7  rsl7   vss  cparasitic  c=35f
xw_sel7  sel7   vss  cparasitic  c=5f
xwwl8   sel8   wwl_en  wwl8   vdd_wwl  vhv_data  vss  wwl_driver
xrwl8   sel8   rwl_en  rwl8   vdd_rwl  vss  rwl_driver
xrsl8   sel8   rsl_en  rsl_r  rsl8   vdd_rsl  vss  rsl_driver
xcell8  wwl8   wbl  rwl8   rsl8   rbl  vss  gc_cell
xdum8   rwl8   rblr  pch_b  vss  dummy_cell
xw_wwl8  wwl8   vss  cparasitic  c=16f
xw_rwl8  rwl8   vss  cparasitic  c=16f
xw_rsl8  rsl8   vss  cparasitic  c=35f
xw_sel8  sel8   vss  cparasitic  c=5f
xwwl9   sel9   wwl_en  wwl9   vdd_wwl  vhv_data  vss  wwl_driver
xrwl9   sel9   rwl_en  rwl9   vdd_rwl  vss  rwl_driver
xrsl9   sel9   rsl_en  rsl_r  rsl9   vdd_rsl  vss  rsl_driver
xcell9  wwl9   wbl  rwl9   rsl9   rbl  vss  gc_cell
xdum9   rwl9   rblr  pch_b  vss  dummy_cell
xw_wwl9  wwl9   vss  cparasitic  c=16f
xw_rwl9  rwl9   vss  cparasitic  c=16f
xw_rsl9  rsl9   vss  cparasitic  c=35f
xw_sel9  sel9   vss  cparasitic  c=5f
xwwl10  sel10  wwl_en  wwl10  vdd_wwl  vhv_data  vss  wwl_driver
xrwl10  sel10  rwl_en  rwl10  vdd_rwl  vss  rwl_driver
xrsl10  sel10  rsl_en  rsl_r  rsl10  vdd_rsl  vss  rsl_driver
xcell10 wwl10  wbl  rwl10  rsl10  rbl  vss  gc_cell
xdum10  rwl10  rblr  pch_b  vss  dummy_cell
xw_wwl10 wwl10  vss  cparasitic  c=16f
xw_rwl10 rwl10  vss  cparasitic  c=16f
xw_rsl10 rsl10  vss  cparasitic  c=35f
xw_sel10 sel10  vss  cparasitic  c=5f
xwwl11  sel11  wwl_en  wwl11  vdd_wwl  vhv_data  vss  wwl_driver
xrwl11  sel11  rwl_en  rwl11  vdd_rwl  vss  rwl_driver
xrsl11  sel11  rsl_en  rsl_r  rsl11  vdd_rsl  vss  rsl_driver
xcell11 wwl11  wbl  rwl11  rsl11  rbl  vss  gc_cell
xdum11  rwl11  rblr  pch_b  vss  dummy_cell
xw_wwl11 wwl11  vss  cparasitic  c=16f
xw_rwl11 rwl11  vss  cparasitic  c=16f
xw_rsl11 rsl11  vss  cparasitic  c=35f
xw_sel11 sel11  vss  cparasitic  c=5f
xwwl12  sel12  wwl_en  wwl12  vdd_wwl  vhv_data  vss  wwl_driver
xrwl12  sel12  rwl_en  rwl12  vdd_rwl  vss  rwl_driver
xrsl12  sel12  rsl_en  rsl_r  rsl12  vdd_rsl  vss  rsl_driver
xcell12 wwl12  wbl  rwl12  rsl12  rbl  vss  gc_cell
xdum12  rwl12  rblr  pch_b  vss  dummy_cell
xw_wwl12 wwl12  vss  cparasitic  c=16f
xw_rwl12 rwl12  vss  cparasitic  c=16f
xw_rsl12 rsl12  vss  cparasitic  c=35f
xw_sel12 sel12  vss  cparasitic  c=5f
xwwl13  sel13  wwl_en  wwl13  vdd_wwl  vhv_data  vss  wwl_driver
xrwl13  sel13  rwl_en  rwl13  vdd_rwl  vss  rwl_driver
xrsl13  sel13  rsl_en  rsl_r  rsl13  vdd_rsl  vss  rsl_driver
xcell13 wwl13  wbl  rwl13  rsl13  rbl  vss  gc_cell
xdum13  rwl13  rblr  pch_b  vss  dummy_cell
xw_wwl13 wwl13  vss  cparasitic  c=16f
xw_rwl13 rwl13  vss  cparasitic  c=16f
xw_rsl13 rsl13  vss  cparasitic  c=35f
xw_sel13 sel13  vss  cparasitic  c=5f
xwwl14  sel14  wwl_en  wwl14  vdd_wwl  vhv_data  vss  wwl_driver
xrwl14  sel14  rwl_en  rwl14  vdd_rwl  vss  rwl_driver
xrsl14  sel14  rsl_en  rsl_r  rsl14  vdd_rsl  vss  rsl_driver
xcell14 wwl14  wbl  rwl14  rsl14  rbl  vss  gc_cell
xdum14  rwl14  rblr  pch_b  vss  dummy_cell
xw_wwl14 wwl14  vss  cparasitic  c=16f
xw_rwl14 rwl14  vss  cparasitic  c=16f
xw_rsl14 rsl14  vss  cparasitic  c=35f
xw_sel14 sel14  vss  cparasitic  c=5f
xwwl15  sel15  wwl_en  wwl15  vdd_wwl  vhv_data  vss  wwl_driver
xrwl15  sel15  rwl_en  rwl15  vdd_rwl  vss  rwl_driver
xrsl15  sel15  rsl_en  rsl_r  rsl15  vdd_rsl  vss  rsl_driver
xcell15 wwl15  wbl  rwl15  rsl15  rbl  vss  gc_cell
xdum15  rwl15  rblr  pch_b  vss  dummy_cell
xw_wwl15 wwl15  vss  cparasitic  c=16f
xw_rwl15 rwl15  vss  cparasitic  c=16f
xw_rsl15 rsl15  vss  cparasitic  c=35f
xw_sel15 sel15  vss  cparasitic  c=5f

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
