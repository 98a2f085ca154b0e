* ============================================================================
* column_cells.sp   column harness with the sequencer as kit cells
* ============================================================================

* Included by the benches that run the logic at transistor level, after
* they define the source vlevel of the node 'level' (the stored level of
* the other fifteen columns) and drive the nodes NAME_a of the logic
* inputs (benches/tester_cosim.sp, or recorded sources).
* The column, the logic and the bench drivers have supplies of their own
* (vdd, vdd_logic, vdd_drive), so that each can be measured.

.include $ROOT/cells/column.spice
.include $ROOT/benches/other_columns.sp
.include $ROOT/build/logic/sequencer.spice

* ----------------------------------------------------------------------------
* Supplies, from 0 V
* ----------------------------------------------------------------------------

vvdd    vdd        0  pwl(0 0 10n {vdd})
vlogic  vdd_logic  0  pwl(0 0 10n {vdd})
vdrive  vdd_drive  0  pwl(0 0 10n {vdd})
vvhv    vhv        0  pwl(0 0 10n {vhv})
vother  vdd_other  0  pwl(0 0 10n {vdd})
vforce  vref_force 0  0

* ----------------------------------------------------------------------------
* Inputs: the nodes NAME_a come from the tester or from sources
* ----------------------------------------------------------------------------

* each input reaches the logic through a kit buffer, as from a pad
xdrv_clk     clk     clk_a  vdd_drive  0  sg13g2_buf_2
xdrv_rst_n   rst_n   rst_n_a  vdd_drive  0  sg13g2_buf_2
xdrv_req     req     req_a  vdd_drive  0  sg13g2_buf_2
xdrv_we      we      we_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr3   addr3   addr3_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr2   addr2   addr2_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr1   addr1   addr1_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr0   addr0   addr0_a  vdd_drive  0  sg13g2_buf_2
xdrv_wdata1  wdata1  wdata1_a  vdd_drive  0  sg13g2_buf_2
xdrv_wdata0  wdata0  wdata0_a  vdd_drive  0  sg13g2_buf_2
xdrv_margin  margin  margin_a  vdd_drive  0  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Sequencer cells
* ----------------------------------------------------------------------------

xlogic clk rst_n req we addr3 addr2 addr1 addr0 wdata1 wdata0 margin sa_out
+ rdata1 rdata0 valid cmp sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7
+ sel6 sel5 sel4 sel3 sel2 sel1 sel0 rsl_en_n wwl_en wwlr_en rwl_en refsel2
+ refsel1 refsel0 t3 t2 t1 pch_w share_w pch_r share_r pch_b sae force
+ vdd_logic 0 domgain_sequencer

* the tester's read-back pins carry one kit input each
xload_rdata1 rdata1_load  rdata1  vdd_drive  0  sg13g2_buf_1
xload_rdata0 rdata0_load  rdata0  vdd_drive  0  sg13g2_buf_1
xload_valid  valid_load  valid  vdd_drive  0  sg13g2_buf_1
xload_cmp    cmp_load  cmp  vdd_drive  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Column and the other fifteen columns
* ----------------------------------------------------------------------------

xcol sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 wwl_en wwlr_en rwl_en refsel0 refsel1 refsel2 rsl_en_n t1 t2 t3
+ pch_w share_w pch_r share_r pch_b sae force vref_force sa_out wwl0 wwl1 wwl2
+ wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 wwlr
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+ rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8
+ rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 vdd vhv 0 column
* The other columns' precharge strobe is a copy on their own supply, so
* their strobe load counts against neither this column's driver nor power.
xpch_other  pch_other  xcol.pch_b_b  vdd_other  0  sg13g2_buf_8

xothers wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12
+ wwl13 wwl14 wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9
+ rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3
+ rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 level
+ pch_other vdd_other 0 other_columns
