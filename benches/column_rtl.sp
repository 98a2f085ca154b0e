* ============================================================================
* column_rtl.sp   column harness with the sequencer RTL in d_cosim
* ============================================================================

* Included by the column benches after they define the d_cosim model
* 'sequencer' and the source vlevel, which sets the node 'level' (the
* stored level of the other fifteen columns), and include the column:
* cells/column.spice, or the read-path column of benches/column_path.sp.

.include $ROOT/benches/other_columns.sp
.include $ROOT/benches/supplies.sp

* ----------------------------------------------------------------------------
* Sequencer RTL and its bridges
* ----------------------------------------------------------------------------

* one vector each way, most significant bit first
asequencer [ rest_d bit1_d bit0_d ] [ clk_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d
+ sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d go_d write_en_d margin_en_d t3_d
+ t2_d t1_d ] sequencer

* each control leaves the logic through a kit buffer
adac [ clk_d sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d sel6_d
+ sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d go_d write_en_d margin_en_d t3_d
+ t2_d t1_d ]
+ [ clk_a sel15_a sel14_a sel13_a sel12_a sel11_a sel10_a sel9_a sel8_a sel7_a sel6_a
+ sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a go_a write_en_a margin_en_a t3_a
+ t2_a t1_a ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
+ input_load=1f

xdrv_clk        clk        clk_a  vdd  0  sg13g2_buf_1
xdrv_sel15      sel15      sel15_a  vdd  0  sg13g2_buf_1
xdrv_sel14      sel14      sel14_a  vdd  0  sg13g2_buf_1
xdrv_sel13      sel13      sel13_a  vdd  0  sg13g2_buf_1
xdrv_sel12      sel12      sel12_a  vdd  0  sg13g2_buf_1
xdrv_sel11      sel11      sel11_a  vdd  0  sg13g2_buf_1
xdrv_sel10      sel10      sel10_a  vdd  0  sg13g2_buf_1
xdrv_sel9       sel9       sel9_a  vdd  0  sg13g2_buf_1
xdrv_sel8       sel8       sel8_a  vdd  0  sg13g2_buf_1
xdrv_sel7       sel7       sel7_a  vdd  0  sg13g2_buf_1
xdrv_sel6       sel6       sel6_a  vdd  0  sg13g2_buf_1
xdrv_sel5       sel5       sel5_a  vdd  0  sg13g2_buf_1
xdrv_sel4       sel4       sel4_a  vdd  0  sg13g2_buf_1
xdrv_sel3       sel3       sel3_a  vdd  0  sg13g2_buf_1
xdrv_sel2       sel2       sel2_a  vdd  0  sg13g2_buf_1
xdrv_sel1       sel1       sel1_a  vdd  0  sg13g2_buf_1
xdrv_sel0       sel0       sel0_a  vdd  0  sg13g2_buf_1
xdrv_go         go         go_a  vdd  0  sg13g2_buf_2
xdrv_write_en   write_en   write_en_a  vdd  0  sg13g2_buf_1
xdrv_margin_en  margin_en  margin_en_a  vdd  0  sg13g2_buf_1
xdrv_t3         t3         t3_a  vdd  0  sg13g2_buf_1
xdrv_t2         t2         t2_a  vdd  0  sg13g2_buf_1
xdrv_t1         t1         t1_a  vdd  0  sg13g2_buf_1

* the timer's outputs each drive one kit input, as they do in the logic
xload_rest  rest_load  rest  vdd  0  sg13g2_buf_1
xload_bit1  bit1_load  bit1  vdd  0  sg13g2_buf_1
xload_bit0  bit0_load  bit0  vdd  0  sg13g2_buf_1
aadc [ rest bit1 bit0 ] [ rest_d bit1_d bit0_d ] logic_in
.model logic_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p

* ----------------------------------------------------------------------------
* Column and the other fifteen columns
* ----------------------------------------------------------------------------

* 1 adds the core's wiring as loads, for the leaves extracted one by one
.param column_wiring = 1

xcol sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13
+ sel14 sel15 go write_en margin_en t1 t2 t3 vref_force rest bit1 bit0 wwl0
+ wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14
+ wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11
+ rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4 rsl5 rsl6
+ rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 wbl vdd_timer vdd_ctl
+ vdd_wwl vhv_data vhv_ref vdd_rwl vdd_rsl vdd_level vdd_ref vdd_pre vdd_sa 0
+ column  wiring={column_wiring}

* The other columns' precharge strobe is a copy on their own supply, so
* their strobe load counts against neither this column's driver nor power.
xpch_other  pch_other  xcol.pch_b  vdd_other  0  sg13g2_buf_8
xothers wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+ wwl14 wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10
+ rwl11 rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1 rsl2 rsl3 rsl4
+ rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15 level pch_other
+ vdd_other 0 other_columns
