* ============================================================================
* column.spice   one 16-row column with references, drivers and sensing
* ============================================================================

.include gc_cell.spice
.include dummy_cell.spice
.include wwl_driver.spice
.include rwl_driver.spice
.include rsl_driver.spice
.include level_gen.spice
.include ref_gen.spice
.include bl_precharge.spice
.include sense_amp.spice

* Row lines are ports, so that a bench can load them with the other
* fifteen columns of the macro. Port groups, in order: controls from the
* sequencer, vref_force and sa_out; row lines; supplies.
.subckt column sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 wwl_en wwlr_en rwl_en refsel0 refsel1 refsel2
+ rsl_en_n t1 t2 t3 pch_w share_w pch_r share_r pch_b sae force vref_force
+ sa_out wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3
+ rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd vhv
+ vss

* ----------------------------------------------------------------------------
* Control inputs: kit buffers and the wires they drive
* ----------------------------------------------------------------------------

* column-wide strobes, about 100 um of wire each
xbuf_wwl_en    wwl_en_b   wwl_en    vdd  vss  sg13g2_buf_4
xbuf_rwl_en    rwl_en_b   rwl_en    vdd  vss  sg13g2_buf_4
xbuf_rsl_en_n  rsl_en_n_b   rsl_en_n  vdd  vss  sg13g2_buf_4
xbuf_pch_b     pch_b_b   pch_b     vdd  vss  sg13g2_buf_4
xbuf_sae       sae_b   sae       vdd  vss  sg13g2_buf_4
xbuf_wwlr_en   wwlr_en_b   wwlr_en   vdd  vss  sg13g2_buf_2
xbuf_refsel0   refsel0_b   refsel0   vdd  vss  sg13g2_buf_2
xbuf_refsel1   refsel1_b   refsel1   vdd  vss  sg13g2_buf_2
xbuf_refsel2   refsel2_b   refsel2   vdd  vss  sg13g2_buf_2
xbuf_t1        t1_b   t1        vdd  vss  sg13g2_buf_2
xbuf_t2        t2_b   t2        vdd  vss  sg13g2_buf_2
xbuf_t3        t3_b   t3        vdd  vss  sg13g2_buf_2
xbuf_pch_w     pch_w_b   pch_w     vdd  vss  sg13g2_buf_2
xbuf_share_w   share_w_b   share_w   vdd  vss  sg13g2_buf_2
xbuf_pch_r     pch_r_b   pch_r     vdd  vss  sg13g2_buf_2
xbuf_share_r   share_r_b   share_r   vdd  vss  sg13g2_buf_2
xbuf_force     force_b   force     vdd  vss  sg13g2_buf_2
xforce_n       force_n   force_b   vdd  vss  sg13g2_inv_1
xw_wwl_en      wwl_en_b  vss  cparasitic  c=20f
xw_rwl_en      rwl_en_b  vss  cparasitic  c=20f
xw_rsl_en_n    rsl_en_n_b  vss  cparasitic  c=20f
xw_pch_b       pch_b_b  vss  cparasitic  c=20f
xw_sae         sae_b  vss  cparasitic  c=20f
xw_wwlr_en     wwlr_en_b  vss  cparasitic  c=20f
xw_refsel0     refsel0_b  vss  cparasitic  c=20f
xw_refsel1     refsel1_b  vss  cparasitic  c=20f
xw_refsel2     refsel2_b  vss  cparasitic  c=20f
xw_t1          t1_b  vss  cparasitic  c=20f
xw_t2          t2_b  vss  cparasitic  c=20f
xw_t3          t3_b  vss  cparasitic  c=20f
xw_pch_w       pch_w_b  vss  cparasitic  c=20f
xw_share_w     share_w_b  vss  cparasitic  c=20f
xw_pch_r       pch_r_b  vss  cparasitic  c=20f
xw_share_r     share_r_b  vss  cparasitic  c=20f
xw_force       force_b  vss  cparasitic  c=20f

* row selects
xbuf_sel0     sel0_b  sel0  vdd  vss  sg13g2_buf_1
xbuf_sel1     sel1_b  sel1  vdd  vss  sg13g2_buf_1
xbuf_sel2     sel2_b  sel2  vdd  vss  sg13g2_buf_1
xbuf_sel3     sel3_b  sel3  vdd  vss  sg13g2_buf_1
xbuf_sel4     sel4_b  sel4  vdd  vss  sg13g2_buf_1
xbuf_sel5     sel5_b  sel5  vdd  vss  sg13g2_buf_1
xbuf_sel6     sel6_b  sel6  vdd  vss  sg13g2_buf_1
xbuf_sel7     sel7_b  sel7  vdd  vss  sg13g2_buf_1
xbuf_sel8     sel8_b  sel8  vdd  vss  sg13g2_buf_1
xbuf_sel9     sel9_b  sel9  vdd  vss  sg13g2_buf_1
xbuf_sel10    sel10_b  sel10  vdd  vss  sg13g2_buf_1
xbuf_sel11    sel11_b  sel11  vdd  vss  sg13g2_buf_1
xbuf_sel12    sel12_b  sel12  vdd  vss  sg13g2_buf_1
xbuf_sel13    sel13_b  sel13  vdd  vss  sg13g2_buf_1
xbuf_sel14    sel14_b  sel14  vdd  vss  sg13g2_buf_1
xbuf_sel15    sel15_b  sel15  vdd  vss  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Data rows: drivers, cell on RBL, dummy on RBLR, row wires
* ----------------------------------------------------------------------------

xwwl0   sel0_b  wwl_en_b    wwl0  vdd  vhv  vss  wwl_driver
xrwl0   sel0_b  rwl_en_b    rwl0  vdd  vss  rwl_driver
xrsl0   sel0_b  rsl_en_n_b  rsl0  vdd  vss  rsl_driver
xcell0  wwl0  wbl  rwl0  rsl0  rbl  vss  gc_cell
xdum0   rwl0  rblr  pch_b_b  vss  dummy_cell
xw_wwl0  wwl0  vss  cparasitic  c=16f
xw_rwl0  rwl0  vss  cparasitic  c=16f
xw_rsl0  rsl0  vss  cparasitic  c=35f

xwwl1   sel1_b  wwl_en_b    wwl1  vdd  vhv  vss  wwl_driver
xrwl1   sel1_b  rwl_en_b    rwl1  vdd  vss  rwl_driver
xrsl1   sel1_b  rsl_en_n_b  rsl1  vdd  vss  rsl_driver
xcell1  wwl1  wbl  rwl1  rsl1  rbl  vss  gc_cell
xdum1   rwl1  rblr  pch_b_b  vss  dummy_cell
xw_wwl1  wwl1  vss  cparasitic  c=16f
xw_rwl1  rwl1  vss  cparasitic  c=16f
xw_rsl1  rsl1  vss  cparasitic  c=35f

xwwl2   sel2_b  wwl_en_b    wwl2  vdd  vhv  vss  wwl_driver
xrwl2   sel2_b  rwl_en_b    rwl2  vdd  vss  rwl_driver
xrsl2   sel2_b  rsl_en_n_b  rsl2  vdd  vss  rsl_driver
xcell2  wwl2  wbl  rwl2  rsl2  rbl  vss  gc_cell
xdum2   rwl2  rblr  pch_b_b  vss  dummy_cell
xw_wwl2  wwl2  vss  cparasitic  c=16f
xw_rwl2  rwl2  vss  cparasitic  c=16f
xw_rsl2  rsl2  vss  cparasitic  c=35f

xwwl3   sel3_b  wwl_en_b    wwl3  vdd  vhv  vss  wwl_driver
xrwl3   sel3_b  rwl_en_b    rwl3  vdd  vss  rwl_driver
xrsl3   sel3_b  rsl_en_n_b  rsl3  vdd  vss  rsl_driver
xcell3  wwl3  wbl  rwl3  rsl3  rbl  vss  gc_cell
xdum3   rwl3  rblr  pch_b_b  vss  dummy_cell
xw_wwl3  wwl3  vss  cparasitic  c=16f
xw_rwl3  rwl3  vss  cparasitic  c=16f
xw_rsl3  rsl3  vss  cparasitic  c=35f

xwwl4   sel4_b  wwl_en_b    wwl4  vdd  vhv  vss  wwl_driver
xrwl4   sel4_b  rwl_en_b    rwl4  vdd  vss  rwl_driver
xrsl4   sel4_b  rsl_en_n_b  rsl4  vdd  vss  rsl_driver
xcell4  wwl4  wbl  rwl4  rsl4  rbl  vss  gc_cell
xdum4   rwl4  rblr  pch_b_b  vss  dummy_cell
xw_wwl4  wwl4  vss  cparasitic  c=16f
xw_rwl4  rwl4  vss  cparasitic  c=16f
xw_rsl4  rsl4  vss  cparasitic  c=35f

xwwl5   sel5_b  wwl_en_b    wwl5  vdd  vhv  vss  wwl_driver
xrwl5   sel5_b  rwl_en_b    rwl5  vdd  vss  rwl_driver
xrsl5   sel5_b  rsl_en_n_b  rsl5  vdd  vss  rsl_driver
xcell5  wwl5  wbl  rwl5  rsl5  rbl  vss  gc_cell
xdum5   rwl5  rblr  pch_b_b  vss  dummy_cell
xw_wwl5  wwl5  vss  cparasitic  c=16f
xw_rwl5  rwl5  vss  cparasitic  c=16f
xw_rsl5  rsl5  vss  cparasitic  c=35f

xwwl6   sel6_b  wwl_en_b    wwl6  vdd  vhv  vss  wwl_driver
xrwl6   sel6_b  rwl_en_b    rwl6  vdd  vss  rwl_driver
xrsl6   sel6_b  rsl_en_n_b  rsl6  vdd  vss  rsl_driver
xcell6  wwl6  wbl  rwl6  rsl6  rbl  vss  gc_cell
xdum6   rwl6  rblr  pch_b_b  vss  dummy_cell
xw_wwl6  wwl6  vss  cparasitic  c=16f
xw_rwl6  rwl6  vss  cparasitic  c=16f
xw_rsl6  rsl6  vss  cparasitic  c=35f

xwwl7   sel7_b  wwl_en_b    wwl7  vdd  vhv  vss  wwl_driver
xrwl7   sel7_b  rwl_en_b    rwl7  vdd  vss  rwl_driver
xrsl7   sel7_b  rsl_en_n_b  rsl7  vdd  vss  rsl_driver
xcell7  wwl7  wbl  rwl7  rsl7  rbl  vss  gc_cell
xdum7   rwl7  rblr  pch_b_b  vss  dummy_cell
xw_wwl7  wwl7  vss  cparasitic  c=16f
xw_rwl7  rwl7  vss  cparasitic  c=16f
xw_rsl7  rsl7  vss  cparasitic  c=35f

xwwl8   sel8_b  wwl_en_b    wwl8  vdd  vhv  vss  wwl_driver
xrwl8   sel8_b  rwl_en_b    rwl8  vdd  vss  rwl_driver
xrsl8   sel8_b  rsl_en_n_b  rsl8  vdd  vss  rsl_driver
xcell8  wwl8  wbl  rwl8  rsl8  rbl  vss  gc_cell
xdum8   rwl8  rblr  pch_b_b  vss  dummy_cell
xw_wwl8  wwl8  vss  cparasitic  c=16f
xw_rwl8  rwl8  vss  cparasitic  c=16f
xw_rsl8  rsl8  vss  cparasitic  c=35f

xwwl9   sel9_b  wwl_en_b    wwl9  vdd  vhv  vss  wwl_driver
xrwl9   sel9_b  rwl_en_b    rwl9  vdd  vss  rwl_driver
xrsl9   sel9_b  rsl_en_n_b  rsl9  vdd  vss  rsl_driver
xcell9  wwl9  wbl  rwl9  rsl9  rbl  vss  gc_cell
xdum9   rwl9  rblr  pch_b_b  vss  dummy_cell
xw_wwl9  wwl9  vss  cparasitic  c=16f
xw_rwl9  rwl9  vss  cparasitic  c=16f
xw_rsl9  rsl9  vss  cparasitic  c=35f

xwwl10  sel10_b  wwl_en_b    wwl10  vdd  vhv  vss  wwl_driver
xrwl10  sel10_b  rwl_en_b    rwl10  vdd  vss  rwl_driver
xrsl10  sel10_b  rsl_en_n_b  rsl10  vdd  vss  rsl_driver
xcell10 wwl10  wbl  rwl10  rsl10  rbl  vss  gc_cell
xdum10  rwl10  rblr  pch_b_b  vss  dummy_cell
xw_wwl10 wwl10  vss  cparasitic  c=16f
xw_rwl10 rwl10  vss  cparasitic  c=16f
xw_rsl10 rsl10  vss  cparasitic  c=35f

xwwl11  sel11_b  wwl_en_b    wwl11  vdd  vhv  vss  wwl_driver
xrwl11  sel11_b  rwl_en_b    rwl11  vdd  vss  rwl_driver
xrsl11  sel11_b  rsl_en_n_b  rsl11  vdd  vss  rsl_driver
xcell11 wwl11  wbl  rwl11  rsl11  rbl  vss  gc_cell
xdum11  rwl11  rblr  pch_b_b  vss  dummy_cell
xw_wwl11 wwl11  vss  cparasitic  c=16f
xw_rwl11 rwl11  vss  cparasitic  c=16f
xw_rsl11 rsl11  vss  cparasitic  c=35f

xwwl12  sel12_b  wwl_en_b    wwl12  vdd  vhv  vss  wwl_driver
xrwl12  sel12_b  rwl_en_b    rwl12  vdd  vss  rwl_driver
xrsl12  sel12_b  rsl_en_n_b  rsl12  vdd  vss  rsl_driver
xcell12 wwl12  wbl  rwl12  rsl12  rbl  vss  gc_cell
xdum12  rwl12  rblr  pch_b_b  vss  dummy_cell
xw_wwl12 wwl12  vss  cparasitic  c=16f
xw_rwl12 rwl12  vss  cparasitic  c=16f
xw_rsl12 rsl12  vss  cparasitic  c=35f

xwwl13  sel13_b  wwl_en_b    wwl13  vdd  vhv  vss  wwl_driver
xrwl13  sel13_b  rwl_en_b    rwl13  vdd  vss  rwl_driver
xrsl13  sel13_b  rsl_en_n_b  rsl13  vdd  vss  rsl_driver
xcell13 wwl13  wbl  rwl13  rsl13  rbl  vss  gc_cell
xdum13  rwl13  rblr  pch_b_b  vss  dummy_cell
xw_wwl13 wwl13  vss  cparasitic  c=16f
xw_rwl13 rwl13  vss  cparasitic  c=16f
xw_rsl13 rsl13  vss  cparasitic  c=35f

xwwl14  sel14_b  wwl_en_b    wwl14  vdd  vhv  vss  wwl_driver
xrwl14  sel14_b  rwl_en_b    rwl14  vdd  vss  rwl_driver
xrsl14  sel14_b  rsl_en_n_b  rsl14  vdd  vss  rsl_driver
xcell14 wwl14  wbl  rwl14  rsl14  rbl  vss  gc_cell
xdum14  rwl14  rblr  pch_b_b  vss  dummy_cell
xw_wwl14 wwl14  vss  cparasitic  c=16f
xw_rwl14 rwl14  vss  cparasitic  c=16f
xw_rsl14 rsl14  vss  cparasitic  c=35f

xwwl15  sel15_b  wwl_en_b    wwl15  vdd  vhv  vss  wwl_driver
xrwl15  sel15_b  rwl_en_b    rwl15  vdd  vss  rwl_driver
xrsl15  sel15_b  rsl_en_n_b  rsl15  vdd  vss  rsl_driver
xcell15 wwl15  wbl  rwl15  rsl15  rbl  vss  gc_cell
xdum15  rwl15  rblr  pch_b_b  vss  dummy_cell
xw_wwl15 wwl15  vss  cparasitic  c=16f
xw_rwl15 rwl15  vss  cparasitic  c=16f
xw_rsl15 rsl15  vss  cparasitic  c=35f

* ----------------------------------------------------------------------------
* Reference rows: RSL tied to VSS, cell on RBLR, dummy on RBL
* ----------------------------------------------------------------------------

* one driver writes all three rows, so its select is tied high
xwwlr    vdd  wwlr_en_b  wwlr  vdd  vhv  vss  wwl_driver
xw_wwlr  wwlr  vss  cparasitic  c=48f
xrwlr0   refsel0_b  rwl_en_b  rwlr0  vdd  vss  rwl_driver
xref0    wwlr  wblr0  rwlr0  vss  rblr  vss  gc_cell
xdumr0   rwlr0  rbl  pch_b_b  vss  dummy_cell
xw_rwlr0 rwlr0  vss  cparasitic  c=16f
xw_wblr0 wblr0  vss  cparasitic  c=3f
xrwlr1   refsel1_b  rwl_en_b  rwlr1  vdd  vss  rwl_driver
xref1    wwlr  wblr1  rwlr1  vss  rblr  vss  gc_cell
xdumr1   rwlr1  rbl  pch_b_b  vss  dummy_cell
xw_rwlr1 rwlr1  vss  cparasitic  c=16f
xw_wblr1 wblr1  vss  cparasitic  c=3f
xrwlr2   refsel2_b  rwl_en_b  rwlr2  vdd  vss  rwl_driver
xref2    wwlr  wblr2  rwlr2  vss  rblr  vss  gc_cell
xdumr2   rwlr2  rbl  pch_b_b  vss  dummy_cell
xw_rwlr2 rwlr2  vss  cparasitic  c=16f
xw_wblr2 wblr2  vss  cparasitic  c=3f

* ----------------------------------------------------------------------------
* Write levels, references, precharge and sensing
* ----------------------------------------------------------------------------

xlevel  t1_b  t2_b  t3_b  pch_w_b  share_w_b  wbl  vdd  vss  level_gen
xref    pch_r_b  share_r_b  force_b  force_n  vref_force  wblr0  wblr1  wblr2  vdd  vss  ref_gen
xpre    pch_b_b  rbl  rblr  vdd  vss  bl_precharge
xsa     rbl  rblr  sae_b  pch_b_b  out  outb  vdd  vss  sense_amp

* out drives the sequencer through one buffer; outb gets the same load
xout    sa_out      out   vdd  vss  sg13g2_buf_1
xoutb   outb_load   outb  vdd  vss  sg13g2_buf_1

* column lines over 19 rows
xw_wbl   wbl   vss  cparasitic  c=19f
xw_rbl   rbl   vss  cparasitic  c=19f
xw_rblr  rblr  vss  cparasitic  c=19f

.ends column
