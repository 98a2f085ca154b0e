* domgain sense-amplifier offset bench: SN-referred offset at R01, R12 and R23

* ============================================================================
* sa_offset.sp   sense-amplifier offset against mismatch-free read paths
* ============================================================================

.param r01_frac = 0.4606
.param r12_frac = 0.6205
.param r23_frac = 0.8115

.include $ROOT/cells/bl_precharge.spice
.include $ROOT/cells/sense_amp.spice

* reference under test (0 R01, 1 R12, 2 R23) and SN step of the read cell
.param ref      = 1
.param dsn      = 0
.param ref_frac = {ref < 0.5 ? r01_frac : (ref < 1.5 ? r12_frac : r23_frac)}
.param edge     = 50p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd    vdd     0  {vdd}
vsa    vdd_sa  0  {vdd}

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------

* Each run starts at the end of the previous compare, with both lines
* emptied by the footer. R12 is always the first compare of a read
* (phases 0 to 3: precharge 4 ns, release 2 ns, compare 2 ns), and R01 and
* R23 the second (phases 4 and 5: precharge 2 ns, compare 2 ns).
.param first   = {abs(ref - 1) < 0.5 ? 1 : 0}
.param tpch    = {first > 0.5 ? 4n : 2n}
.param tgap    = {first > 0.5 ? 2n : 0}
.param tstrobe = {1n + tpch + tgap}

vpch     pch_src     0  pwl(0 0  1n 0  {1n+edge} {vdd}  {1n+tpch} {vdd}  {1n+tpch+edge} 0)
vstrobe  strobe_src  0  pwl(0 {vdd}  1n {vdd}  {1n+edge} 0  {tstrobe} 0  {tstrobe+edge} {vdd})

* one row driver for both RWLs, so that no driver skew enters the offset
xpch_buf     pch_b       pch_src     vdd  0  sg13g2_buf_4
xsae_buf     sae         strobe_src  vdd  0  sg13g2_buf_2
xrwl_strobe  rwl_strobe  strobe_src  vdd  0  sg13g2_buf_2
xrwl_drv     rwl         rwl_strobe  vdd  0  sg13g2_buf_8

* ----------------------------------------------------------------------------
* Storage nodes
* ----------------------------------------------------------------------------

vsn    sn   0  {ref_frac * vdd + dsn}
vsnr   snr  0  {ref_frac * vdd}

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

xpre    pch_b  rbl  rblr  vdd_sa  0  bl_precharge
xsa     rbl  rblr  sae  pch_b  out  outb  vdd_sa  0  sense_amp
xload   load   out   vdd  0  sg13g2_buf_1
xloadb  loadb  outb  vdd  0  sg13g2_buf_1

* ----------------------------------------------------------------------------
* Bisection of the SN step at which out flips
* ----------------------------------------------------------------------------

* Eight steps over +-32 mV resolve 0.25 mV. A flip point outside the range
* is printed as 1000 mV, so that it fails the sigma row instead of
* sitting at the edge.
.control
* a search to 0.25 mV needs a tighter tolerance than the column runs
option reltol=1e-4
save v(out) v(outb)
foreach ref 0 1 2
  alterparam ref = $ref
  set tend = 5n
  if $ref = 1
    set tend = 9n
  end

  set lo = -0.032
  set hi = 0.032
  repeat 8
    let mid = ($lo + $hi) / 2
    set mid = "$&mid"
    alterparam dsn = $mid
    reset
    tran 200p $tend
    let last = length(v(out)) - 1
    if v(out)[last] > v(outb)[last]
      set hi = $mid
    else
      set lo = $mid
    end
    destroy all
  end

  let offset = 500 * ($lo + $hi)
  if abs(offset) > 31.7
    let offset = 1000 * offset / abs(offset)
  end
  set offset_$ref = "$&offset"
end

let r01_mv = $offset_0
let r12_mv = $offset_1
let r23_mv = $offset_2
print r01_mv
print r12_mv
print r23_mv
.endc

.end
