* domgain leakage bench: storage-node current and lift of one gain cell

* ============================================================================
* leakage.sp   hold leakage and lift map of one gain cell
* ============================================================================

.include $ROOT/cells/gc_cell.spice

* ----------------------------------------------------------------------------
* Forced SN, one cell for each RSL and WBL state
* ----------------------------------------------------------------------------

vsweep  snf  0  dc 0  ac 1

*          wwl  wbl      rwl  rsl      rbl      vss
xhigh_wbl0   0  0         0   rsl_high  rbl_high  0  gc_cell
xhigh_wbl1   0  wbl_high  0   rsl_high  rbl_high  0  gc_cell
xlow_wbl0    0  0         0   0         rbl_high  0  gc_cell
xlow_wbl1    0  wbl_high  0   0         rbl_high  0  gc_cell

vrsl_high  rsl_high  0  {vdd}
vwbl_high  wbl_high  0  {vdd}
vrbl_high  rbl_high  0  {vdd}

* ammeters into each SN
vsn_high_wbl0  xhigh_wbl0.sn  snf  0
vsn_high_wbl1  xhigh_wbl1.sn  snf  0
vsn_low_wbl0   xlow_wbl0.sn   snf  0
vsn_low_wbl1   xlow_wbl1.sn   snf  0

* ----------------------------------------------------------------------------
* 30 us hold from each level, SN free: RSL raised with WBL at VSS or VDD,
* and RSL left at VSS; levels are fractions of VDD
* ----------------------------------------------------------------------------

vhold_rsl  hold_rsl  0  pwl(0 0 2n 0 3n {vdd} 30.002u {vdd} 30.003u 0)

* RSL raised, WBL at VSS
xa0   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa1   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa2   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa3   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa4   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa5   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa6   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa7   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa8   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa9   0  0         0  hold_rsl  rbl_high  0  gc_cell
xa10  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa11  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa12  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa13  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa14  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa15  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa16  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa17  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa18  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa19  0  0         0  hold_rsl  rbl_high  0  gc_cell
xa20  0  0         0  hold_rsl  rbl_high  0  gc_cell

* RSL raised, WBL at VDD
xb0   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb1   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb2   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb3   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb4   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb5   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb6   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb7   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb8   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb9   0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb10  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb11  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb12  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb13  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb14  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb15  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb16  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb17  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb18  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb19  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell
xb20  0  wbl_high  0  hold_rsl  rbl_high  0  gc_cell

* RSL at VSS, WBL at VSS
xc0   0  0         0  0         rbl_high  0  gc_cell
xc1   0  0         0  0         rbl_high  0  gc_cell
xc2   0  0         0  0         rbl_high  0  gc_cell
xc3   0  0         0  0         rbl_high  0  gc_cell
xc4   0  0         0  0         rbl_high  0  gc_cell
xc5   0  0         0  0         rbl_high  0  gc_cell
xc6   0  0         0  0         rbl_high  0  gc_cell
xc7   0  0         0  0         rbl_high  0  gc_cell
xc8   0  0         0  0         rbl_high  0  gc_cell
xc9   0  0         0  0         rbl_high  0  gc_cell
xc10  0  0         0  0         rbl_high  0  gc_cell
xc11  0  0         0  0         rbl_high  0  gc_cell
xc12  0  0         0  0         rbl_high  0  gc_cell
xc13  0  0         0  0         rbl_high  0  gc_cell
xc14  0  0         0  0         rbl_high  0  gc_cell
xc15  0  0         0  0         rbl_high  0  gc_cell
xc16  0  0         0  0         rbl_high  0  gc_cell
xc17  0  0         0  0         rbl_high  0  gc_cell
xc18  0  0         0  0         rbl_high  0  gc_cell
xc19  0  0         0  0         rbl_high  0  gc_cell
xc20  0  0         0  0         rbl_high  0  gc_cell

.ic v(xa0.xcs.1)={0.00*vdd}  v(xa1.xcs.1)={0.05*vdd}  v(xa2.xcs.1)={0.10*vdd}  v(xa3.xcs.1)={0.15*vdd}
.ic v(xa4.xcs.1)={0.20*vdd}  v(xa5.xcs.1)={0.25*vdd}  v(xa6.xcs.1)={0.30*vdd}  v(xa7.xcs.1)={0.35*vdd}
.ic v(xa8.xcs.1)={0.40*vdd}  v(xa9.xcs.1)={0.45*vdd}  v(xa10.xcs.1)={0.50*vdd}  v(xa11.xcs.1)={0.55*vdd}
.ic v(xa12.xcs.1)={0.60*vdd}  v(xa13.xcs.1)={0.65*vdd}  v(xa14.xcs.1)={0.70*vdd}  v(xa15.xcs.1)={0.75*vdd}
.ic v(xa16.xcs.1)={0.80*vdd}  v(xa17.xcs.1)={0.85*vdd}  v(xa18.xcs.1)={0.90*vdd}  v(xa19.xcs.1)={0.95*vdd}
.ic v(xa20.xcs.1)={1.00*vdd}
.ic v(xb0.xcs.1)={0.00*vdd}  v(xb1.xcs.1)={0.05*vdd}  v(xb2.xcs.1)={0.10*vdd}  v(xb3.xcs.1)={0.15*vdd}
.ic v(xb4.xcs.1)={0.20*vdd}  v(xb5.xcs.1)={0.25*vdd}  v(xb6.xcs.1)={0.30*vdd}  v(xb7.xcs.1)={0.35*vdd}
.ic v(xb8.xcs.1)={0.40*vdd}  v(xb9.xcs.1)={0.45*vdd}  v(xb10.xcs.1)={0.50*vdd}  v(xb11.xcs.1)={0.55*vdd}
.ic v(xb12.xcs.1)={0.60*vdd}  v(xb13.xcs.1)={0.65*vdd}  v(xb14.xcs.1)={0.70*vdd}  v(xb15.xcs.1)={0.75*vdd}
.ic v(xb16.xcs.1)={0.80*vdd}  v(xb17.xcs.1)={0.85*vdd}  v(xb18.xcs.1)={0.90*vdd}  v(xb19.xcs.1)={0.95*vdd}
.ic v(xb20.xcs.1)={1.00*vdd}
.ic v(xc0.xcs.1)={0.00*vdd}  v(xc1.xcs.1)={0.05*vdd}  v(xc2.xcs.1)={0.10*vdd}  v(xc3.xcs.1)={0.15*vdd}
.ic v(xc4.xcs.1)={0.20*vdd}  v(xc5.xcs.1)={0.25*vdd}  v(xc6.xcs.1)={0.30*vdd}  v(xc7.xcs.1)={0.35*vdd}
.ic v(xc8.xcs.1)={0.40*vdd}  v(xc9.xcs.1)={0.45*vdd}  v(xc10.xcs.1)={0.50*vdd}  v(xc11.xcs.1)={0.55*vdd}
.ic v(xc12.xcs.1)={0.60*vdd}  v(xc13.xcs.1)={0.65*vdd}  v(xc14.xcs.1)={0.70*vdd}  v(xc15.xcs.1)={0.75*vdd}
.ic v(xc16.xcs.1)={0.80*vdd}  v(xc17.xcs.1)={0.85*vdd}  v(xc18.xcs.1)={0.90*vdd}  v(xc19.xcs.1)={0.95*vdd}
.ic v(xc20.xcs.1)={1.00*vdd}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

* current leaving SN, and its parts
save all @n.xhigh_wbl0.xst.nsg13_lv_nmos[igs] @n.xhigh_wbl0.xst.nsg13_lv_nmos[igd] @n.xhigh_wbl0.xst.nsg13_lv_nmos[igb]
save @n.xhigh_wbl1.xst.nsg13_lv_nmos[igs] @n.xhigh_wbl1.xst.nsg13_lv_nmos[igd] @n.xhigh_wbl1.xst.nsg13_lv_nmos[igb]
save @n.xlow_wbl0.xst.nsg13_lv_nmos[igs] @n.xlow_wbl0.xst.nsg13_lv_nmos[igd] @n.xlow_wbl0.xst.nsg13_lv_nmos[igb]
save @n.xlow_wbl1.xst.nsg13_lv_nmos[igs] @n.xlow_wbl1.xst.nsg13_lv_nmos[igd] @n.xlow_wbl1.xst.nsg13_lv_nmos[igb]
save @n.xhigh_wbl0.xwt.nsg13_hv_nmos[ids] @n.xhigh_wbl0.xwt.nsg13_hv_nmos[ijd] @n.xhigh_wbl0.xwt.nsg13_hv_nmos[igd]
save @n.xhigh_wbl1.xwt.nsg13_hv_nmos[ids] @n.xhigh_wbl1.xwt.nsg13_hv_nmos[ijd] @n.xhigh_wbl1.xwt.nsg13_hv_nmos[igd]
save @n.xlow_wbl0.xwt.nsg13_hv_nmos[ids] @n.xlow_wbl0.xwt.nsg13_hv_nmos[ijd] @n.xlow_wbl0.xwt.nsg13_hv_nmos[igd]
save @n.xlow_wbl1.xwt.nsg13_hv_nmos[ids] @n.xlow_wbl1.xwt.nsg13_hv_nmos[ijd] @n.xlow_wbl1.xwt.nsg13_hv_nmos[igd]
dc vsweep 0 1.6 0.02

let total = -i(vsn_high_wbl0)
let st_gate = @n.xhigh_wbl0.xst.nsg13_lv_nmos[igs] + @n.xhigh_wbl0.xst.nsg13_lv_nmos[igd] + @n.xhigh_wbl0.xst.nsg13_lv_nmos[igb]
let wt = @n.xhigh_wbl0.xwt.nsg13_hv_nmos[ids] + @n.xhigh_wbl0.xwt.nsg13_hv_nmos[ijd] + @n.xhigh_wbl0.xwt.nsg13_hv_nmos[igd]
let rest = total - st_gate - wt
wrdata leakage_high_wbl0.dat total st_gate wt rest

let total = -i(vsn_high_wbl1)
let st_gate = @n.xhigh_wbl1.xst.nsg13_lv_nmos[igs] + @n.xhigh_wbl1.xst.nsg13_lv_nmos[igd] + @n.xhigh_wbl1.xst.nsg13_lv_nmos[igb]
let wt = @n.xhigh_wbl1.xwt.nsg13_hv_nmos[ids] + @n.xhigh_wbl1.xwt.nsg13_hv_nmos[ijd] + @n.xhigh_wbl1.xwt.nsg13_hv_nmos[igd]
let rest = total - st_gate - wt
wrdata leakage_high_wbl1.dat total st_gate wt rest

let total = -i(vsn_low_wbl0)
let st_gate = @n.xlow_wbl0.xst.nsg13_lv_nmos[igs] + @n.xlow_wbl0.xst.nsg13_lv_nmos[igd] + @n.xlow_wbl0.xst.nsg13_lv_nmos[igb]
let wt = @n.xlow_wbl0.xwt.nsg13_hv_nmos[ids] + @n.xlow_wbl0.xwt.nsg13_hv_nmos[ijd] + @n.xlow_wbl0.xwt.nsg13_hv_nmos[igd]
let rest = total - st_gate - wt
wrdata leakage_low_wbl0.dat total st_gate wt rest

let total = -i(vsn_low_wbl1)
let st_gate = @n.xlow_wbl1.xst.nsg13_lv_nmos[igs] + @n.xlow_wbl1.xst.nsg13_lv_nmos[igd] + @n.xlow_wbl1.xst.nsg13_lv_nmos[igb]
let wt = @n.xlow_wbl1.xwt.nsg13_hv_nmos[ids] + @n.xlow_wbl1.xwt.nsg13_hv_nmos[ijd] + @n.xlow_wbl1.xwt.nsg13_hv_nmos[igd]
let rest = total - st_gate - wt
wrdata leakage_low_wbl1.dat total st_gate wt rest

* read-state capacitance, then the hold-state one
foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6
  alter vsweep dc = $level
  ac lin 1 1meg 1meg
  let c_low = imag(i(vsn_low_wbl0)) / (2 * pi * 1e6)
  let c_high = imag(i(vsn_high_wbl0)) / (2 * pi * 1e6)
  wrdata capacitance_$level c_low c_high
end

* holds
* tight tolerances, because the drift is a few mV over the whole hold
option reltol=1e-5 abstol=1e-18 vntol=1e-9
save xa0.sn xa1.sn xa2.sn xa3.sn xa4.sn xa5.sn xa6.sn xa7.sn xa8.sn xa9.sn xa10.sn xa11.sn xa12.sn xa13.sn xa14.sn xa15.sn xa16.sn xa17.sn xa18.sn xa19.sn xa20.sn xb0.sn xb1.sn xb2.sn xb3.sn xb4.sn xb5.sn xb6.sn xb7.sn xb8.sn xb9.sn xb10.sn xb11.sn xb12.sn xb13.sn xb14.sn xb15.sn xb16.sn xb17.sn xb18.sn xb19.sn xb20.sn xc0.sn xc1.sn xc2.sn xc3.sn xc4.sn xc5.sn xc6.sn xc7.sn xc8.sn xc9.sn xc10.sn xc11.sn xc12.sn xc13.sn xc14.sn xc15.sn xc16.sn xc17.sn xc18.sn xc19.sn xc20.sn
tran 1n 30.02u 0 20n
wrdata hold.dat xa0.sn xa1.sn xa2.sn xa3.sn xa4.sn xa5.sn xa6.sn xa7.sn xa8.sn xa9.sn xa10.sn xa11.sn xa12.sn xa13.sn xa14.sn xa15.sn xa16.sn xa17.sn xa18.sn xa19.sn xa20.sn xb0.sn xb1.sn xb2.sn xb3.sn xb4.sn xb5.sn xb6.sn xb7.sn xb8.sn xb9.sn xb10.sn xb11.sn xb12.sn xb13.sn xb14.sn xb15.sn xb16.sn xb17.sn xb18.sn xb19.sn xb20.sn xc0.sn xc1.sn xc2.sn xc3.sn xc4.sn xc5.sn xc6.sn xc7.sn xc8.sn xc9.sn xc10.sn xc11.sn xc12.sn xc13.sn xc14.sn xc15.sn xc16.sn xc17.sn xc18.sn xc19.sn xc20.sn
.endc
