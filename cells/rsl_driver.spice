* ============================================================================
* rsl_driver.spice   read source-line driver with a split pull-down
* ============================================================================

.subckt rsl_driver sel strobe strobe_r rsl vdd vss

* row gates
XAPS  nb   sel       vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XAPT  nb   strobe    vdd  vdd  sg13_lv_pmos  w=0.3u  l=0.13u
XANT  nb   strobe    as   vss  sg13_lv_nmos  w=0.6u  l=0.13u
XANS  as   sel       vss  vss  sg13_lv_nmos  w=0.6u  l=0.13u
XBPS  nr   sel       vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XBPT  nr   strobe_r  vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
XBNT  nr   strobe_r  bs   vss  sg13_lv_nmos  w=1.0u  l=0.13u
XBNS  bs   sel       vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u

* narrow half and pull-up
* one node turns the pull-up off as the narrow half turns on; the narrow
* half alone carries the write and holds RSL low between the compares
XNP   gn   nb        vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XNN   gn   nb        vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u
XOP   rsl  gn        vdd  vdd  sg13_lv_pmos  w=8.0u  l=0.13u  ng=2
XONN  rsl  gn        vss  vss  sg13_lv_nmos  w=8.0u  l=0.13u  ng=2

* wide half, reads only
* sized with the narrow half for the IR budget: 15 columns of read current
* at ff raise RSL by about 9 mV over the first 0.5 ns of a compare
XWP   gw   nr        vdd  vdd  sg13_lv_pmos  w=6.0u  l=0.13u
XWN   gw   nr        vss  vss  sg13_lv_nmos  w=3.0u  l=0.13u
XONW  rsl  gw        vss  vss  sg13_lv_nmos  w=132u  l=0.13u  ng=33

.ends rsl_driver
