* ============================================================================
* wwl_driver.spice   write word-line gate, level shifter and driver
* ============================================================================

.subckt wwl_driver sel strobe wwl vdd vhv vss

* row gate
XGPS  nb   sel     vdd  vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XGPT  nb   strobe  vdd  vdd  sg13_lv_pmos  w=0.9u  l=0.13u
XGNT  nb   strobe  gs   vss  sg13_lv_nmos  w=1.2u  l=0.13u
XGNS  gs   sel     vss  vss  sg13_lv_nmos  w=1.2u  l=0.13u
XIP   a    nb      vdd  vdd  sg13_lv_pmos  w=2.4u  l=0.13u
XIN   a    nb      vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u

* level shifter
* An hv nmos with a VDD gate carries a fifth of a fully-on hv pmos at sf,
* so each pull-down is fifteen times its pull-up. The pull-ups then stay
* minimum and the shifter's own nodes carry only the next gate. MP1 is a
* little wider than MP2, so that with both inputs low in a supply ramp y
* comes up low and the word line at rest
XMN1  x    a       vss  vss  sg13_hv_nmos  w=12.0u  l=0.45u  ng=4
XMP1  x    y       vhv  vhv  sg13_hv_pmos  w=1.0u  l=0.45u
XMN2  y    nb      vss  vss  sg13_hv_nmos  w=12.0u  l=0.45u  ng=4
XMP2  y    x       vhv  vhv  sg13_hv_pmos  w=0.8u  l=0.45u

* output buffer
* two stages, so that y drives only a small gate
XUP   u    y       vhv  vhv  sg13_hv_pmos  w=1.6u  l=0.45u
XUN   u    y       vss  vss  sg13_hv_nmos  w=0.8u  l=0.45u
XOP   wwl  u       vhv  vhv  sg13_hv_pmos  w=4.0u  l=0.45u  ng=2
XON   wwl  u       vss  vss  sg13_hv_nmos  w=2.0u  l=0.45u

.ends wwl_driver
