* domgain retention bench: every level read after 30 us and 60 us holds

* ============================================================================
* retention.sp   holds with WBL at VSS and at VDD, then reads
* ============================================================================

* Run by python/domgain/parts.py, one part for each held WBL, whose recorded
* tester inputs come in through the part token. The logic runs as cells, because
* the Icarus bridge needs its delay above the largest time step, and a hold
* needs long steps. CLK is stopped and REQ held low in the holds, so the step
* is bounded by the fourth argument of tran and not by the printing step.
vlevel  level  0  pwl(0 0 10n {vdd})

.include $ROOT/benches/column_cells.sp
.include PART_STIMULUS

* WBL at VDD in a hold: the column leaves WBL floating at rest, so a bench
* switch holds it while wbl_hold is high
xhold_n   hold_n  wbl_hold_a  vdd  0  sg13g2_inv_1
xhold     wbl     hold_n      vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u

.control
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk valid rdata1 rdata0 bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r
+ xcol.out xcol.outb xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell1.sn xcol.xcore.xrows.xcell2.sn xcol.xcore.xrows.xcell3.sn xcol.xcore.xrows.xcell4.sn xcol.xcore.xrows.xcell5.sn
+ xcol.xcore.xrows.xcell6.sn xcol.xcore.xrows.xcell7.sn xcol.xcore.xrows.xcell8.sn xcol.xcore.xrows.xcell9.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell11.sn
+ xcol.xcore.xrows.xcell12.sn xcol.xcore.xrows.xcell13.sn xcol.xcore.xrows.xcell14.sn xcol.xcore.xrows.xcell15.sn
+ xcol.xcore.xbase.xref0.sn xcol.xcore.xbase.xref1.sn xcol.xcore.xbase.xref2.sn wbl
tran 20n 60.4u 0 20n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk valid rdata1 rdata0 bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r
+ xcol.out xcol.outb xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell1.sn xcol.xcore.xrows.xcell2.sn xcol.xcore.xrows.xcell3.sn xcol.xcore.xrows.xcell4.sn xcol.xcore.xrows.xcell5.sn
+ xcol.xcore.xrows.xcell6.sn xcol.xcore.xrows.xcell7.sn xcol.xcore.xrows.xcell8.sn xcol.xcore.xrows.xcell9.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell11.sn
+ xcol.xcore.xrows.xcell12.sn xcol.xcore.xrows.xcell13.sn xcol.xcore.xrows.xcell14.sn xcol.xcore.xrows.xcell15.sn
+ xcol.xcore.xbase.xref0.sn xcol.xcore.xbase.xref1.sn xcol.xcore.xbase.xref2.sn wbl
.endc
