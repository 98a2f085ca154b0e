* domgain word-line driver start-up from every supply order

* ============================================================================
* wwl_startup.sp   word-line drivers from both supplies ramping
* ============================================================================

* Three drivers with the data word line's load, row idle: VDD before VHV,
* VHV before VDD, and both together. Each must leave its word line low once
* both supplies are up, and must not hold it high on the way.

.include $ROOT/cells/wwl_driver.spice
.include $ROOT/cells/gc_cell.spice

.subckt startup_row vdd vhv vss
xdrv   vss  vss  wwl  vdd  vhv  vss  wwl_driver
xwire  wwl  vss  cparasitic  c=16f
xwt    vss  wwl  vss  vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
xcell  wwl  vss  vss  vdd  vss  vss  gc_cell
.ends startup_row

* ramps of 20 ns, 40 ns apart
vdd_a   vdd_a  0  pwl(0 0 20n {vdd})
vhv_a   vhv_a  0  pwl(0 0 40n 0 60n {vhv})
vdd_b   vdd_b  0  pwl(0 0 40n 0 60n {vdd})
vhv_b   vhv_b  0  pwl(0 0 20n {vhv})
vdd_c   vdd_c  0  pwl(0 0 20n {vdd})
vhv_c   vhv_c  0  pwl(0 0 20n {vhv})

xa  vdd_a  vhv_a  0  startup_row
xb  vdd_b  vhv_b  0  startup_row
xc  vdd_c  vhv_c  0  startup_row

.control
tran 100p 120n
meas tran vdd_first_v    max v(xa.wwl) from=70n to=120n
meas tran vhv_first_v    max v(xb.wwl) from=70n to=120n
meas tran together_v     max v(xc.wwl) from=70n to=120n
meas tran vhv_first_peak_v max v(xb.wwl) from=0n to=70n
.endc
