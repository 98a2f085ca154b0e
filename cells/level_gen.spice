* ============================================================================
* level_gen.spice   write-level generator on the folded write bitline
* ============================================================================

.include allocation.spice

.subckt level_gen t1 t2 t3 pch share clear wbl vdd vss

XCLR  wbl  clear  vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u

* ----------------------------------------------------------------------------
* Precharge and share gates
* ----------------------------------------------------------------------------

* The access timer keeps pch and share apart by its own gap, so the gates
* only buffer them.
xpch_off   pch_off   pch        vdd  vss  sg13g2_inv_4
xpch_on    pch_on    pch_off    vdd  vss  sg13g2_inv_4
xshr_p     share_p   share      vdd  vss  sg13g2_inv_4
xshr_n     share_g   share_p    vdd  vss  sg13g2_inv_4

* ----------------------------------------------------------------------------
* Thermometer precharge: code segments to VDD, the rest to VSS
* ----------------------------------------------------------------------------

xhigh_a    high_a    pch_on  t1  vdd  vss  sg13g2_nand2_2
xhigh_b    high_b    pch_on  t2  vdd  vss  sg13g2_nand2_2
xhigh_w    high_w    pch_on  t3  vdd  vss  sg13g2_nand2_2
xlow_a     low_a     pch_off t1  vdd  vss  sg13g2_nor2_2
xlow_b     low_b     pch_off t2  vdd  vss  sg13g2_nor2_2
xlow_w     low_w     pch_off t3  vdd  vss  sg13g2_nor2_2

* segment A carries 175 fF and must settle within the 2 ns precharge step at ss
XPA   seg_a  high_a  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XNA   seg_a  low_a   vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u
XPB   seg_b  high_b  vdd  vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XNB   seg_b  low_b   vss  vss  sg13_lv_nmos  w=0.5u  l=0.13u
* WBL also erases the selected node through its WT in the precharge step
XPW   wbl    high_w  vdd  vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XNW   wbl    low_w   vss  vss  sg13_lv_nmos  w=1.0u  l=0.13u

* ----------------------------------------------------------------------------
* Share switches, full-swing transmission gates into WBL
* ----------------------------------------------------------------------------

* sized for mid-rail at ss and 1.08 V, where both halves are near threshold

XSAN  seg_a  share_g  wbl  vss  sg13_lv_nmos  w=4.0u  l=0.13u
XSAP  seg_a  share_p  wbl  vdd  sg13_lv_pmos  w=4.0u  l=0.13u
XSBN  seg_b  share_g  wbl  vss  sg13_lv_nmos  w=2.0u  l=0.13u
XSBP  seg_b  share_p  wbl  vdd  sg13_lv_pmos  w=2.0u  l=0.13u

* ----------------------------------------------------------------------------
* Drawn segments, sizes from the allocation
* ----------------------------------------------------------------------------

XCA   seg_a  vss  cap_cmim  w={seg_a_side}  l={seg_a_side}
XCB   seg_b  vss  cap_cmim  w={seg_b_side}  l={seg_b_side}

.ends level_gen
