* domgain power bench: alternating write and read at 20 MHz, logic as cells

* ============================================================================
* power.sp   supply power of column and logic at 20 MHz accesses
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
save vvdd#branch vlogic#branch vvhv#branch vdrive#branch vdd vhv
tran 100p 960n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata supplies.dat vvdd#branch vlogic#branch vvhv#branch vdd vhv
.endc
