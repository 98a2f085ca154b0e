* ============================================================================
* column.spice   one 16-row column: drawn core, timer and line loads
* ============================================================================

.include column_core.spice
.include column_shell.spice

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
+ vdd_rwl vdd_rsl vdd_level vdd_ref vdd_pre vdd_sa vss column_core

xloads wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12
+ rsl13 rsl14 rsl15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11
+ sel12 sel13 sel14 sel15 vss row_loads wiring={wiring}

.ends column
