* ============================================================================
* bl_precharge.spice   n-channel precharge and equaliser of RBL and RBLR
* ============================================================================

.subckt bl_precharge pch rbl rblr vdd vss

* precharge pair, 1.3 um2 each for matching; takes the drawn line, about
* 150 fF, from 0 V to within 50 mV of its settled level in 0.8 ns at ss
XPRE   vdd   pch   rbl    vss  sg13_lv_nmos  w=10.0u  l=0.13u
XPRER  vdd   pch   rblr   vss  sg13_lv_nmos  w=10.0u  l=0.13u

* equaliser, short and wide because it sits near threshold once the
* lines are up
XEQ    rbl   pch   rblr   vss  sg13_lv_nmos  w=6.0u  l=0.13u

.ends bl_precharge
