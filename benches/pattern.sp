* domgain pattern bench: adjacent-level write-then-read of every cell

* ============================================================================
* pattern.sp   one pass of adjacent levels, written and read
* ============================================================================

* Run by python/domgain/parts.py, one pass of the pattern a part, each from
* a supply ramp. The part's tester program, its length and the levels that
* the previous pass leaves in the nodes come in through the part tokens. The other
* fifteen columns hold L3, the worst case for the RSL drop.
vlevel  level  0  pwl(0 0 10n {vdd})

PART_PRESET

* delay at or above the largest time step, or the Icarus bridge reverses time
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["PART_MODEL"]

.include $ROOT/cells/column.spice
.include $ROOT/benches/column_rtl.sp

.control
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r xcol.out xcol.outb
+ xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell1.sn xcol.xcore.xrows.xcell2.sn xcol.xcore.xrows.xcell3.sn xcol.xcore.xrows.xcell4.sn xcol.xcore.xrows.xcell5.sn
+ xcol.xcore.xrows.xcell6.sn xcol.xcore.xrows.xcell7.sn xcol.xcore.xrows.xcell8.sn xcol.xcore.xrows.xcell9.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell11.sn
+ xcol.xcore.xrows.xcell12.sn xcol.xcore.xrows.xcell13.sn xcol.xcore.xrows.xcell14.sn xcol.xcore.xrows.xcell15.sn
+ xcol.xcore.xbase.xref0.sn xcol.xcore.xbase.xref1.sn xcol.xcore.xbase.xref2.sn xcol.rbl xcol.rblr wbl
tran 100p PART_STOP
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r xcol.out xcol.outb
+ xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell1.sn xcol.xcore.xrows.xcell2.sn xcol.xcore.xrows.xcell3.sn xcol.xcore.xrows.xcell4.sn xcol.xcore.xrows.xcell5.sn
+ xcol.xcore.xrows.xcell6.sn xcol.xcore.xrows.xcell7.sn xcol.xcore.xrows.xcell8.sn xcol.xcore.xrows.xcell9.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell11.sn
+ xcol.xcore.xrows.xcell12.sn xcol.xcore.xrows.xcell13.sn xcol.xcore.xrows.xcell14.sn xcol.xcore.xrows.xcell15.sn
+ xcol.xcore.xbase.xref0.sn xcol.xcore.xbase.xref1.sn xcol.xcore.xbase.xref2.sn xcol.rbl xcol.rblr wbl
.endc
