* ============================================================================
* rsl_driver.spice   read source-line driver
* ============================================================================

.subckt rsl_driver sel strobe_w strobe_r rsl vdd vss

* strobe_n = nor(strobe_w, strobe_r)
XSWP  swp      strobe_w  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XSRP  strobe_n strobe_r  swp  vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XSWN  strobe_n strobe_w  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
XSRN  strobe_n strobe_r  vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u

* row gate
XSP   seln   sel       vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XSN   seln   sel       vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XGP1  gp     seln      vdd   vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XGP2  on     strobe_n  gp    vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XGN1  on     strobe_n  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XGN2  on     seln      vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XIP   onb    on        vdd   vdd  sg13_lv_pmos  w=3.0u  l=0.13u
XIN   onb    on        vss   vss  sg13_lv_nmos  w=1.5u  l=0.13u

* split predriver
* pullp is light, so the pull-up turns off just ahead of the pull-down and
* back on just after it. A longer gap leaves RSL floating while the wide
* pulln gate kicks it (0.19 V over VDD and 0.15 V under VSS at ss)
XDNP  pulln  onb       vdd   vdd  sg13_lv_pmos  w=6.0u  l=0.13u
XDNN  pulln  onb       vss   vss  sg13_lv_nmos  w=8.0u  l=0.13u  ng=2
XDPP  pullp  onb       vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XDPN  pullp  onb       vss   vss  sg13_lv_nmos  w=1.0u  l=0.13u

* output stage
* XON is sized for the IR budget: 15 columns of read current at ff give a
* mean RSL rise of 9 mV over the first 0.5 ns of a compare, wire included.
* The pull-up only has to restore RSL within a phase
XOP   rsl    pullp     vdd   vdd  sg13_lv_pmos  w=8.0u  l=0.13u  ng=2
XON   rsl    pulln     vss   vss  sg13_lv_nmos  w=140u  l=0.13u  ng=35

.ends rsl_driver
