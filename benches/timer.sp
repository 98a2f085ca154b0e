* domgain access timer testbench

* ============================================================================
* timer.sp   access timer on one read path
* ============================================================================

* One data cell and the three reference cells on the folded bitline pair,
* the bitline precharge and the sense amplifier, all driven by the timer.
* Cell and reference levels come from bench sources through the write
* transistors, so only the timer and the read path are under test here.

.include $ROOT/cells/gc_cell.spice
.include $ROOT/cells/dummy_cell.spice
.include $ROOT/cells/rwl_driver.spice
.include $ROOT/cells/bl_precharge.spice
.include $ROOT/cells/sense_amp.spice
.include $ROOT/cells/access_timer.spice

.param l_cell = {0.98 * vdd}
.param r01    = {0.46 * vdd}
.param r12    = {0.62 * vdd}
.param r23    = {0.81 * vdd}
.param period = 9n

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vvdd    vdd       0  pwl(0 0 10n {vdd})
vdrive  vdd_drive 0  pwl(0 0 10n {vdd})
vtimer  vdd_timer 0  pwl(0 0 10n {vdd})
vvhv    vhv       0  pwl(0 0 10n {vhv})

* ----------------------------------------------------------------------------
* Inputs through kit buffers
* ----------------------------------------------------------------------------

* accesses start at 30 ns, one a period: write, read, read, margin read, read
vgo_a   go_a   0  pwl(0 0
+ {30n} 0 {30.1n} {vdd} {30n+period/2} {vdd} {30.1n+period/2} 0
+ {30n+period} 0 {30.1n+period} {vdd} {30n+1.5*period} {vdd} {30.1n+1.5*period} 0
+ {30n+2*period} 0 {30.1n+2*period} {vdd} {30n+2.5*period} {vdd} {30.1n+2.5*period} 0
+ {30n+3*period} 0 {30.1n+3*period} {vdd} {30n+3.5*period} {vdd} {30.1n+3.5*period} 0
+ {30n+4*period} 0 {30.1n+4*period} {vdd} {30n+4.5*period} {vdd} {30.1n+4.5*period} 0)
vwe_a   we_a   0  pwl(0 0 {30n-period/2} 0 {30.1n-period/2} {vdd}
+ {30n+period/2} {vdd} {30.1n+period/2} 0)
vmg_a   mg_a   0  pwl(0 0 {30n+2.5*period} 0 {30.1n+2.5*period} {vdd}
+ {30n+3.5*period} {vdd} {30.1n+3.5*period} 0)
xgo  go         go_a  vdd  0  sg13g2_buf_2
xwe  write_en   we_a  vdd  0  sg13g2_buf_1
xmg  margin_en  mg_a  vdd  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Timer and strobe loads
* ----------------------------------------------------------------------------

xtimer go write_en margin_en out outb rest bit1 bit0 wwl_en rsl_en rsl_r rwl_en
+ ref_en0 ref_en1 ref_en2 pch_w share_w clear_w pch_r share_r pch_b sae vdd_timer
+ vdd_drive 0 access_timer

* column-wide strobes: wire and fifteen more driver inputs
cw_wwl   wwl_en  0  36f
cw_rslw  rsl_en  0  36f
cw_rslr  rsl_r   0  36f
cw_rwl   rwl_en  0  30f
cw_pchb  pch_b   0  20f
cw_loc1  pch_w   0  15f
cw_loc2  share_w 0  15f
cw_loc3  clear_w 0  10f
cw_loc4  pch_r   0  15f
cw_loc5  share_r 0  15f
xl_rest  rest_l  rest  vdd  0  sg13g2_inv_1
xl_bit1  bit1_l  bit1  vdd  0  sg13g2_inv_1
xl_bit0  bit0_l  bit0  vdd  0  sg13g2_inv_1

* ----------------------------------------------------------------------------
* Read path
* ----------------------------------------------------------------------------

xpre  pch_b  rbl  rblr  vdd  0  bl_precharge
xsa   rbl  rblr  sae  pch_b  out  outb  vdd  0  sense_amp
xw_rbl   rbl   0  cparasitic  c=19f
xw_rblr  rblr  0  cparasitic  c=19f

* data row: cell written from a bench source at the start, RSL from a buffer
vwwl  wwl  0  pwl(0 0 12n {vhv} 25n {vhv} 25.5n 0)
vwbl  wbl  0  {l_cell}
xrsl  rsl  rsl_r_n  vdd  0  sg13g2_buf_8
xrsln rsl_r_n  rsl_r  vdd  0  sg13g2_inv_1
xrwl  vdd  rwl_en  rwl  vdd  0  rwl_driver
xcell wwl  wbl  rwl  rsl  rbl  0  gc_cell
xdum  rwl  rblr  pch_b  0  dummy_cell
cw_rwl_line rwl 0 16f

* reference rows, word line held high, lines at the reference levels
vwwlr wwlr 0  pwl(0 0 10n {vhv})
vr0   wblr0 0 {r01}
vr1   wblr1 0 {r12}
vr2   wblr2 0 {r23}
xrwl0 vdd  ref_en0  rwlr0  vdd  0  rwl_driver
xrwl1 vdd  ref_en1  rwlr1  vdd  0  rwl_driver
xrwl2 vdd  ref_en2  rwlr2  vdd  0  rwl_driver
xref0 wwlr wblr0 rwlr0 0 rblr 0 gc_cell
xref1 wwlr wblr1 rwlr1 0 rblr 0 gc_cell
xref2 wwlr wblr2 rwlr2 0 rblr 0 gc_cell
xdr0  rwlr0  rbl  pch_b  0  dummy_cell
xdr1  rwlr1  rbl  pch_b  0  dummy_cell
xdr2  rwlr2  rbl  pch_b  0  dummy_cell

* the other fifteen data rows, word lines low
xo1  0 rbl  pch_b 0 dummy_cell
xo2  0 rbl  pch_b 0 dummy_cell
xo3  0 rbl  pch_b 0 dummy_cell
xo4  0 rbl  pch_b 0 dummy_cell
xo5  0 rbl  pch_b 0 dummy_cell
xo6  0 rbl  pch_b 0 dummy_cell
xo7  0 rbl  pch_b 0 dummy_cell
xo8  0 rbl  pch_b 0 dummy_cell
xo9  0 rbl  pch_b 0 dummy_cell
xo10 0 rbl  pch_b 0 dummy_cell
xo11 0 rbl  pch_b 0 dummy_cell
xo12 0 rbl  pch_b 0 dummy_cell
xo13 0 rbl  pch_b 0 dummy_cell
xo14 0 rbl  pch_b 0 dummy_cell
xo15 0 rbl  pch_b 0 dummy_cell
xp1  0 rblr pch_b 0 dummy_cell
xp2  0 rblr pch_b 0 dummy_cell
xp3  0 rblr pch_b 0 dummy_cell
xp4  0 rblr pch_b 0 dummy_cell
xp5  0 rblr pch_b 0 dummy_cell
xp6  0 rblr pch_b 0 dummy_cell
xp7  0 rblr pch_b 0 dummy_cell
xp8  0 rblr pch_b 0 dummy_cell
xp9  0 rblr pch_b 0 dummy_cell
xp10 0 rblr pch_b 0 dummy_cell
xp11 0 rblr pch_b 0 dummy_cell
xp12 0 rblr pch_b 0 dummy_cell
xp13 0 rblr pch_b 0 dummy_cell
xp14 0 rblr pch_b 0 dummy_cell
xp15 0 rblr pch_b 0 dummy_cell

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
save go write_en margin_en rest bit1 bit0 wwl_en rsl_en rsl_r rwl_en ref_en0
+ ref_en1 ref_en2 pch_w share_w clear_w pch_r share_r pch_b sae out outb rbl
+ rblr rsl rwl rwlr0 rwlr1 rwlr2 vvdd#branch vdrive#branch vtimer#branch
tran 20p 80n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata timer.dat go write_en margin_en rest bit1 bit0 wwl_en rsl_en rsl_r rwl_en
+ ref_en0 ref_en1 ref_en2 pch_w share_w clear_w pch_r share_r pch_b sae out
+ outb rbl rblr rsl rwl rwlr0 rwlr1 rwlr2 vvdd#branch vdrive#branch vtimer#branch
.endc
