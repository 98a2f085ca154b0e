* domgain pattern bench: adjacent-level write-then-read of every cell

* ============================================================================
* pattern.sp   four passes of adjacent levels, written and read
* ============================================================================

* The other fifteen columns hold L3, the worst case for the RSL drop.
vlevel  level  0  pwl(0 0 10n {vdd})

* delay at or above the largest time step, or the Icarus bridge reverses time
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/cosim_rtl_pattern.vvp"]

.include $ROOT/benches/column_rtl.sp

.control
save xcol.wwl_en_b xcol.wwlr_en_b xcol.rwl_en_b xcol.t1_b xcol.t2_b xcol.t3_b
save xcol.sel0_b xcol.sel1_b xcol.sel2_b xcol.sel3_b xcol.sel4_b xcol.sel5_b xcol.sel6_b xcol.sel7_b
save xcol.sel8_b xcol.sel9_b xcol.sel10_b xcol.sel11_b xcol.sel12_b xcol.sel13_b xcol.sel14_b xcol.sel15_b
save xcol.refsel0_b xcol.refsel1_b xcol.refsel2_b
save xcol.xcell0.sn xcol.xcell1.sn xcol.xcell2.sn xcol.xcell3.sn xcol.xcell4.sn xcol.xcell5.sn
save xcol.xcell6.sn xcol.xcell7.sn xcol.xcell8.sn xcol.xcell9.sn xcol.xcell10.sn xcol.xcell11.sn
save xcol.xcell12.sn xcol.xcell13.sn xcol.xcell14.sn xcol.xcell15.sn
save xcol.xref0.sn xcol.xref1.sn xcol.xref2.sn
save xcol.xlevel.pch_on xcol.xlevel.share_on xcol.xref.pch_on xcol.xref.share_on
save xcol.rbl xcol.rblr xcol.out xcol.outb xcol.wbl sa_out xcol.wwl0 xcol.rwl0 xcol.rsl0 vvdd#branch vvhv#branch
tran 100p 1600n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat sa_out xcol.wwl_en_b xcol.wwlr_en_b xcol.rwl_en_b xcol.t1_b xcol.t2_b xcol.t3_b
+ xcol.sel0_b xcol.sel1_b xcol.sel2_b xcol.sel3_b xcol.sel4_b xcol.sel5_b xcol.sel6_b xcol.sel7_b
+ xcol.sel8_b xcol.sel9_b xcol.sel10_b xcol.sel11_b xcol.sel12_b xcol.sel13_b xcol.sel14_b xcol.sel15_b
+ xcol.refsel0_b xcol.refsel1_b xcol.refsel2_b
+ xcol.xcell0.sn xcol.xcell1.sn xcol.xcell2.sn xcol.xcell3.sn xcol.xcell4.sn xcol.xcell5.sn
+ xcol.xcell6.sn xcol.xcell7.sn xcol.xcell8.sn xcol.xcell9.sn xcol.xcell10.sn xcol.xcell11.sn
+ xcol.xcell12.sn xcol.xcell13.sn xcol.xcell14.sn xcol.xcell15.sn
+ xcol.xref0.sn xcol.xref1.sn xcol.xref2.sn
+ xcol.xlevel.pch_on xcol.xlevel.share_on xcol.xref.pch_on xcol.xref.share_on
.endc
