* ============================================================================
* gc_cell.spice   3T gain cell with MIM storage capacitor
* ============================================================================

.subckt gc_cell wwl wbl rwl rsl rbl vss

* write
* off-current is mostly edge leakage, 2.8 pA at ff, 85 C; 0.4 um settles SN
* within 1 % in the share step at ss and keeps the WWL load near 1 fF a cell
XWT  sn   wwl  wbl  vss  sg13_hv_nmos  w=0.4u  l=0.50u

* storage and read
* ST area sets the read mismatch (5.5 mV um for the pair)
XST  mid  sn   rsl  vss  sg13_lv_nmos  w=1.0u  l=0.50u
* RT sized from R23, where the stack gives the least current gain: 1.5 um
* raises the current gain there by a third over 1.0 um at ss
XRT  rbl  rwl  mid  vss  sg13_lv_nmos  w=1.5u  l=0.13u

* storage capacitor
* 32 fF is over four times the ST gate, so RSL at VDD turns the channel off
XCS  sn   vss  cap_cmim  w=4.6u  l=4.6u

.ends gc_cell
