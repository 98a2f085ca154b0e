* ============================================================================
* column_rtl.sp   column harness with the sequencer RTL in d_cosim
* ============================================================================

* Included by the column benches after they define the d_cosim model
* 'sequencer' and the source vlevel, which sets the node 'level' (the
* stored level of the other fifteen columns).

.include $ROOT/cells/column.spice
.include $ROOT/benches/other_columns.sp

* ----------------------------------------------------------------------------
* Supplies, from 0 V
* ----------------------------------------------------------------------------

vvdd    vdd        0  pwl(0 0 10n {vdd})
vvhv    vhv        0  pwl(0 0 10n {vhv})
vother  vdd_other  0  pwl(0 0 10n {vdd})
vforce  vref_force 0  0

* ----------------------------------------------------------------------------
* Sequencer RTL and its bridges
* ----------------------------------------------------------------------------

* controls, most significant bit first
asequencer [ sa_d ] [ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d
+ sel8_d sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rsl_en_n_d
+ wwl_en_d wwlr_en_d rwl_en_d refsel2_d refsel1_d refsel0_d t3_d t2_d t1_d
+ pch_w_d share_w_d pch_r_d share_r_d pch_b_d sae_d force_d ] sequencer

* each control leaves the logic through a kit buffer
adac [ sel15_d sel14_d sel13_d sel12_d sel11_d sel10_d sel9_d sel8_d sel7_d
+ sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d rsl_en_n_d wwl_en_d
+ wwlr_en_d rwl_en_d refsel2_d refsel1_d refsel0_d t3_d t2_d t1_d pch_w_d
+ share_w_d pch_r_d share_r_d pch_b_d sae_d force_d ]
+ [ sel15_a sel14_a sel13_a sel12_a sel11_a sel10_a sel9_a sel8_a sel7_a
+ sel6_a sel5_a sel4_a sel3_a sel2_a sel1_a sel0_a rsl_en_n_a wwl_en_a
+ wwlr_en_a rwl_en_a refsel2_a refsel1_a refsel0_a t3_a t2_a t1_a pch_w_a
+ share_w_a pch_r_a share_r_a pch_b_a sae_a force_a ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p
+ input_load=1f

xdrv_sel15     sel15     sel15_a  vdd  0  sg13g2_buf_1
xdrv_sel14     sel14     sel14_a  vdd  0  sg13g2_buf_1
xdrv_sel13     sel13     sel13_a  vdd  0  sg13g2_buf_1
xdrv_sel12     sel12     sel12_a  vdd  0  sg13g2_buf_1
xdrv_sel11     sel11     sel11_a  vdd  0  sg13g2_buf_1
xdrv_sel10     sel10     sel10_a  vdd  0  sg13g2_buf_1
xdrv_sel9      sel9      sel9_a  vdd  0  sg13g2_buf_1
xdrv_sel8      sel8      sel8_a  vdd  0  sg13g2_buf_1
xdrv_sel7      sel7      sel7_a  vdd  0  sg13g2_buf_1
xdrv_sel6      sel6      sel6_a  vdd  0  sg13g2_buf_1
xdrv_sel5      sel5      sel5_a  vdd  0  sg13g2_buf_1
xdrv_sel4      sel4      sel4_a  vdd  0  sg13g2_buf_1
xdrv_sel3      sel3      sel3_a  vdd  0  sg13g2_buf_1
xdrv_sel2      sel2      sel2_a  vdd  0  sg13g2_buf_1
xdrv_sel1      sel1      sel1_a  vdd  0  sg13g2_buf_1
xdrv_sel0      sel0      sel0_a  vdd  0  sg13g2_buf_1
xdrv_rsl_en_n  rsl_en_n  rsl_en_n_a  vdd  0  sg13g2_buf_1
xdrv_wwl_en    wwl_en    wwl_en_a  vdd  0  sg13g2_buf_1
xdrv_wwlr_en   wwlr_en   wwlr_en_a  vdd  0  sg13g2_buf_1
xdrv_rwl_en    rwl_en    rwl_en_a  vdd  0  sg13g2_buf_1
xdrv_refsel2   refsel2   refsel2_a  vdd  0  sg13g2_buf_1
xdrv_refsel1   refsel1   refsel1_a  vdd  0  sg13g2_buf_1
xdrv_refsel0   refsel0   refsel0_a  vdd  0  sg13g2_buf_1
xdrv_t3        t3        t3_a  vdd  0  sg13g2_buf_1
xdrv_t2        t2        t2_a  vdd  0  sg13g2_buf_1
xdrv_t1        t1        t1_a  vdd  0  sg13g2_buf_1
xdrv_pch_w     pch_w     pch_w_a  vdd  0  sg13g2_buf_1
xdrv_share_w   share_w   share_w_a  vdd  0  sg13g2_buf_1
xdrv_pch_r     pch_r     pch_r_a  vdd  0  sg13g2_buf_1
xdrv_share_r   share_r   share_r_a  vdd  0  sg13g2_buf_1
xdrv_pch_b     pch_b     pch_b_a  vdd  0  sg13g2_buf_1
xdrv_sae       sae       sae_a  vdd  0  sg13g2_buf_1
xdrv_force     force     force_a  vdd  0  sg13g2_buf_1

aadc [ sa_out ] [ sa_d ] logic_in
.model logic_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p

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
