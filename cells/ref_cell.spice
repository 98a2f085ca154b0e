* ============================================================================
* ref_cell.spice   reference gain cell with a wide write transistor
* ============================================================================

.subckt ref_cell wwl wbl rwl rsl rbl vss

* The word line is held high, so the write transistor only joins the node
* to its reference line. It is five times the data cell's, so the node
* settles within the share step at ss; the read devices and CS match the
* data cell, so the compare sees the same gain and offset on both sides.
XWT  sn   wwl  wbl  vss  sg13_hv_nmos  w=2.0u  l=0.50u

XST  mid  sn   rsl  vss  sg13_lv_nmos  w=1.0u  l=0.50u
XRT  rbl  rwl  mid  vss  sg13_lv_nmos  w=1.5u  l=0.13u

XCS  sn   vss  cap_cmim  w=4.6u  l=4.6u

.ends ref_cell
