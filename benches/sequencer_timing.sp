* domgain sequencer timing bench: input setup and hold, output delays

* ============================================================================
* sequencer_timing.sp   delays of the sequencer cells at one corner
* ============================================================================

* Sources through kit buffers give a write of L3 to row 15 at 30 ns, a read
* of it at 54 ns, a write of L2 to row 0 at 78 ns, an idle edge at 102 ns
* and a margin read of row 15 at 126 ns. CLK runs at 24 ns, so that the
* stand-in's delay chain is back at rest before each edge. Each input moves
* while its latch is open, so its delay to the column control is measured
* directly. A setup is that delay less the go delay, so that the controls
* are still before go rises, and the hold is the time from CLK to the
* closing of the input latches.

.include $ROOT/build/logic/sequencer.spice

vlogic  vdd_logic  0  pwl(0 0 10n {vdd})
vdrive  vdd_drive  0  pwl(0 0 10n {vdd})
vstand  vdd_stand  0  pwl(0 0 10n {vdd})

* ----------------------------------------------------------------------------
* Inputs
* ----------------------------------------------------------------------------

vin_clk    clk_a  0  pwl(0 0 30n 0 30.08n {vdd} 42n {vdd} 42.08n 0 54n 0 54.08n {vdd}
+ 66n {vdd} 66.08n 0 78n 0 78.08n {vdd} 90n {vdd} 90.08n 0 102n 0 102.08n {vdd}
+ 114n {vdd} 114.08n 0 126n 0 126.08n {vdd} 138n {vdd} 138.08n 0 150n 0 150.08n {vdd}
+ 162n {vdd} 162.08n 0)
vin_rst_n  rst_n_a  0  pwl(0 0 20n 0 20.08n {vdd})
vin_req    req_a  0  pwl(0 0 24n 0 24.08n {vdd} 96n {vdd} 96.08n 0 120n 0 120.08n {vdd}
+ 144n {vdd} 144.08n 0)
vin_we     we_a  0  pwl(0 0 24n 0 24.08n {vdd} 48n {vdd} 48.08n 0 72n 0 72.08n {vdd}
+ 120n {vdd} 120.08n 0)
vin_addr3  addr3_a  0  pwl(0 0 24n 0 24.08n {vdd} 72n {vdd} 72.08n 0 120n 0
+ 120.08n {vdd})
vin_addr2  addr2_a  0  pwl(0 0 24n 0 24.08n {vdd} 72n {vdd} 72.08n 0 120n 0
+ 120.08n {vdd})
vin_addr1  addr1_a  0  pwl(0 0 24n 0 24.08n {vdd} 72n {vdd} 72.08n 0 120n 0
+ 120.08n {vdd})
vin_addr0  addr0_a  0  pwl(0 0 24n 0 24.08n {vdd} 72n {vdd} 72.08n 0 120n 0
+ 120.08n {vdd})
vin_wdata1 wdata1_a  0  pwl(0 0 24n 0 24.08n {vdd})
vin_wdata0 wdata0_a  0  pwl(0 0 24n 0 24.08n {vdd} 48n {vdd} 48.08n 0)
vin_margin margin_a  0  pwl(0 0 120n 0 120.08n {vdd} 144n {vdd} 144.08n 0)

xdrv_clk    clk    clk_a  vdd_drive  0  sg13g2_buf_2
xdrv_rst_n  rst_n  rst_n_a  vdd_drive  0  sg13g2_buf_2
xdrv_req    req    req_a  vdd_drive  0  sg13g2_buf_2
xdrv_we     we     we_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr3  addr3  addr3_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr2  addr2  addr2_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr1  addr1  addr1_a  vdd_drive  0  sg13g2_buf_2
xdrv_addr0  addr0  addr0_a  vdd_drive  0  sg13g2_buf_2
xdrv_wdata1 wdata1 wdata1_a  vdd_drive  0  sg13g2_buf_2
xdrv_wdata0 wdata0 wdata0_a  vdd_drive  0  sg13g2_buf_2
xdrv_margin margin margin_a  vdd_drive  0  sg13g2_buf_2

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

.control
save clk go req we addr3 wdata1 margin sel15 sel0 write_en t2 margin_en rest
+ rdata1 rdata0 valid cmp xlogic.open xlogic.requested vdd_logic
tran 20p 160n
meas tran supply find v(vdd_logic) at=25n
let half = supply / 2
meas tran clock_a when v(clk)=$&half rise=1
meas tran go_a when v(go)=$&half rise=1
meas tran closed_a when v(xlogic.open)=$&half fall=1 td=29n
meas tran sel_in trig v(addr3) val=$&half rise=1 targ v(sel15) val=$&half rise=1
meas tran sel_out trig v(addr3) val=$&half fall=1 targ v(sel0) val=$&half rise=1 td=70n
meas tran write_in trig v(we) val=$&half rise=1 targ v(write_en) val=$&half rise=1
meas tran data_in trig v(wdata1) val=$&half rise=1 targ v(t2) val=$&half rise=1
meas tran margin_in trig v(margin) val=$&half rise=1 targ v(margin_en) val=$&half rise=1
meas tran request_in trig v(req) val=$&half rise=1 targ v(xlogic.requested) val=$&half rise=1
meas tran rdata_out trig v(clk) val=$&half rise=3 targ v(rdata1) val=$&half rise=1
meas tran valid_up trig v(clk) val=$&half rise=3 targ v(valid) val=$&half rise=1
meas tran valid_down trig v(clk) val=$&half rise=4 targ v(valid) val=$&half fall=1
meas tran cmp_out trig v(clk) val=$&half rise=6 targ v(cmp) val=$&half rise=1
meas tran rdata_read find v(rdata0) at=100n
meas tran cmp_read find v(cmp) at=158n
let go_delay_ps = (go_a - clock_a) * 1e12
let hold_ps = (closed_a - clock_a) * 1e12
let setup_addr_ps = (max(sel_in, sel_out) - go_a + clock_a) * 1e12
let setup_we_ps = (write_in - go_a + clock_a) * 1e12
let setup_wdata_ps = (data_in - go_a + clock_a) * 1e12
let setup_margin_ps = (margin_in - go_a + clock_a) * 1e12
let setup_req_ps = request_in * 1e12
let rdata_delay_ps = rdata_out * 1e12
let valid_rise_delay_ps = valid_up * 1e12
let valid_fall_delay_ps = valid_down * 1e12
let cmp_delay_ps = cmp_out * 1e12
let results_right = (rdata_read gt half) * (cmp_read gt half)
print go_delay_ps hold_ps setup_addr_ps setup_we_ps setup_wdata_ps setup_margin_ps setup_req_ps
print rdata_delay_ps valid_rise_delay_ps valid_fall_delay_ps cmp_delay_ps results_right
.endc
