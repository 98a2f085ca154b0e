* ============================================================================
* other_columns.sp   the other fifteen columns as row-line loads
* ============================================================================

* Each device stands for fifteen copies (m=15 on kit devices only). The
* other columns' read current flows from their bitlines, precharged from
* vdd_other by the column's own precharge strobe, into each row's RSL.
* Their storage nodes sit at the level on the node 'level' (L3 or L0).
.subckt other_columns wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10
+ wwl11 wwl12 wwl13 wwl14 wwl15 wwlr rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7
+ rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 rwlr0 rwlr1 rwlr2 rsl0 rsl1
+ rsl2 rsl3 rsl4 rsl5 rsl6 rsl7 rsl8 rsl9 rsl10 rsl11 rsl12 rsl13 rsl14 rsl15
+ level pch_b vdd_other vss

* bitlines of the other columns, wire and 19 drains each
XPRE   vdd_other  pch_b  rbl_o   vss  sg13_lv_nmos  w=1.0u  l=0.13u  m=15
XPREB  vdd_other  pch_b  rblr_o  vss  sg13_lv_nmos  w=1.0u  l=0.13u  m=15
XCRBL  rbl_o   vss  cparasitic  c=285f
XCRBLR rblr_o  vss  cparasitic  c=285f

XWT0   vss    wwl0  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT0   rbl_o  rwl0  mid0    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST0   mid0   level  rsl0  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM0   rblr_o rwl0  dmid0   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS0 dmid0  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT1   vss    wwl1  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT1   rbl_o  rwl1  mid1    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST1   mid1   level  rsl1  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM1   rblr_o rwl1  dmid1   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS1 dmid1  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT2   vss    wwl2  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT2   rbl_o  rwl2  mid2    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST2   mid2   level  rsl2  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM2   rblr_o rwl2  dmid2   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS2 dmid2  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT3   vss    wwl3  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT3   rbl_o  rwl3  mid3    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST3   mid3   level  rsl3  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM3   rblr_o rwl3  dmid3   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS3 dmid3  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT4   vss    wwl4  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT4   rbl_o  rwl4  mid4    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST4   mid4   level  rsl4  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM4   rblr_o rwl4  dmid4   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS4 dmid4  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT5   vss    wwl5  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT5   rbl_o  rwl5  mid5    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST5   mid5   level  rsl5  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM5   rblr_o rwl5  dmid5   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS5 dmid5  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT6   vss    wwl6  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT6   rbl_o  rwl6  mid6    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST6   mid6   level  rsl6  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM6   rblr_o rwl6  dmid6   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS6 dmid6  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT7   vss    wwl7  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT7   rbl_o  rwl7  mid7    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST7   mid7   level  rsl7  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM7   rblr_o rwl7  dmid7   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS7 dmid7  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT8   vss    wwl8  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT8   rbl_o  rwl8  mid8    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST8   mid8   level  rsl8  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM8   rblr_o rwl8  dmid8   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS8 dmid8  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT9   vss    wwl9  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT9   rbl_o  rwl9  mid9    vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST9   mid9   level  rsl9  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM9   rblr_o rwl9  dmid9   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS9 dmid9  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT10  vss    wwl10  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT10  rbl_o  rwl10  mid10   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST10  mid10  level  rsl10  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM10  rblr_o rwl10  dmid10  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS10 dmid10  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT11  vss    wwl11  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT11  rbl_o  rwl11  mid11   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST11  mid11  level  rsl11  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM11  rblr_o rwl11  dmid11  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS11 dmid11  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT12  vss    wwl12  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT12  rbl_o  rwl12  mid12   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST12  mid12  level  rsl12  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM12  rblr_o rwl12  dmid12  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS12 dmid12  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT13  vss    wwl13  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT13  rbl_o  rwl13  mid13   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST13  mid13  level  rsl13  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM13  rblr_o rwl13  dmid13  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS13 dmid13  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT14  vss    wwl14  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT14  rbl_o  rwl14  mid14   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST14  mid14  level  rsl14  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM14  rblr_o rwl14  dmid14  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS14 dmid14  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

XWT15  vss    wwl15  vss     vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=15
XRT15  rbl_o  rwl15  mid15   vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XST15  mid15  level  rsl15  vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDM15  rblr_o rwl15  dmid15  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDS15 dmid15  pch_b  vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

* reference rows: one WWL over three rows
XWTR   vss  wwlr  vss  vss  sg13_hv_nmos  w=0.4u  l=0.50u  m=45
XRTR0  rblr_o  rwlr0  rmid0  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XSTR0  rmid0   level   vss     vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDMR0  rbl_o   rwlr0  rdmid0 vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDSR0  rdmid0  pch_b   vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15
XRTR1  rblr_o  rwlr1  rmid1  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XSTR1  rmid1   level   vss     vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDMR1  rbl_o   rwlr1  rdmid1 vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDSR1  rdmid1  pch_b   vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15
XRTR2  rblr_o  rwlr2  rmid2  vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XSTR2  rmid2   level   vss     vss  sg13_lv_nmos  w=1.0u  l=0.50u  m=15
XDMR2  rbl_o   rwlr2  rdmid2 vss  sg13_lv_nmos  w=1.5u  l=0.13u  m=15
XDSR2  rdmid2  pch_b   vss     vss  sg13_lv_nmos  w=0.3u  l=0.13u  m=15

.ends other_columns
