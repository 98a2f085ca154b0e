* ============================================================================
* wwl_driver.spice   write word-line gate, level shifter and driver
* ============================================================================

.subckt wwl_driver sel strobe wwl vdd vhv vss

* row gate
* strobe sits next to the output because sel settles a phase earlier, and
* the sel pmos only restores nb between accesses
XGPS  nb   sel     vdd  vdd  sg13_lv_pmos  w=0.5u  l=0.13u
XGPT  nb   strobe  vdd  vdd  sg13_lv_pmos  w=8.0u  l=0.13u
XGNT  nb   strobe  gs   vss  sg13_lv_nmos  w=5.0u  l=0.13u
XGNS  gs   sel     vss  vss  sg13_lv_nmos  w=5.0u  l=0.13u

* set drive
XIP   a    nb      vdd  vdd  sg13_lv_pmos  w=10u   l=0.13u
XIN   a    nb      vss  vss  sg13_lv_nmos  w=3.0u  l=0.13u

* level shifter
* MN1 beats MP1 9:1 at sf, where a VDD gate meets a pmos at 2.97 V. MP1 is
* wide because x carries the output stage and must rise fast for the falling
* edge. MN2 matches MN1, so that with both inputs undefined at low VDD the
* wider MP1 wins and the shifter comes up with x high
XMN1  x    a       vss  vss  sg13_hv_nmos  w=36u   l=0.45u  ng=4
XMP1  x    y       vhv  vhv  sg13_hv_pmos  w=4.0u  l=0.45u
XMN2  y    nb      vss  vss  sg13_hv_nmos  w=36u   l=0.45u  ng=4
XMP2  y    x       vhv  vhv  sg13_hv_pmos  w=2.0u  l=0.45u

* keepers
* hold the node that MN1 or MN2 has just released. The kick from their
* gates still carries x and y up to 0.25 V past the rails for about 0.1 ns
* at ff
XMK1  x    y       vss  vss  sg13_hv_nmos  w=1.5u  l=0.45u
XMK2  y    x       vss  vss  sg13_hv_nmos  w=1.5u  l=0.45u

* output stage
* sized for the shared reference word line (48 WT gates, 194 fF in all)
XOP   wwl  x       vhv  vhv  sg13_hv_pmos  w=16u   l=0.45u  ng=2
XON   wwl  x       vss  vss  sg13_hv_nmos  w=6.0u  l=0.45u  ng=2

.ends wwl_driver
