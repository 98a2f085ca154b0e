* ============================================================================
* ref_gen.spice   reference dividers and margin-mode force switch
* ============================================================================

.include allocation.spice

.subckt ref_gen pch share force force_n vref_force wblr0 wblr1 wblr2 vdd vss

* ----------------------------------------------------------------------------
* Precharge and share gates
* ----------------------------------------------------------------------------

* The access timer keeps pch and share apart by its own gap, so the gates
* only buffer them; a local non-overlap delay would eat the share step.
xpch_off   pch_off    pch        vdd  vss  sg13g2_inv_4
xpch_g     pch_g      pch_off    vdd  vss  sg13g2_inv_4
xshr_p     share_p    share      vdd  vss  sg13g2_inv_4
xshr_n     share_g    share_p    vdd  vss  sg13g2_inv_4

* The middle line is left to the force switch in margin mode. Its n switch
* takes its gate from share_p, as deep as the other lines' share_g, so that
* R12 is not the last reference to settle.
xmid_pch   mid_low    pch_off    force    vdd  vss  sg13g2_nor2_2
xmid_shr   mid_share_n share_g   force_n  vdd  vss  sg13g2_nand2_2
xmid_shg   mid_share  share_p  force    vdd  vss  sg13g2_nor2_2

* ----------------------------------------------------------------------------
* R01 and R12: divider at VDD shared into its line at VSS
* ----------------------------------------------------------------------------

* The share gates are 8 um: near mid-rail at ss and 1.08 V both halves of a
* transmission gate are close to threshold, and the share step is short.

XP0   div0   pch_off  vdd    vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XN0   wblr0  pch_g    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XS0N  div0   share_g  wblr0  vss  sg13_lv_nmos  w=8.0u  l=0.13u
XS0P  div0   share_p  wblr0  vdd  sg13_lv_pmos  w=8.0u  l=0.13u
XC0   div0   vss  cap_cmim  w={ref01_side}  l={ref01_side}

XP1   div1   pch_off   vdd    vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XN1   wblr1  mid_low   vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XS1N  div1   mid_share wblr1  vss  sg13_lv_nmos  w=8.0u  l=0.13u
XS1P  div1   mid_share_n wblr1 vdd sg13_lv_pmos  w=8.0u  l=0.13u
XC1   div1   vss  cap_cmim  w={ref12_side}  l={ref12_side}

* ----------------------------------------------------------------------------
* R23: divider at VDD shared into its line at VSS
* ----------------------------------------------------------------------------

* With the word line held at VHV, the line includes the reference cell's
* node, and the write transistor has too little overdrive at ss to lift it
* to VDD. The line is erased instead, and the large divider carries R23 up.
XP2   div2   pch_off  vdd    vdd  sg13_lv_pmos  w=2.0u  l=0.13u
XN2   wblr2  pch_g    vss    vss  sg13_lv_nmos  w=0.5u  l=0.13u
XS2N  div2   share_g  wblr2  vss  sg13_lv_nmos  w=8.0u  l=0.13u
XS2P  div2   share_p  wblr2  vdd  sg13_lv_pmos  w=8.0u  l=0.13u
XC2   div2   vss  cap_cmim  w={ref23_side}  l={ref23_side}

* ----------------------------------------------------------------------------
* Margin mode: middle line from the vref_force pin
* ----------------------------------------------------------------------------

XFN   vref_force  force    wblr1  vss  sg13_lv_nmos  w=1.0u  l=0.13u
XFP   vref_force  force_n  wblr1  vdd  sg13_lv_pmos  w=1.0u  l=0.13u

.ends ref_gen
