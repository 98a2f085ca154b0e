* domgain sense development bench: 40 mV and unresolved compares

* ============================================================================
* sense_dev.sp   read chain compares, settling, reset and supply current
* ============================================================================

.include $ROOT/cells/bl_precharge.spice
.include $ROOT/cells/sense_amp.spice

.param r01_frac = 0.463
.param r12_frac = 0.657
.param r23_frac = 0.852
.param r01 = {r01_frac * vdd}
.param r12 = {r12_frac * vdd}
.param r23 = {r23_frac * vdd}
.param step = 0.040
.param edge = 50p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd    vdd      0  {vdd}
vsa    vdd_sa   0  {vdd}
vpre   vdd_pre  0  {vdd}

* ----------------------------------------------------------------------------
* Strobes, one read every 12 ns in phases of 2 ns
* ----------------------------------------------------------------------------

* The run starts idle, with the lines parked near VDD by the precharge, so
* read 0 is a first read after idle and reads 1 to 3 follow back to back.

vpch   pch_src  0  pwl(0 {vdd}  4n {vdd}  {4n+edge} 0
+                  8n 0  {8n+edge} {vdd}  10n {vdd}  {10n+edge} 0
+                  12n 0  {12n+edge} {vdd}  16n {vdd}  {16n+edge} 0
+                  20n 0  {20n+edge} {vdd}  22n {vdd}  {22n+edge} 0
+                  24n 0  {24n+edge} {vdd}  28n {vdd}  {28n+edge} 0
+                  32n 0  {32n+edge} {vdd}  34n {vdd}  {34n+edge} 0
+                  36n 0  {36n+edge} {vdd}  40n {vdd}  {40n+edge} 0
+                  44n 0  {44n+edge} {vdd}  46n {vdd}  {46n+edge} 0
+                  48n 0  {48n+edge} {vdd})
vstrobe  strobe_src  0  pwl(0 0  6n 0  {6n+edge} {vdd}  8n {vdd}  {8n+edge} 0
+                  10n 0  {10n+edge} {vdd}  12n {vdd}  {12n+edge} 0
+                  18n 0  {18n+edge} {vdd}  20n {vdd}  {20n+edge} 0
+                  22n 0  {22n+edge} {vdd}  24n {vdd}  {24n+edge} 0
+                  30n 0  {30n+edge} {vdd}  32n {vdd}  {32n+edge} 0
+                  34n 0  {34n+edge} {vdd}  36n {vdd}  {36n+edge} 0
+                  42n 0  {42n+edge} {vdd}  44n {vdd}  {44n+edge} 0
+                  46n 0  {46n+edge} {vdd}  48n {vdd}  {48n+edge} 0)

xpch_buf     pch_b       pch_src     vdd  0  sg13g2_buf_4
xsae_buf     sae         strobe_src  vdd  0  sg13g2_buf_2
xrwl_strobe  rwl_strobe  strobe_src  vdd  0  sg13g2_buf_2
xrwl_drv     rwl         rwl_strobe  vdd  0  sg13g2_buf_8

* ----------------------------------------------------------------------------
* Storage nodes, changed while the lines are precharged
* ----------------------------------------------------------------------------

* read 0: R12 + step, then R01 - step
* read 1: R12 - step, then R23 + step
* read 2: R12 equal, then R23 - step
* read 3: R01 + step, then both at L0
vsn   sn   0  pwl(0 {r12+step}  9n {r12+step}  9.2n {r01-step}
+                14n {r01-step}  14.2n {r12-step}  21n {r12-step}  21.2n {r23+step}
+                26n {r23+step}  26.2n {r12}  33n {r12}  33.2n {r23-step}
+                38n {r23-step}  38.2n {r01+step}  45n {r01+step}  45.2n 0)
vsnr  snr  0  pwl(0 {r12}  9n {r12}  9.2n {r01}
+                14n {r01}  14.2n {r12}  21n {r12}  21.2n {r23}
+                26n {r23}  26.2n {r12}  33n {r12}  33.2n {r23}
+                38n {r23}  38.2n {r01}  45n {r01}  45.2n 0)

* ----------------------------------------------------------------------------
* Read paths without mismatch
* ----------------------------------------------------------------------------

* read cell on RBL, reference cell on RBLR
XST    mid    sn     0      0  sg13_lv_nmos  w=1.0u  l=0.50u  mm_ok=0
XRT    rbl    rwl    mid    0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0
XSTR   midr   snr    0      0  sg13_lv_nmos  w=1.0u  l=0.50u  mm_ok=0
XRTR   rblr   rwl    midr   0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0

* dummy cells on the same rows, internal node reset in each precharge
XDST   dmid   pch_b  0      0  sg13_lv_nmos  w=1.0u  l=0.50u  mm_ok=0
XDRT   rbl    rwl    dmid   0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0
XDSTR  dmidr  pch_b  0      0  sg13_lv_nmos  w=1.0u  l=0.50u  mm_ok=0
XDRTR  rblr   rwl    dmidr  0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0

* other rows, 17 RT drains on each line
XI     rbl    0      0      0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0  m=17
XIR    rblr   0      0      0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0  m=17

* column wire
XCW    rbl    0  cparasitic  c=20f
XCWR   rblr   0  cparasitic  c=20f

* two rows of RWL wire and 30 RT gates of the other columns
XCRWL  rwl    0  cparasitic  c=46f
XG     0      rwl    0      0  sg13_lv_nmos  w=1.0u  l=0.13u  mm_ok=0  m=30

* ----------------------------------------------------------------------------
* Precharge, sense amplifier and its loads
* ----------------------------------------------------------------------------

xpre    pch_b  rbl  rblr  vdd_pre  0  bl_precharge
xsa     rbl  rblr  sae  pch_b  out  outb  vdd_sa  0  sense_amp
xload   load   out   vdd  0  sg13g2_buf_1
xloadb  loadb  outb  vdd  0  sg13g2_buf_1

* line capacitance probes, open in the transient
.param ac_rbl  = 0
.param ac_rblr = 0
iac     0  rbl   dc 0  ac {ac_rbl}
iacr    0  rblr  dc 0  ac {ac_rblr}

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

* Each compare is judged at the end of its phase, settling is timed from
* the RWL strobe at the row driver input to 90 % of VDD, and both outputs
* must be low 50 ps before every strobe. An expected bit of 2 marks an
* unresolved compare, which may read either way but must never set both
* outputs.

.control
save v(vdd) v(rbl) v(rblr) v(out) v(outb) v(sae) v(rwl) v(rwl_strobe) v(pch_b) v(xsa.x) v(xsa.xb) v(xsa.fire) v(xsa.en) v(xsa.set_n) v(xsa.setb_n) v(xsa.xb_n) i(vsa) i(vpre)
set wr_singlescale
set wr_vecnames
tran 5p 48n
wrdata sense_dev.dat v(rbl) v(rblr) v(out) v(outb) v(sae) v(rwl) v(pch_b) v(xsa.x) v(xsa.xb) v(xsa.fire) v(xsa.en) v(xsa.set_n) v(xsa.setb_n) v(xsa.xb_n) i(vsa) i(vpre)

let vd = v(vdd)[0]
let hi_level = 0.9 * vd
let lo_level = 0.1 * vd
let mid_level = 0.5 * vd
compose strobes values 6n 10n 18n 22n 30n 34n 42n 46n
compose expect  values 1 0 0 1 2 0 1 2
let errors = 0
let reset_errors = 0
let both_high = 0
let settle_worst_ns = 0
let k = 0
while k < 8
  let ts = strobes[k]
  let te = ts + 2n
  let tr = ts - 50p
  meas tran t_strobe when v(rwl_strobe)=$&mid_level rise=1 td=$&tr
  meas tran out_end find v(out) at=$&te
  meas tran outb_end find v(outb) at=$&te
  meas tran out_pre find v(out) at=$&tr
  meas tran outb_pre find v(outb) at=$&tr
  if out_pre > lo_level
    let reset_errors = reset_errors + 1
  end
  if outb_pre > lo_level
    let reset_errors = reset_errors + 1
  end
  if out_end > mid_level
    if outb_end > mid_level
      let both_high = both_high + 1
    end
  end
  let bit = expect[k]
  if bit = 1
    meas tran t_settle when v(out)=$&hi_level rise=1 td=$&ts
    if out_end < hi_level
      let errors = errors + 1
    end
    if outb_end > lo_level
      let errors = errors + 1
    end
  end
  if bit = 0
    meas tran t_settle when v(outb)=$&hi_level rise=1 td=$&ts
    if outb_end < hi_level
      let errors = errors + 1
    end
    if out_end > lo_level
      let errors = errors + 1
    end
  end
  if bit < 2
    let settle_ns = (t_settle - t_strobe) * 1e9
    echo "compare $&k expect $&bit out $&out_end outb $&outb_end settle_ns $&settle_ns"
    if settle_ns > settle_worst_ns
      let settle_worst_ns = settle_ns
    end
  else
    echo "compare $&k unresolved out $&out_end outb $&outb_end"
  end
  let k = k + 1
end

* energy per compare over read 1 (R12 and then R23)
meas tran charge_sa integ i(vsa) from=12n to=24n
meas tran charge_pre integ i(vpre) from=12n to=24n
let energy_sa_fj = -charge_sa * vd * 1e15 / 2
let energy_pre_fj = -charge_pre * vd * 1e15 / 2
meas tran peak_sa min i(vsa) from=12n to=24n
meas tran peak_pre min i(vpre) from=12n to=24n
let peak_sa_ua = -peak_sa * 1e6
let peak_pre_ua = -peak_pre * 1e6

print errors reset_errors both_high settle_worst_ns
print energy_sa_fj energy_pre_fj peak_sa_ua peak_pre_ua

* Line capacitance at 1 GHz in the idle state, where the lines are parked
* near VDD and the precharge conducts only nanoamperes.
alterparam ac_rbl = 1
reset
ac lin 1 1g 1g
let c_rbl_ff = imag(1 / v(rbl)) / (2 * pi * 1e9) * 1e15
set c_rbl = "$&c_rbl_ff"
alterparam ac_rbl = 0
alterparam ac_rblr = 1
reset
ac lin 1 1g 1g
let c_rblr_ff = imag(1 / v(rblr)) / (2 * pi * 1e9) * 1e15
let c_rbl_ff = $c_rbl
let c_ratio_pct = 100 * (c_rblr_ff / c_rbl_ff - 1)
print c_rbl_ff c_rblr_ff c_ratio_pct
.endc

.end
