* domgain cell read bench: read current of one gain cell against its level

* ============================================================================
* cell_read.sp   read current against SN, RBL near its precharge
* ============================================================================

.include $ROOT/cells/gc_cell.spice

.param rbl_drop = 0.45

vsweep  snf  0  0
xcell   0  0  rwl  0  rbl  0  gc_cell
vsn     xcell.sn  snf  0
vrwl    rwl  0  {vdd}
vrbl    rbl  0  {vdd - rbl_drop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
dc vsweep 0 1.4 0.01
let iread = -i(vrbl)
wrdata cell_read.dat iread
meas dc floor_v when iread=6.5u cross=1
meas dc iread_l3_ua find iread at=1.08
let iread_l3_ua = iread_l3_ua * 1e6
print iread_l3_ua
.endc
