* ============================================================================
* column_cells.sp   column harness with the sequencer as kit cells
* ============================================================================

* Included by the column benches after they define the source vlevel of the
* node 'level' (the stored level of the other fifteen columns). The logic
* inputs NAME_a come from benches/tester_cosim.sp.

.include $ROOT/cells/column.spice
.include $ROOT/benches/other_columns.sp
.include $ROOT/benches/supplies.sp
.include $ROOT/build/logic/sequencer.spice

* ----------------------------------------------------------------------------
* Logic and pad supplies
* ----------------------------------------------------------------------------

vlogic  vdd_logic  0  pwl(0 0 10n {vdd})
vdrive  vdd_drive  0  pwl(0 0 10n {vdd})

* ----------------------------------------------------------------------------
* Pad buffers of the logic inputs
* ----------------------------------------------------------------------------

xdrv_clk     clk     clk_a     vdd_drive  0  sg13g2_buf_2
xdrv_rst_n   rst_n   rst_n_a   vdd_drive  0  sg13g2_buf_2
xdrv_req     req     req_a     vdd_drive  0  sg13g2_buf_2
xdrv_we      we      we_a      vdd_drive  0  sg13g2_buf_2
xdrv_addr3   addr3   addr3_a   vdd_drive  0  sg13g2_buf_2
xdrv_addr2   addr2   addr2_a   vdd_drive  0  sg13g2_buf_2
xdrv_addr1   addr1   addr1_a   vdd_drive  0  sg13g2_buf_2
xdrv_addr0   addr0   addr0_a   vdd_drive  0  sg13g2_buf_2
xdrv_wdata1  wdata1  wdata1_a  vdd_drive  0  sg13g2_buf_2
xdrv_wdata0  wdata0  wdata0_a  vdd_drive  0  sg13g2_buf_2
xdrv_margin  margin  margin_a  vdd_drive  0  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Sequencer cells
* ----------------------------------------------------------------------------

* outputs straight to the column pins
xlogic clk rst_n req we addr3 addr2 addr1 addr0 wdata1 wdata0 margin rest bit1
+ bit0 rdata1 rdata0 valid cmp sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 go write_en margin_en t3 t2 t1
+ vdd_logic 0 domgain_sequencer

* read-back pins, one kit input each
xload_rdata1  rdata1_load  rdata1  vdd_drive  0  sg13g2_buf_1
xload_rdata0  rdata0_load  rdata0  vdd_drive  0  sg13g2_buf_1
xload_valid   valid_load   valid   vdd_drive  0  sg13g2_buf_1
xload_cmp     cmp_load     cmp     vdd_drive  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column and the other fifteen columns
* ----------------------------------------------------------------------------

xcol sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 go write_en margin_en t1 t2 t3 vref_force rest bit1 bit0 wwl0
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6
+ rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 wbl vdd_timer vdd_ctl
+ vdd_wwl vhv_data vhv_ref vdd_rwl vdd_rsl vdd_level vdd_ref vdd_pre vdd_sa 0
+ column

* The other columns' precharge strobe is a copy on their own supply, so
* their strobe load counts against neither this column's driver nor power.
xpch_other  pch_other  xcol.pch_b  vdd_other  0  sg13g2_buf_8
xothers wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4
+ rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 level pch_other
+ vdd_other 0 other_columns
