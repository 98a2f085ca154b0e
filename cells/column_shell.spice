* ============================================================================
* column_shell.spice   access timer and line loads around the core
* ============================================================================

.include access_timer.spice
.include core_wires.spice

* Everything of the column outside the drawn core, shared by the whole
* column and the read-path column: the access timer, the margin-mode
* inverter, the strobes from the timer to the core, which are not drawn
* yet, and the core's column lines, whose loads come from the drawing.
* With wiring=0 the core's own wiring is left out, for a bench that
* simulates the whole core extracted, which already holds it.
.subckt column_shell go write_en margin_en out outb rest bit1 bit0 wwl_en rsl_en
+ rsl_r rwl_en ref_en0 ref_en1 ref_en2 pch_w share_w clear_w pch_r share_r pch_b sae
+ force_n wbl rbl rblr wblr0 wblr1 wblr2 wwlr rwlr0 rwlr1 rwlr2 vdd_timer vdd_ctl
+ vdd_ref vss wiring=1

xtimer  go  write_en  margin_en  out  outb  rest  bit1  bit0  wwl_en  rsl_en
+ rsl_r  rwl_en  ref_en0  ref_en1  ref_en2  pch_w  share_w  clear_w  pch_r
+ share_r  pch_b  sae  vdd_timer  vdd_ctl  vss  access_timer
xforce_n force_n  margin_en  vdd_ref  vss  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Strobes: drawn in the core, plus an estimate from the timer
* ----------------------------------------------------------------------------

xw_wwl_en   wwl_en   vss  cparasitic  c={wiring*c_wwl_en + 5f}
xw_rwl_en   rwl_en   vss  cparasitic  c={wiring*c_rwl_en + 5f}
xw_rsl_en   rsl_en   vss  cparasitic  c={wiring*c_rsl_en + 5f}
xw_rsl_r    rsl_r    vss  cparasitic  c={wiring*c_rsl_r + 5f}
xw_pch_b    pch_b    vss  cparasitic  c={wiring*c_pch_b + 5f}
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
* Column and reference lines, drawn
* ----------------------------------------------------------------------------

xw_wbl    wbl    vss  cparasitic  c={wiring*c_wbl + 1a}
xw_rbl    rbl    vss  cparasitic  c={wiring*c_rbl + 1a}
xw_rblr   rblr   vss  cparasitic  c={wiring*c_rblr + 1a}
xw_wblr0  wblr0  vss  cparasitic  c={wiring*c_wblr0 + 1a}
xw_wblr1  wblr1  vss  cparasitic  c={wiring*c_wblr1 + 1a}
xw_wblr2  wblr2  vss  cparasitic  c={wiring*c_wblr2 + 1a}
* the reference lines cross the macro's sixteen columns
xw_wwlr   wwlr   vss  cparasitic  c={wiring*c_wwlr + c_wwl_macro}
xw_rwlr0  rwlr0  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rwlr1  rwlr1  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rwlr2  rwlr2  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}

.ends column_shell

* ----------------------------------------------------------------------------
* Row lines: drawn in the core, and over the macro's other fifteen columns
* ----------------------------------------------------------------------------

.subckt row_loads wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10
+ rsl11 rsl12 rsl13 rsl14 rsl15 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9
+ sel10 sel11 sel12 sel13 sel14 sel15 vss wiring=1

xw_wwl0   wwl0   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl0   rwl0   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl0   rsl0   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel0   sel0   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl1   wwl1   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl1   rwl1   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl1   rsl1   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel1   sel1   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl2   wwl2   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl2   rwl2   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl2   rsl2   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel2   sel2   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl3   wwl3   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl3   rwl3   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl3   rsl3   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel3   sel3   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl4   wwl4   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl4   rwl4   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl4   rsl4   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel4   sel4   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl5   wwl5   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl5   rwl5   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl5   rsl5   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel5   sel5   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl6   wwl6   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl6   rwl6   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl6   rsl6   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel6   sel6   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl7   wwl7   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl7   rwl7   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl7   rsl7   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel7   sel7   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl8   wwl8   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl8   rwl8   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl8   rsl8   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel8   sel8   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl9   wwl9   vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl9   rwl9   vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl9   rsl9   vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel9   sel9   vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl10  wwl10  vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl10  rwl10  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl10  rsl10  vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel10  sel10  vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl11  wwl11  vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl11  rwl11  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl11  rsl11  vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel11  sel11  vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl12  wwl12  vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl12  rwl12  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl12  rsl12  vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel12  sel12  vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl13  wwl13  vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl13  rwl13  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl13  rsl13  vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel13  sel13  vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl14  wwl14  vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl14  rwl14  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl14  rsl14  vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel14  sel14  vss  cparasitic  c={wiring*c_sel_row + 1a}
xw_wwl15  wwl15  vss  cparasitic  c={wiring*c_wwl_row + c_wwl_macro}
xw_rwl15  rwl15  vss  cparasitic  c={wiring*c_rwl_row + c_rwl_macro}
xw_rsl15  rsl15  vss  cparasitic  c={wiring*c_rsl_row + c_rsl_macro}
xw_sel15  sel15  vss  cparasitic  c={wiring*c_sel_row + 1a}

.ends row_loads
