* domgain disturb bench: storage-node loss of one row read back to back

* ============================================================================
* disturb.sp   bursts of reads of row 5 at L3 and at L1
* ============================================================================

* The other fifteen columns hold L0 and draw no read current, so row 5's RSL
* stays nearest VSS in each compare, which is the worst case for the loss.
vlevel  level  0  0

* delay at or above the largest time step, or the Icarus bridge reverses time
.model sequencer d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/cosim_rtl_disturb.vvp"]

.include $ROOT/cells/column.spice
.include $ROOT/benches/column_rtl.sp

.control
save clk rest sel5 t1 t2 t3 rsl5 xcol.wwl_en xcol.rsl_en xcol.rsl_r xcol.xcore.xrows.xcell5.sn
tran 100p 600n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata column.dat clk rest sel5 t1 t2 t3 rsl5 xcol.wwl_en xcol.rsl_en xcol.rsl_r xcol.xcore.xrows.xcell5.sn
.endc
