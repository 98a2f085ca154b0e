* ============================================================================
* access_timer.spice   self-timed write and read steps of the column
* ============================================================================

* ----------------------------------------------------------------------------
* Rising-edge delay element
* ----------------------------------------------------------------------------

* A rising input discharges the node through the poly resistor, and the
* output rises once the node crosses the reader's threshold. Every element
* is recharged at once through its pmos when the access ends, so the chain
* returns to rest in one element delay. rppd is used because its sheet
* resistance moves by only 10 % over the corners and 2 % over temperature.
.subckt rise_delay in out run vdd vss rlen=20u cside=2u
XP   node  run   vdd   vdd  sg13_lv_pmos  w=1.0u  l=0.13u
XN   foot  in    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u
XR   node  foot  vss   rppd  w=0.5u  l={rlen}
XC   node  vss   cap_cmim  w={cside}  l={cside}
* reader, long channel to cut its crowbar current on the slow ramp
XOP  out   node  vdd   vdd  sg13_lv_pmos  w=0.6u  l=0.2u
XON  out   node  vss   vss  sg13_lv_nmos  w=0.3u  l=0.2u
.ends rise_delay

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

* Minimum gates: each drives only the next gate or an output driver, so the
* timer's switched capacitance stays a fraction of that of library cells.
.subckt timer_inv a y vdd vss wn=0.3u wp=0.45u
XP  y  a  vdd  vdd  sg13_lv_pmos  w={wp}  l=0.13u
XN  y  a  vss  vss  sg13_lv_nmos  w={wn}  l=0.13u
.ends timer_inv

.subckt timer_nand2 a b y vdd vss
XPA  y  a  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XPB  y  b  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XNA  y  a  na   vss  sg13_lv_nmos  w=0.45u  l=0.13u
XNB  na b  vss  vss  sg13_lv_nmos  w=0.45u  l=0.13u
.ends timer_nand2

.subckt timer_nand3 a b c y vdd vss
XPA  y  a  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XPB  y  b  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XPC  y  c  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XNA  y  a  na   vss  sg13_lv_nmos  w=0.6u   l=0.13u
XNB  na b  nb   vss  sg13_lv_nmos  w=0.6u   l=0.13u
XNC  nb c  vss  vss  sg13_lv_nmos  w=0.6u   l=0.13u
.ends timer_nand3

.subckt timer_nand4 a b c d y vdd vss
XPA  y  a  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XPB  y  b  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XPC  y  c  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XPD  y  d  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XNA  y  a  na   vss  sg13_lv_nmos  w=0.75u  l=0.13u
XNB  na b  nb   vss  sg13_lv_nmos  w=0.75u  l=0.13u
XNC  nb c  nc   vss  sg13_lv_nmos  w=0.75u  l=0.13u
XND  nc d  vss  vss  sg13_lv_nmos  w=0.75u  l=0.13u
.ends timer_nand4

.subckt timer_nor2 a b y vdd vss
XPA  pa a  vdd  vdd  sg13_lv_pmos  w=0.9u   l=0.13u
XPB  y  b  pa   vdd  sg13_lv_pmos  w=0.9u   l=0.13u
XNA  y  a  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XNB  y  b  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
.ends timer_nor2

.subckt timer_nor3 a b c y vdd vss
XPA  pa a  vdd  vdd  sg13_lv_pmos  w=1.2u   l=0.13u
XPB  pb b  pa   vdd  sg13_lv_pmos  w=1.2u   l=0.13u
XPC  y  c  pb   vdd  sg13_lv_pmos  w=1.2u   l=0.13u
XNA  y  a  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XNB  y  b  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XNC  y  c  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
.ends timer_nor3

* transparent while g is high; the keeper is clocked off then, because a
* long-channel keeper at full gate drive still beats the pass gate at ss
.subckt timer_latch d g q q_n vdd vss
XGN  g_n  g    vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XGNN g_n  g    vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XTN  d    g    m    vss  sg13_lv_nmos  w=0.45u  l=0.13u
XTP  d    g_n  m    vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XQP  q_n  m    vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XQN  q_n  m    vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XKP  kp   q_n  vdd  vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XKPG m    g    kp   vdd  sg13_lv_pmos  w=0.3u   l=0.13u
XKNG m    g_n  kn   vss  sg13_lv_nmos  w=0.3u   l=0.13u
XKN  kn   q_n  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
XOP  q    q_n  vdd  vdd  sg13_lv_pmos  w=0.45u  l=0.13u
XON  q    q_n  vss  vss  sg13_lv_nmos  w=0.3u   l=0.13u
.ends timer_latch

* ----------------------------------------------------------------------------
* Access timer
* ----------------------------------------------------------------------------

.subckt access_timer go write_en margin_en out outb rest bit1 bit0
+ wwl_en rsl_en rsl_r rwl_en ref_en0 ref_en1 ref_en2 pch_w share_w clear_w
+ pch_r share_r pch_b sae vdd vdd_drive vss

* Start on the rising go edge only, so a long CLK-high half never restarts
* an access that has already ended: the start latch is armed only while go
* is low. It is disarmed by run_late, after run_n has fallen, because at ff
* a disarm from run itself raced the run latch and dropped the access. The
* mode is latched while the timer rests, so a late change of write_en or
* margin_en cannot start the other chain.
xgo_n     go       go_n                   vdd  vss  timer_inv
xarmed    run_late armed_b  armed         vdd  vss  timer_nor2
xarmed_b  armed    go_n     armed_b       vdd  vss  timer_nor2
xset_n    go       armed    set_n         vdd  vss  timer_nand2
xrun      set_n    run_n    run           vdd  vss  timer_nand2
xrun_n    run      done_n   run_n         vdd  vss  timer_nand2
xmode_w   write_en run_n    write  write_n    vdd  vss  timer_latch
xmode_m   margin_en run_n   margin margin_n   vdd  vss  timer_latch
xread0    run_n    write    read0         vdd  vss  timer_nor2
xwrite0_n run      write    write0_n      vdd  vss  timer_nand2
xwrite0   write0_n write0                 vdd  vss  timer_inv

* Strobes are gated by run and the elements are recharged by a later copy
* of it, so every strobe has fallen before the steps collapse in any order.
xrun_late run_n    run_late               vdd  vss  timer_inv

* Read steps (delays at ss). The dividers are precharged and the lines
* erased while the column rests, so a read starts with the share. Both word
* lines of a compare rise while the bitlines are still precharged, so the
* cell and its reference start the race from the same state even though the
* row's word line stays up between the compares.
* 0.35 ns  gap before the share
* 0.6 ns   share settles; RSL falls
* 0.4 ns   row and R12 word lines up into the precharge
* 2.6 ns   compare 1; the extracted sense amplifier decides L2 against
*          R12 about 1.9 ns after the precharge lets go at ss
* 1.8 ns   bitlines and latch precharged again; the drawn bitlines carry
*          about 110 fF each and must be equal before compare 2, and at ss
*          1.1 ns left RBL 21 mV above RBLR
* 0.7 ns   R23 or R01 word line up into the precharge
* 2.6 ns   compare 2
xr1  read0   step1  run_late  vdd  vss  rise_delay  rlen=60u   cside=2.0u
xr2  step1   lead1  run_late  vdd  vss  rise_delay  rlen=30u   cside=1.8u
xr3  lead1   step2  run_late  vdd  vss  rise_delay  rlen=15u   cside=1.5u
xr4  step2   step3  run_late  vdd  vss  rise_delay  rlen=155u  cside=3.0u
xstep3_n  step3    step3_n                vdd  vss  timer_inv
xsecond   step3_n  margin   second        vdd  vss  timer_nor2
xr5  second  lead2  run_late  vdd  vss  rise_delay  rlen=110u  cside=1.2u
xr6  lead2   step4  run_late  vdd  vss  rise_delay  rlen=40u   cside=2.0u
xr7  step4   step5  run_late  vdd  vss  rise_delay  rlen=155u  cside=3.0u

* write steps (delays at ss), set for the drawn word-line driver, which
* takes 2.3 ns to 90 % of VHV and 1.4 ns to fall at ss
* 2.8 ns  segments precharged, word line up, node erased
* 0.3 ns  gap before the share
* 2.5 ns  node settles to the shared level; through the hv write device
*         at ss the node settles with a time constant of about 1 ns
* 2.0 ns  word line falls with the share held
* 0.2 ns  gap before the clear
* 0.4 ns  write bitline cleared
xw1  write0  wstep1  run_late  vdd  vss  rise_delay  rlen=180u  cside=2.8u
xw2  wstep1  wstep2  run_late  vdd  vss  rise_delay  rlen=60u   cside=2.0u
xw3  wstep2  wstep3  run_late  vdd  vss  rise_delay  rlen=170u  cside=2.8u
xw4  wstep3  wstep4  run_late  vdd  vss  rise_delay  rlen=135u  cside=2.8u
xw5  wstep4  wstep5  run_late  vdd  vss  rise_delay  rlen=10u   cside=1.2u
xw6  wstep5  wstep6  run_late  vdd  vss  rise_delay  rlen=30u   cside=1.5u

* end of access: the last step of either chain, or compare 1 of a margin read
xmargin_end step3_n  margin_n  margin_end        vdd  vss  timer_nor2
xdone       step5    wstep6    margin_end done_n  vdd  vss  timer_nor3

* ----------------------------------------------------------------------------
* Decisions and result latches
* ----------------------------------------------------------------------------

* The latch output holds its decision until pch_b rises, and pch_b stays low
* from compare 2 (or compare 1 of a margin read) until the access ends, so
* every release gated by the decision stays released.
xdecided_n out      outb      decided_n       vdd  vss  timer_nor2
xdecided   decided_n decided                  vdd  vss  timer_inv
xstep2_n   step2    step2_n                   vdd  vss  timer_inv
xstep4_n   step4    step4_n                   vdd  vss  timer_inv
xwindow1   step2_n  step3     run_n  window1  vdd  vss  timer_nor3
* Compare 2's window closes at the end of the access, not at step5: with
* the passives at bcs and the transistors at ss the element is 22 % short
* and closed on a decision still under way.
xwindow2   step4_n  run_n     window2         vdd  vss  timer_nor2
xlast      step4_n  margin_n  last            vdd  vss  timer_nand2
xstop_n    decided  last      stop_n          vdd  vss  timer_nand2

* bit1 follows the latch output through compare 1, so it clears at the
* start of compare 1 and keeps the decision after it
xbit1      out  window1  bit1_q  bit1_n       vdd  vss  timer_latch
xbit0      out  window2  bit0_q  bit0_n       vdd  vss  timer_latch

* ----------------------------------------------------------------------------
* Strobes
* ----------------------------------------------------------------------------

* compare active: in each window, and from compare 2 (or compare 1 of a
* margin read) until the access ends
xonce      step3    margin_n  once_n          vdd  vss  timer_nand2
xfirst_n   step2    once_n    run    first_n  vdd  vss  timer_nand3
xsecond_n  step4    run       second_n        vdd  vss  timer_nand2
xsae_i     first_n  second_n  sae_i           vdd  vss  timer_nand2

* The reference dividers are precharged while the column rests. pch_r
* rises again only once step1 has collapsed, several gates after share_r
* has fallen with run.
xpch_r     read0    step1     pch_r_i         vdd  vss  timer_nor2
xshare_r   step1    run       share_r_n       vdd  vss  timer_nand2
xrsl_r     step1    stop_n    run    rsl_r_n  vdd  vss  timer_nand3
xrwl       lead1    stop_n    run    rwl_n    vdd  vss  timer_nand3
xref1      lead1    step3_n   decided_n  run    ref1_n  vdd  vss  timer_nand4
xref2      lead2    run       bit1_q     decided_n  ref2_n  vdd  vss  timer_nand4
xref0      lead2    run       bit1_n     decided_n  ref0_n  vdd  vss  timer_nand4

xwstep2_n  wstep2   wstep2_n                  vdd  vss  timer_inv
xpch_w     write0_n wstep1    pch_w_i         vdd  vss  timer_nor2
xwwl       write0_n wstep3    wwl_en_i        vdd  vss  timer_nor2
xshare_w   wstep2_n wstep4    run_n  share_w_i  vdd  vss  timer_nor3
xclear_w   wstep5   run       clear_w_n       vdd  vss  timer_nand2

* rest rises only when the chain has collapsed, so the sequencer never moves
* a row select under a strobe that is still falling
xrest      run_n    done_n    rest_n          vdd  vss  timer_nand2

* ----------------------------------------------------------------------------
* Output drivers
* ----------------------------------------------------------------------------

* column-wide strobes, each on sixteen row drivers and their drawn wiring,
* about 45 fF in all, so that the data rows keep pace with the references
xo_wwl_n   wwl_en_i  wwl_en_n   vdd        vss  timer_inv
xo_wwl     wwl_en_n  wwl_en     vdd_drive  vss  timer_inv  wn=3.0u  wp=6.0u
xo_rwl     rwl_n     rwl_en     vdd_drive  vss  timer_inv  wn=3.0u  wp=6.0u
xrsl_any   write0_n  rsl_r_n   rsl_any         vdd  vss  timer_nand2
xrsl_any_n rsl_any   rsl_any_n  vdd        vss  timer_inv
xo_rsl_en  rsl_any_n rsl_en     vdd_drive  vss  timer_inv  wn=3.0u  wp=6.0u
xo_rsl_r   rsl_r_n   rsl_r      vdd_drive  vss  timer_inv  wn=3.0u  wp=6.0u
xo_pch_b   sae_i     pch_b      vdd_drive  vss  timer_inv  wn=1.5u  wp=3.0u
xo_sae_n   sae_i     sae_n      vdd        vss  timer_inv
xo_sae     sae_n     sae        vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u

* local strobes
xo_ref0    ref0_n    ref_en0    vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_ref1    ref1_n    ref_en1    vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_ref2    ref2_n    ref_en2    vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_pch_w_n pch_w_i   pch_w_n    vdd        vss  timer_inv
xo_pch_w   pch_w_n   pch_w      vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_shw_n   share_w_i share_w_n  vdd        vss  timer_inv
xo_share_w share_w_n share_w    vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_clear_w clear_w_n clear_w    vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_pch_r_n pch_r_i   pch_r_n    vdd        vss  timer_inv
xo_pch_r   pch_r_n   pch_r      vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_share_r share_r_n share_r    vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u

* to the sequencer
xo_rest    rest_n    rest       vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_bit1    bit1_n    bit1       vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u
xo_bit0    bit0_n    bit0       vdd_drive  vss  timer_inv  wn=0.5u  wp=1.0u

.ends access_timer
