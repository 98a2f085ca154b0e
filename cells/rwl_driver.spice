* ============================================================================
* rwl_driver.spice   read word-line gate and buffer
* ============================================================================

.subckt rwl_driver sel strobe rwl vdd vss

* row gate
* minimum inputs, because strobe runs past all nineteen rows
XGPS  nb   sel     vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XGPT  nb   strobe  vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XGNT  nb   strobe  gs   vss  sg13_lv_nmos  w=0.8u  l=0.13u
XGNS  gs   sel     vss  vss  sg13_lv_nmos  w=0.8u  l=0.13u

* buffer
* 16 cell and 16 dummy RT gates and 16 fF of wire
XBP   rwl  nb      vdd  vdd  sg13_lv_pmos  w=4.0u  l=0.13u  ng=2
XBN   rwl  nb      vss  vss  sg13_lv_nmos  w=1.5u  l=0.13u

.ends rwl_driver
