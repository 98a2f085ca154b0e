* domgain levels bench: each level written to one cell and read

* ============================================================================
* levels.sp   one write and one read of every level
* ============================================================================

* The other fifteen columns hold L3, the worst case for the RSL drop. The
* read-path column keeps the run short enough for the mismatch samples.
vlevel  level  0  pwl(0 0 10n {vdd})

* delay at or above the largest time step, or the Icarus bridge reverses time
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/cosim_rtl_levels.vvp"]

.include $ROOT/benches/column_path.sp
.include $ROOT/benches/column_rtl.sp

.control
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r xcol.out xcol.outb
+ xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell5.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell15.sn
+ xcol.xcore.xbase.xref0.sn xcol.xcore.xbase.xref1.sn xcol.xcore.xbase.xref2.sn level rsl0 rsl5 rsl10 rsl15
tran 100p 190n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r xcol.out xcol.outb
+ xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows.xcell0.sn xcol.xcore.xrows.xcell5.sn xcol.xcore.xrows.xcell10.sn xcol.xcore.xrows.xcell15.sn
+ xcol.xcore.xbase.xref0.sn xcol.xcore.xbase.xref1.sn xcol.xcore.xbase.xref2.sn level rsl0 rsl5 rsl10 rsl15
.endc
