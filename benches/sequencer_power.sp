* domgain sequencer power bench: logic energy per write and read pair at 20 MHz

* ============================================================================
* sequencer_power.sp   sequencer cells against a stand-in access timer
* ============================================================================

* The logic has its own supply vdd_logic. The tester's inputs arrive through
* kit buffers on vdd_drive, and a stand-in of the access timer made of kit
* cells answers go on vdd_stand, so neither counts against the logic.

.include $ROOT/build/logic/sequencer.spice

vlogic  vdd_logic  0  pwl(0 0 10n {vdd})
vdrive  vdd_drive  0  pwl(0 0 10n {vdd})
vstand  vdd_stand  0  pwl(0 0 10n {vdd})

* ----------------------------------------------------------------------------
* Tester
* ----------------------------------------------------------------------------

* delay at or above the largest time step, or the Icarus bridge reverses time
.model tester d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/cosim_cells_power.vvp"]

atester [ rdata1_d rdata0_d valid_d cmp_d ] [ clk_d rst_n_d req_d we_d addr3_d
+ addr2_d addr1_d addr0_d wdata1_d wdata0_d margin_d ] tester

adrive [ clk_d rst_n_d req_d we_d addr3_d addr2_d addr1_d addr0_d wdata1_d
+ wdata0_d margin_d ]
+ [ clk_a rst_n_a req_a we_a addr3_a addr2_a addr1_a addr0_a wdata1_a wdata0_a
+ margin_a ] tester_out
.model tester_out dac_bridge out_low=0 out_high={vdd} t_rise=80p t_fall=80p

aread [ rdata1_l rdata0_l valid_l cmp_l ] [ rdata1_d rdata0_d valid_d cmp_d ] tester_in
.model tester_in adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd} rise_delay=10p fall_delay=10p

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

xload_rdata1  rdata1_l  rdata1  vdd_drive  0  sg13g2_buf_1
xload_rdata0  rdata0_l  rdata0  vdd_drive  0  sg13g2_buf_1
xload_valid   valid_l   valid   vdd_drive  0  sg13g2_buf_1
xload_cmp     cmp_l     cmp     vdd_drive  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Sequencer cells
* ----------------------------------------------------------------------------

xlogic clk rst_n req we addr3 addr2 addr1 addr0 wdata1 wdata0 margin rest bit1
+ bit0 rdata1 rdata0 valid cmp sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8
+ sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 go write_en margin_en t3 t2 t1
+ vdd_logic 0 domgain_sequencer

* ----------------------------------------------------------------------------
* Column inputs: one kit buffer each, as the column's own input stage
* ----------------------------------------------------------------------------

xin_sel0   sel0_b   sel0   vdd_stand  0  sg13g2_buf_1
xin_sel1   sel1_b   sel1   vdd_stand  0  sg13g2_buf_1
xin_sel2   sel2_b   sel2   vdd_stand  0  sg13g2_buf_1
xin_sel3   sel3_b   sel3   vdd_stand  0  sg13g2_buf_1
xin_sel4   sel4_b   sel4   vdd_stand  0  sg13g2_buf_1
xin_sel5   sel5_b   sel5   vdd_stand  0  sg13g2_buf_1
xin_sel6   sel6_b   sel6   vdd_stand  0  sg13g2_buf_1
xin_sel7   sel7_b   sel7   vdd_stand  0  sg13g2_buf_1
xin_sel8   sel8_b   sel8   vdd_stand  0  sg13g2_buf_1
xin_sel9   sel9_b   sel9   vdd_stand  0  sg13g2_buf_1
xin_sel10  sel10_b  sel10  vdd_stand  0  sg13g2_buf_1
xin_sel11  sel11_b  sel11  vdd_stand  0  sg13g2_buf_1
xin_sel12  sel12_b  sel12  vdd_stand  0  sg13g2_buf_1
xin_sel13  sel13_b  sel13  vdd_stand  0  sg13g2_buf_1
xin_sel14  sel14_b  sel14  vdd_stand  0  sg13g2_buf_1
xin_sel15  sel15_b  sel15  vdd_stand  0  sg13g2_buf_1
xin_go         go_b         go         vdd_stand  0  sg13g2_buf_2
xin_write_en   write_en_b   write_en   vdd_stand  0  sg13g2_buf_2
xin_margin_en  margin_en_b  margin_en  vdd_stand  0  sg13g2_buf_2
xin_t1         t1_b         t1         vdd_stand  0  sg13g2_buf_2
xin_t2         t2_b         t2         vdd_stand  0  sg13g2_buf_2
xin_t3         t3_b         t3         vdd_stand  0  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Access timer stand-in
* ----------------------------------------------------------------------------

* go sets busy, and a chain of delay cells (about 0.35 ns each at tt)
* returns it after about 8 ns. A read clears the result flops from about
* 2.1 ns to 2.8 ns and loads them at 3.5 ns and 5.6 ns from the code of the
* last write, which the power program reads back.
xhigh   high  vdd_stand  0  sg13g2_tiehi
xbusy   busy  go_b  high  done_n  vdd_stand  0  sg13g2_dfrbpq_1
xrest   rest  busy  vdd_stand  0  sg13g2_inv_1

xd1   d1   busy  vdd_stand  0  sg13g2_dlygate4sd3_1
xd2   d2   d1    vdd_stand  0  sg13g2_dlygate4sd3_1
xd3   d3   d2    vdd_stand  0  sg13g2_dlygate4sd3_1
xd4   d4   d3    vdd_stand  0  sg13g2_dlygate4sd3_1
xd5   d5   d4    vdd_stand  0  sg13g2_dlygate4sd3_1
xd6   d6   d5    vdd_stand  0  sg13g2_dlygate4sd3_1
xd7   d7   d6    vdd_stand  0  sg13g2_dlygate4sd3_1
xd8   d8   d7    vdd_stand  0  sg13g2_dlygate4sd3_1
xd9   d9   d8    vdd_stand  0  sg13g2_dlygate4sd3_1
xd10  d10  d9    vdd_stand  0  sg13g2_dlygate4sd3_1
xd11  d11  d10   vdd_stand  0  sg13g2_dlygate4sd3_1
xd12  d12  d11   vdd_stand  0  sg13g2_dlygate4sd3_1
xd13  d13  d12   vdd_stand  0  sg13g2_dlygate4sd3_1
xd14  d14  d13   vdd_stand  0  sg13g2_dlygate4sd3_1
xd15  d15  d14   vdd_stand  0  sg13g2_dlygate4sd3_1
xd16  d16  d15   vdd_stand  0  sg13g2_dlygate4sd3_1
xd17  d17  d16   vdd_stand  0  sg13g2_dlygate4sd3_1
xd18  d18  d17   vdd_stand  0  sg13g2_dlygate4sd3_1
xd19  d19  d18   vdd_stand  0  sg13g2_dlygate4sd3_1
xd20  d20  d19   vdd_stand  0  sg13g2_dlygate4sd3_1
xd21  d21  d20   vdd_stand  0  sg13g2_dlygate4sd3_1
xd22  d22  d21   vdd_stand  0  sg13g2_dlygate4sd3_1
xdone   done_n  d22  vdd_stand  0  sg13g2_inv_1

xread    read    write_en_b  vdd_stand  0  sg13g2_inv_1
xnormal  normal  write_en_b  margin_en_b  vdd_stand  0  sg13g2_nor2_1
xclear   clear_n  d8   d6  read  vdd_stand  0  sg13g2_nand3b_1
xstep1   step1  d10  read    vdd_stand  0  sg13g2_and2_1
xstep2   step2  d16  normal  vdd_stand  0  sg13g2_and2_1
xt2_n    t2_n   t2_b  vdd_stand  0  sg13g2_inv_1
xlow     low    t1_b  t2_n  t3_b  vdd_stand  0  sg13g2_a21o_1
xbit1    bit1   step1  t2_b  clear_n  vdd_stand  0  sg13g2_dfrbpq_1
xbit0    bit0   step2  low   clear_n  vdd_stand  0  sg13g2_dfrbpq_1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

* The window starts half a period before the write of pair 1, which is the
* third go, and spans seven pairs, as the tester's meas_start_ns and
* meas_stop_ns do.
.control
save vlogic#branch vdd_logic go clk rest bit1 bit0 valid rdata1 rdata0
tran 100p 1010n
meas tran go_pair1 when v(go)=0.6 rise=3
let start = go_pair1 - 25n
let stop = start + 700n
let logic_power = -vlogic#branch * v(vdd_logic)
meas tran logic_energy integ logic_power from=$&start to=$&stop
let logic_pj_per_pair = logic_energy / 7 * 1e12
print logic_pj_per_pair
.endc
