* ============================================================================
* rwl_driver.spice   read word-line gate and buffer
* ============================================================================

.subckt rwl_driver sel strobe rwl vdd vss

* row gate
* strobe sits next to the output because sel settles a phase earlier
XGPS  nb   sel     vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XGPT  nb   strobe  vdd  vdd  sg13_lv_pmos  w=1.5u  l=0.13u
XGNT  nb   strobe  gs   vss  sg13_lv_nmos  w=2.0u  l=0.13u
XGNS  gs   sel     vss  vss  sg13_lv_nmos  w=2.0u  l=0.13u

* buffer
* 16 RT gates and 23 fF of wire, to 90 % within 0.21 ns of strobe at ss
XBP   rwl  nb      vdd  vdd  sg13_lv_pmos  w=5.0u  l=0.13u  ng=2
XBN   rwl  nb      vss  vss  sg13_lv_nmos  w=2.0u  l=0.13u

.ends rwl_driver
