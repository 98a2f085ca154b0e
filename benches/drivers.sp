* domgain row-driver testbench

* ============================================================================
* drivers.sp   row drivers with sixteen columns of load
* ============================================================================

.include $ROOT/cells/gc_cell.spice
.include $ROOT/cells/wwl_driver.spice
.include $ROOT/cells/rwl_driver.spice
.include $ROOT/cells/rsl_driver.spice
.include sg13g2_stdcell.spice

* ============================================================================
* timing
* ============================================================================

.param ramp      = 100n
.param edge      = 100p
.param t_ref     = 292n
.param t_sel     = 300n
.param t_wsl     = 302n
.param t_wwl     = 304n
.param w_wwl     = 4n
.param t_wsl_end = 310n
.param t_rsl     = 314n
.param t_pch     = 317.5n
.param t_rwl     = 318n
.param w_rwl     = 2n
.param t_rsl_end = 322n

* ============================================================================
* supplies
* ============================================================================

vvdd      vdd      vss  pwl(0 0 {ramp} {vdd})
vvhv      vhv      vss  pwl(0 0 {ramp} {vhv})
vvss      vss      0    0

* one ammeter per driver supply pin
vi_wwl1   vdd      vdd_wwl1   0
vh_wwl1   vhv      vhv_wwl1   0
vi_wwl2   vdd      vdd_wwl2   0
vh_wwl2   vhv      vhv_wwl2   0
vi_wwlr   vdd      vdd_wwlr   0
vh_wwlr   vhv      vhv_wwlr   0
vi_rwl1   vdd      vdd_rwl1   0
vi_rwl2   vdd      vdd_rwl2   0
vi_rsl1   vdd      vdd_rsl1   0
vi_rsl2   vdd      vdd_rsl2   0
vi_pch    vdd      vdd_pch    0

* ============================================================================
* stimuli
* ============================================================================

* sources with real edges, each into its own kit buffer
vsel_in   sel_in   vss  pwl(0 0 {t_sel} 0 {t_sel+edge} {vdd})
vwwl_in   wwl_in   vss  pwl(0 0 {t_wwl} 0 {t_wwl+edge} {vdd} {t_wwl+w_wwl} {vdd} {t_wwl+w_wwl+edge} 0)
vrwl_in   rwl_in   vss  pwl(0 0 {t_rwl} 0 {t_rwl+edge} {vdd} {t_rwl+w_rwl} {vdd} {t_rwl+w_rwl+edge} 0)
vrsl_in   rsl_in   vss  pwl(0 0 {t_wsl} 0 {t_wsl+edge} {vdd} {t_wsl_end} {vdd} {t_wsl_end+edge} 0
+                           {t_rsl} 0 {t_rsl+edge} {vdd} {t_rsl_end} {vdd} {t_rsl_end+edge} 0)
vrslr_in  rslr_in  vss  pwl(0 0 {t_rsl} 0 {t_rsl+edge} {vdd} {t_rsl_end} {vdd} {t_rsl_end+edge} 0)
vref_in   ref_in   vss  pwl(0 0 {t_ref} 0 {t_ref+edge} {vdd} {t_ref+w_wwl} {vdd} {t_ref+w_wwl+edge} 0)
vpch_in   pch_in   vss  pwl(0 0 {ramp} {vdd} {t_pch} {vdd} {t_pch+edge} 0 {t_rwl+w_rwl+0.5n} 0 {t_rwl+w_rwl+0.5n+edge} {vdd})

* bitline precharge, and static write bitlines at L3 and L0
xpch      pch      pch_in   vdd  vss  sg13g2_buf_2
xwblh     wblh     vdd      vdd  vss  sg13g2_buf_2
xwbll     wbll     vss      vdd  vss  sg13g2_buf_2

* ============================================================================
* one column of a row
* ============================================================================

* The cell reads onto its own bitline, precharged one n threshold below VDD
* through 20 fF of wire and the drains of the 18 other cells on it. The RSL
* segment between this column and the next is 3/16 ohm and 35/16 fF.
.subckt read_column wwl wbl rwl rsl_near rsl pch vdd vss
xcell  wwl  wbl  rwl  rsl  rbl  vss  gc_cell
xpre   vdd  pch  rbl  vss  sg13_lv_nmos  w=2.0u  l=0.50u
xoff   rbl  vss  mid  vss  sg13_lv_nmos  w=1.0u  l=0.13u  m=18
xrblw  rbl  vss  cparasitic  c=20f
xrslr  rsl_near  rsl  rparasitic  r=0.1875
xrslw  rsl  vss  cparasitic  c=2.1875f
.ends read_column

* ============================================================================
* data rows
* ============================================================================

* Column 0 is the simulated column, at the far end of RSL, and holds L3 in
* both rows. The other fifteen hold L3 in row 1 and L0 in row 2.

* row 1, other columns at L3
xsel1    sel1     sel_in    vdd  vss  sg13g2_buf_2
xwe1     wwl_en1  wwl_in    vdd  vss  sg13g2_buf_2
xre1     rwl_en1  rwl_in    vdd  vss  sg13g2_buf_2
xse1     rsl_en1  rsl_in    vdd  vss  sg13g2_buf_2
xsr1     rsl_r1   rslr_in   vdd  vss  sg13g2_buf_2
xwwl1    sel1  wwl_en1  wwl1  vdd_wwl1  vhv_wwl1  vss  wwl_driver
xrwl1    sel1  rwl_en1  rwl1  vdd_rwl1  vss  rwl_driver
xrsl1    sel1  rsl_en1  rsl_r1  rsl1_0  vdd_rsl1  vss  rsl_driver
xwwlw1   wwl1  vss  cparasitic  c=23f
xrwlw1   rwl1  vss  cparasitic  c=23f
xcol1_15  wwl1  wblh  rwl1  rsl1_0   rsl1_1   pch  vdd_pch  vss  read_column
xcol1_14  wwl1  wblh  rwl1  rsl1_1   rsl1_2   pch  vdd_pch  vss  read_column
xcol1_13  wwl1  wblh  rwl1  rsl1_2   rsl1_3   pch  vdd_pch  vss  read_column
xcol1_12  wwl1  wblh  rwl1  rsl1_3   rsl1_4   pch  vdd_pch  vss  read_column
xcol1_11  wwl1  wblh  rwl1  rsl1_4   rsl1_5   pch  vdd_pch  vss  read_column
xcol1_10  wwl1  wblh  rwl1  rsl1_5   rsl1_6   pch  vdd_pch  vss  read_column
xcol1_9   wwl1  wblh  rwl1  rsl1_6   rsl1_7   pch  vdd_pch  vss  read_column
xcol1_8   wwl1  wblh  rwl1  rsl1_7   rsl1_8   pch  vdd_pch  vss  read_column
xcol1_7   wwl1  wblh  rwl1  rsl1_8   rsl1_9   pch  vdd_pch  vss  read_column
xcol1_6   wwl1  wblh  rwl1  rsl1_9   rsl1_10  pch  vdd_pch  vss  read_column
xcol1_5   wwl1  wblh  rwl1  rsl1_10  rsl1_11  pch  vdd_pch  vss  read_column
xcol1_4   wwl1  wblh  rwl1  rsl1_11  rsl1_12  pch  vdd_pch  vss  read_column
xcol1_3   wwl1  wblh  rwl1  rsl1_12  rsl1_13  pch  vdd_pch  vss  read_column
xcol1_2   wwl1  wblh  rwl1  rsl1_13  rsl1_14  pch  vdd_pch  vss  read_column
xcol1_1   wwl1  wblh  rwl1  rsl1_14  rsl1_15  pch  vdd_pch  vss  read_column
xcol1_0   wwl1  wblh  rwl1  rsl1_15  rsl1_16  pch  vdd_pch  vss  read_column

* row 2, other columns at L0
xsel2    sel2     sel_in    vdd  vss  sg13g2_buf_2
xwe2     wwl_en2  wwl_in    vdd  vss  sg13g2_buf_2
xre2     rwl_en2  rwl_in    vdd  vss  sg13g2_buf_2
xse2     rsl_en2  rsl_in    vdd  vss  sg13g2_buf_2
xsr2     rsl_r2   rslr_in   vdd  vss  sg13g2_buf_2
xwwl2    sel2  wwl_en2  wwl2  vdd_wwl2  vhv_wwl2  vss  wwl_driver
xrwl2    sel2  rwl_en2  rwl2  vdd_rwl2  vss  rwl_driver
xrsl2    sel2  rsl_en2  rsl_r2  rsl2_0  vdd_rsl2  vss  rsl_driver
xwwlw2   wwl2  vss  cparasitic  c=23f
xrwlw2   rwl2  vss  cparasitic  c=23f
xcol2_15  wwl2  wbll  rwl2  rsl2_0   rsl2_1   pch  vdd_pch  vss  read_column
xcol2_14  wwl2  wbll  rwl2  rsl2_1   rsl2_2   pch  vdd_pch  vss  read_column
xcol2_13  wwl2  wbll  rwl2  rsl2_2   rsl2_3   pch  vdd_pch  vss  read_column
xcol2_12  wwl2  wbll  rwl2  rsl2_3   rsl2_4   pch  vdd_pch  vss  read_column
xcol2_11  wwl2  wbll  rwl2  rsl2_4   rsl2_5   pch  vdd_pch  vss  read_column
xcol2_10  wwl2  wbll  rwl2  rsl2_5   rsl2_6   pch  vdd_pch  vss  read_column
xcol2_9   wwl2  wbll  rwl2  rsl2_6   rsl2_7   pch  vdd_pch  vss  read_column
xcol2_8   wwl2  wbll  rwl2  rsl2_7   rsl2_8   pch  vdd_pch  vss  read_column
xcol2_7   wwl2  wbll  rwl2  rsl2_8   rsl2_9   pch  vdd_pch  vss  read_column
xcol2_6   wwl2  wbll  rwl2  rsl2_9   rsl2_10  pch  vdd_pch  vss  read_column
xcol2_5   wwl2  wbll  rwl2  rsl2_10  rsl2_11  pch  vdd_pch  vss  read_column
xcol2_4   wwl2  wbll  rwl2  rsl2_11  rsl2_12  pch  vdd_pch  vss  read_column
xcol2_3   wwl2  wbll  rwl2  rsl2_12  rsl2_13  pch  vdd_pch  vss  read_column
xcol2_2   wwl2  wbll  rwl2  rsl2_13  rsl2_14  pch  vdd_pch  vss  read_column
xcol2_1   wwl2  wbll  rwl2  rsl2_14  rsl2_15  pch  vdd_pch  vss  read_column
xcol2_0   wwl2  wblh  rwl2  rsl2_15  rsl2_16  pch  vdd_pch  vss  read_column

* ============================================================================
* reference rows
* ============================================================================

* One driver, sel tied high, drives the three reference rows: three real
* cells and 45 more WT gates with their channels at 0 V, and 69 fF of wire.
xrefen    wwlr_en  ref_in   vdd  vss  sg13g2_buf_2
xwwlr     vdd_wwlr  wwlr_en  wwlr  vdd_wwlr  vhv_wwlr  vss  wwl_driver
xwwlrw    wwlr     vss      cparasitic  c=69f
xrcell0   wwlr  vss  vss  vss  vss  vss  gc_cell
xrcell1   wwlr  vss  vss  vss  vss  vss  gc_cell
xrcell2   wwlr  vss  vss  vss  vss  vss  gc_cell
xrwt      vss   wwlr  vss  vss  sg13_hv_nmos  w=1.0u  l=0.60u  m=45

* ============================================================================
* level shifter start-up
* ============================================================================

* Each case has its own rails, with sel and strobe low through buffers on
* the case's own VDD, and one data row of load.
vvdd_t    vdd_t    vss  pwl(0 0 {ramp} {vdd})
vvhv_t    vhv_t    vss  pwl(0 0 {ramp} {vhv})
vvdd_d    vdd_d    vss  pwl(0 0 {ramp} {vdd})
vvhv_d    vhv_d    vss  pwl(0 0 {ramp} 0 {2*ramp} {vhv})
vvdd_h    vdd_h    vss  pwl(0 0 {ramp} 0 {2*ramp} {vdd})
vvhv_h    vhv_h    vss  pwl(0 0 {ramp} {vhv})

.subckt startup_row vdd vhv wwl vss
xsel   sel     vss  vdd  vss  sg13g2_buf_2
xstb   strobe  vss  vdd  vss  sg13g2_buf_2
xdrv   sel  strobe  wwl  vdd  vhv  vss  wwl_driver
xwire  wwl  vss  cparasitic  c=23f
xcell  wwl  vss  vss  vss  vss  vss  gc_cell
xwt    vss  wwl  vss  vss  sg13_hv_nmos  w=1.0u  l=0.60u  m=15
.ends startup_row

xup_t     vdd_t  vhv_t  wwl_t  vss  startup_row
xup_d     vdd_d  vhv_d  wwl_d  vss  startup_row
xup_h     vdd_h  vhv_h  wwl_h  vss  startup_row

* ============================================================================
* run
* ============================================================================

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(vdd) v(vhv) v(vhv_wwl1) v(vhv_wwlr) v(wblh) v(wwl_en1) v(rwl_en1) v(rsl_en1) v(wwlr_en)
save v(wwl1) v(wwlr) v(rwl1) v(rsl1_16) v(rsl2_16) v(xcol1_0.xcell.sn) v(xcol1_0.rbl) v(xcol2_1.rbl)
save v(xwwl1.x) v(xwwl1.y) v(xwwl1.a) v(xwwl1.nb) v(xwwlr.x) v(xwwlr.y) v(xwwlr.a) v(xwwlr.nb)
save v(wwl_t) v(wwl_d) v(wwl_h) v(xup_t.xdrv.x) v(xup_d.xdrv.x) v(xup_h.xdrv.x)
save i(vi_wwl1) i(vh_wwl1) i(vi_wwlr) i(vh_wwlr) i(vi_rwl1) i(vi_rsl1) i(vvhv_t) i(vvhv_d) i(vvhv_h)
tran 50p 340n 0 200p

* supplies as reached
meas tran vdd_v find v(vdd) at=290n
meas tran vhv_v find v(vhv) at=290n
let vdd_half = vdd_v/2
let vhv_lo = 0.1*vhv_v
let vhv_hi = 0.9*vhv_v
let vdd_lo = 0.1*vdd_v
let vdd_hi = 0.9*vdd_v

* write word line, data row
meas tran t_wwl_up   when v(wwl_en1)=$&vdd_half rise=1 td=300n
meas tran t_wwl_dn   when v(wwl_en1)=$&vdd_half fall=1 td=300n
meas tran t_wwl_hi   when v(wwl1)=$&vhv_hi rise=1 td=300n
meas tran t_wwl_lo   when v(wwl1)=$&vhv_lo fall=1 td=300n
let wwl_rise_ns = (t_wwl_hi - t_wwl_up)*1e9
let wwl_fall_ns = (t_wwl_lo - t_wwl_dn)*1e9

* write word line, reference rows
meas tran t_ref_up   when v(wwlr_en)=$&vdd_half rise=1 td=290n
meas tran t_ref_dn   when v(wwlr_en)=$&vdd_half fall=1 td=290n
meas tran t_ref_hi   when v(wwlr)=$&vhv_hi rise=1 td=290n
meas tran t_ref_lo   when v(wwlr)=$&vhv_lo fall=1 td=290n
let wwl_ref_rise_ns = (t_ref_hi - t_ref_up)*1e9
let wwl_ref_fall_ns = (t_ref_lo - t_ref_dn)*1e9

* read word line
meas tran t_rwl_up   when v(rwl_en1)=$&vdd_half rise=1 td=300n
meas tran t_rwl_dn   when v(rwl_en1)=$&vdd_half fall=1 td=300n
meas tran t_rwl_10   when v(rwl1)=$&vdd_lo rise=1 td=300n
meas tran t_rwl_50   when v(rwl1)=$&vdd_half rise=1 td=300n
meas tran t_rwl_90   when v(rwl1)=$&vdd_hi rise=1 td=300n
meas tran t_rwl_lo   when v(rwl1)=$&vdd_lo fall=1 td=300n
let rwl_delay_ns = (t_rwl_90 - t_rwl_up)*1e9
let rwl_edge_ns  = (t_rwl_90 - t_rwl_10)*1e9
let rwl_fall_ns  = (t_rwl_lo - t_rwl_dn)*1e9

* read source line, far end, read access
meas tran t_rsl_dn   when v(rsl_en1)=$&vdd_half rise=1 td=312n
meas tran t_rsl_up   when v(rsl_en1)=$&vdd_half fall=1 td=312n
meas tran t_rsl_lo   when v(rsl1_16)=$&vdd_lo fall=1 td=312n
meas tran t_rsl_hi   when v(rsl1_16)=$&vdd_hi rise=1 td=320n
let rsl_fall_ns = (t_rsl_lo - t_rsl_dn)*1e9
let rsl_rise_ns = (t_rsl_hi - t_rsl_up)*1e9
meas tran rsl_max max v(rsl1_16) from=300n to=340n
meas tran rsl_min min v(rsl1_16) from=300n to=340n
let rsl_overshoot_mv  = (rsl_max - vdd_v)*1e3
let rsl_undershoot_mv = -rsl_min*1e3

* IR rise of RSL during the compare
* The latch integrates the cell current from RWL to the footer, taken here
* as 0.5 ns, so the rise is averaged over that window as well as taken at
* its end
let t_cmp = t_rwl_50 + 0.5e-9
let rsl_diff = v(rsl1_16) - v(rsl2_16)
meas tran rsl_l3   avg v(rsl1_16) from=$&t_rwl_50 to=$&t_cmp
meas tran rsl_l0   avg v(rsl2_16) from=$&t_rwl_50 to=$&t_cmp
meas tran rsl_mean avg rsl_diff   from=$&t_rwl_50 to=$&t_cmp
meas tran rsl_end  find rsl_diff  at=$&t_cmp
meas tran rsl_peak max rsl_diff   from=$&t_rwl_50 to=$&t_rwl_dn
let rsl_rise_l3_mv    = rsl_l3*1e3
let rsl_rise_l0_mv    = rsl_l0*1e3
let rsl_ir_diff_mv    = rsl_mean*1e3
let rsl_ir_compare_mv = rsl_end*1e3
let rsl_ir_peak_mv    = rsl_peak*1e3

* energy of one pulse
meas tran q_wwl_vhv  integ i(vh_wwl1) from=303n to=312n
meas tran q_wwl_vdd  integ i(vi_wwl1) from=303n to=312n
meas tran q_ref_vhv  integ i(vh_wwlr) from=291n to=299n
meas tran q_ref_vdd  integ i(vi_wwlr) from=291n to=299n
meas tran q_rwl      integ i(vi_rwl1) from=317n to=323n
meas tran q_rsl      integ i(vi_rsl1) from=313n to=327n
let wwl_pulse_vhv_fj     = q_wwl_vhv*vhv_v*1e15
let wwl_pulse_vdd_fj     = q_wwl_vdd*vdd_v*1e15
let wwl_ref_pulse_vhv_fj = q_ref_vhv*vhv_v*1e15
let wwl_ref_pulse_vdd_fj = q_ref_vdd*vdd_v*1e15
let rwl_pulse_fj         = q_rwl*vdd_v*1e15
let rsl_pulse_fj         = q_rsl*vdd_v*1e15

* idle current with sel low, and with sel high (the reference driver, and
* row 1 after its access). The RSL driver is taken with sel low only, since
* after the write its row's cells leak into RSL through ST and RT
meas tran i_wwl_vdd  avg i(vi_wwl1) from=250n to=290n
meas tran i_wwl_vhv  avg i(vh_wwl1) from=250n to=290n
meas tran i_wwlr_vhv avg i(vh_wwlr) from=250n to=290n
meas tran i_rwl      avg i(vi_rwl1) from=250n to=290n
meas tran i_rsl      avg i(vi_rsl1) from=250n to=290n
meas tran i_wwls_vhv avg i(vh_wwl1) from=330n to=340n
meas tran i_rwls     avg i(vi_rwl1) from=330n to=340n
let wwl_idle_vdd_na     = i_wwl_vdd*1e9
let wwl_idle_vhv_pa     = i_wwl_vhv*1e12
let wwl_idle_sel_vhv_pa = i_wwls_vhv*1e12
let wwl_ref_idle_vhv_pa = i_wwlr_vhv*1e12
let rwl_idle_na         = i_rwl*1e9
let rwl_idle_sel_na     = i_rwls*1e9
let rsl_idle_na         = i_rsl*1e9

* level shifter start-up: highest WWL during the ramps, and the settled x
* node of the lowest case
meas tran up_t  max v(wwl_t) from=0 to=290n
meas tran up_d  max v(wwl_d) from=0 to=290n
meas tran up_h  max v(wwl_h) from=0 to=290n
meas tran up_m  max v(wwl1)  from=0 to=290n
meas tran x_t   find v(xup_t.xdrv.x) at=290n
meas tran x_d   find v(xup_d.xdrv.x) at=290n
meas tran x_h   find v(xup_h.xdrv.x) at=290n
meas tran iup_t avg i(vvhv_t) from=250n to=290n
meas tran iup_d avg i(vvhv_d) from=250n to=290n
meas tran iup_h avg i(vvhv_h) from=250n to=290n
let startup_together_mv  = up_t*1e3
let startup_vdd_first_mv = up_d*1e3
let startup_vhv_first_mv = up_h*1e3
let startup_column_mv    = up_m*1e3
let x_low = (x_t + x_d - abs(x_t - x_d))/2
let startup_shifter_v    = (x_low + x_h - abs(x_low - x_h))/2
let startup_idle_vhv_pa  = -(iup_t + iup_d + iup_h)*1e12/3

* hv stress: the largest voltage between two terminals of any hv device in
* the data and reference word-line drivers, or across a WT gate
let stress = abs(v(xwwl1.x))
let term = abs(v(xwwl1.y))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(wwl1))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwl1.x)-v(xwwl1.y))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(vhv_wwl1)-v(xwwl1.x))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(vhv_wwl1)-v(xwwl1.y))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(wwl1)-v(xwwl1.x))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(vhv_wwl1)-v(wwl1))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwl1.x)-v(xwwl1.a))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwl1.y)-v(xwwl1.nb))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwlr.x))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwlr.y))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(wwlr))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwlr.x)-v(xwwlr.y))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(vhv_wwlr)-v(xwwlr.x))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(vhv_wwlr)-v(xwwlr.y))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(wwlr)-v(xwwlr.x))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(vhv_wwlr)-v(wwlr))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwlr.x)-v(xwwlr.a))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(xwwlr.y)-v(xwwlr.nb))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(wwl1)-v(xcol1_0.xcell.sn))
let stress = (stress + term + abs(stress - term))/2
let term = abs(v(wwl1)-v(wblh))
let stress = (stress + term + abs(stress - term))/2
let hv_stress_v = vecmax(stress)
let over = stress gt 3.0
meas tran hv_over integ over from=0 to=340n
let hv_over_ps = hv_over*1e12

print wwl_rise_ns wwl_fall_ns wwl_ref_rise_ns wwl_ref_fall_ns
print rwl_delay_ns rwl_edge_ns rwl_fall_ns
print rsl_fall_ns rsl_rise_ns rsl_overshoot_mv rsl_undershoot_mv rsl_rise_l3_mv rsl_rise_l0_mv rsl_ir_diff_mv rsl_ir_compare_mv rsl_ir_peak_mv
print wwl_pulse_vhv_fj wwl_pulse_vdd_fj wwl_ref_pulse_vhv_fj wwl_ref_pulse_vdd_fj rwl_pulse_fj rsl_pulse_fj
print wwl_idle_vdd_na wwl_idle_vhv_pa wwl_idle_sel_vhv_pa wwl_ref_idle_vhv_pa rwl_idle_na rwl_idle_sel_na rsl_idle_na
print hv_stress_v hv_over_ps
print startup_together_mv startup_vdd_first_mv startup_vhv_first_mv startup_column_mv startup_shifter_v startup_idle_vhv_pa
wrdata drivers.dat v(wwl1) v(wwlr) v(rwl1) v(rsl1_16) v(rsl2_16) v(xwwl1.x) v(xwwl1.y) v(wwl_en1) v(rwl_en1) v(rsl_en1) v(xcol1_0.xcell.sn) v(xcol1_0.rbl) v(xcol2_1.rbl) v(wwl_t) v(wwl_d) v(wwl_h)
.endc

.end
