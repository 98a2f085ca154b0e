* domgain core levels bench: each level written to one cell of the whole core and read

* ============================================================================
* core_levels.sp   one write and one read of every level, whole core
* ============================================================================

* The other fifteen columns hold L3, the worst case for the RSL drop. All
* sixteen rows are whole, so the drawn core is simulated as extracted; its
* inner nets are flat, as row_cell_net.
vlevel  level  0  pwl(0 0 10n {vdd})

* delay at or above the largest time step, or the Icarus bridge reverses time
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/cosim_rtl_levels.vvp"]

.include $ROOT/cells/column.spice
.include $ROOT/benches/column_rtl.sp
* the whole core's extraction holds its own wiring, so the column adds
* only the row lines over the other columns and the timer's strobes
.param column_wiring = 0

.control
save sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r xcol.out xcol.outb
+ xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows_xcell0_sn xcol.xcore.xrows_xcell5_sn xcol.xcore.xrows_xcell10_sn xcol.xcore.xrows_xcell15_sn
+ xcol.xcore.xbase_xref0_sn xcol.xcore.xbase_xref1_sn xcol.xcore.xbase_xref2_sn level rsl0 rsl5 rsl10 rsl15
tran 100p 190n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15
+ t1 t2 t3 clk bit1 bit0 rest xcol.wwl_en xcol.pch_b xcol.share_r xcol.out xcol.outb
+ xcol.ref_en0 xcol.ref_en1 xcol.ref_en2 xcol.pch_w xcol.share_w xcol.pch_r
+ xcol.xcore.xrows_xcell0_sn xcol.xcore.xrows_xcell5_sn xcol.xcore.xrows_xcell10_sn xcol.xcore.xrows_xcell15_sn
+ xcol.xcore.xbase_xref0_sn xcol.xcore.xbase_xref1_sn xcol.xcore.xbase_xref2_sn level rsl0 rsl5 rsl10 rsl15
.endc
