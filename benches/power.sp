* domgain power bench: alternating write and read at 20 MHz, logic as cells

* ============================================================================
* power.sp   block-group supply energy at 20 MHz accesses
* ============================================================================

* The other fifteen columns hold L3. Their bitline and read energy comes from
* vdd_other and is not counted; their gate loads on the row lines are.
vlevel  level  0  pwl(0 0 10n {vdd})

* delay at or above the largest time step, or the Icarus bridge reverses time
.model tester d_cosim simulation="ivlng" delay=100p
+ sim_args=["$ROOT/build/cosim/cosim_cells_power.vvp"]

.include $ROOT/benches/column_cells.sp
.include $ROOT/benches/tester_cosim.sp

.control
save vlogic#branch vs_timer#branch vs_ctl#branch vs_hvd#branch vs_wwl#branch
+ vs_hvr#branch vs_rwl#branch vs_rsl#branch vs_level#branch vs_ref#branch
+ vs_pre#branch vs_sa#branch
save vdd_logic vdd_timer vdd_ctl vhv_data vdd_wwl vhv_ref vdd_rwl vdd_rsl
+ vdd_level vdd_ref vdd_pre vdd_sa clk write_en

* the tester prints its window and errors only after its last two edges, at 1006 ns
tran 100p 1015n

set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supplies.dat vlogic#branch vs_timer#branch vs_ctl#branch vs_hvd#branch
+ vs_wwl#branch vs_hvr#branch vs_rwl#branch vs_rsl#branch vs_level#branch
+ vs_ref#branch vs_pre#branch vs_sa#branch vdd_logic vdd_timer vdd_ctl
+ vhv_data vdd_wwl vhv_ref vdd_rwl vdd_rsl vdd_level vdd_ref vdd_pre vdd_sa
+ clk write_en
.endc
