* ============================================================================
* sense_amp.spice   current-race latch with timed footer
* ============================================================================

.subckt sense_amp rbl rblr sae rst out outb vdd vss

* ----------------------------------------------------------------------------
* Enable and hold
* ----------------------------------------------------------------------------

* The latch is released about 0.35 ns after sae (ss), so the cell currents
* first settle through the latch with x and xb held at VDD. Released with
* sae, the SN-referred sigma at R01 and R23 is about 12 mV. Two gates make
* that delay with the drawn wiring, 10 to 15 fF a node; the schematic
* alone needed four.
XSAEP  sae_n  sae    vdd    vdd  sg13_lv_pmos  w=0.50u  l=0.30u
XSAEN  sae_n  sae    vss    vss  sg13_lv_nmos  w=0.30u  l=0.30u

* en = nor(sae_n, rst)
XENP1  en_p   sae_n  vdd    vdd  sg13_lv_pmos  w=3.00u  l=0.13u
XENP2  en     rst    en_p   vdd  sg13_lv_pmos  w=3.00u  l=0.13u
XENN1  en     sae_n  vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u
XENN2  en     rst    vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u

* ----------------------------------------------------------------------------
* Latch
* ----------------------------------------------------------------------------

* reset, sized to hold x near VDD against the R23 cell current
XRST   x      en     vdd    vdd  sg13_lv_pmos  w=1.00u  l=0.13u
XRSTB  xb     en     vdd    vdd  sg13_lv_pmos  w=1.00u  l=0.13u
* The data row's word line stays up between the compares, so the lines sit
* low enough in that precharge for the input pair to conduct, and the pair
* would keep the first decision against the reset. The equaliser stops it.
XEQX   x      en     xb     vdd  sg13_lv_pmos  w=2.00u  l=0.13u

* input pair, sources on the lines: 1.4 um2 for matching, wide so that
* the held lines stay high enough to keep the R23 cell near saturation
XN     x      xb     rbl    vss  sg13_lv_nmos  w=8.00u  l=0.35u
XNB    xb     x      rblr   vss  sg13_lv_nmos  w=8.00u  l=0.35u

* regeneration, wide for a fast recovery of the losing side at ss
XP     x      xb     vdd    vdd  sg13_lv_pmos  w=6.00u  l=0.35u
XPB    xb     x      vdd    vdd  sg13_lv_pmos  w=6.00u  l=0.35u

* ----------------------------------------------------------------------------
* Footer
* ----------------------------------------------------------------------------

* fire delay, about 0.3 ns after en at ss with the drawn wiring
XD1P   delay1 en     vdd    vdd  sg13_lv_pmos  w=0.90u  l=0.30u
XD1N   delay1 en     vss    vss  sg13_lv_nmos  w=0.90u  l=0.30u

* fire = nor(delay1, rst), pulled down by rst directly and hard, because
* the footer otherwise fights the precharge for about 0.2 ns
XFAP   fire_p rst    vdd    vdd  sg13_lv_pmos  w=6.00u  l=0.13u
XFBP   fire   delay1 fire_p vdd  sg13_lv_pmos  w=6.00u  l=0.13u
XFAN   fire   rst    vss    vss  sg13_lv_nmos  w=6.00u  l=0.13u
XFBN   fire   delay1 vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u

* matched pair, empties both lines within 0.2 ns at ss
XF     rbl    fire   vss    vss  sg13_lv_nmos  w=2.00u  l=0.50u
XFB    rblr   fire   vss    vss  sg13_lv_nmos  w=2.00u  l=0.50u

* ----------------------------------------------------------------------------
* Decision and output latch
* ----------------------------------------------------------------------------

* The falling side is sensed by a low-threshold inverter and the other
* side by a NAND input with a higher threshold, so equal x and xb never
* set both outputs.
XXIP   x_n    x      vdd    vdd  sg13_lv_pmos  w=0.90u  l=0.13u
XXIN   x_n    x      vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u
XXBIP  xb_n   xb     vdd    vdd  sg13_lv_pmos  w=0.90u  l=0.13u
XXBIN  xb_n   xb     vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u

* set_n = nand(x_n, xb), setb_n = nand(xb_n, x)
XS1P   set_n  x_n    vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XS2P   set_n  xb     vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XS1N   set_n  x_n    set_s  vss  sg13_lv_nmos  w=3.00u  l=0.13u
XS2N   set_s  xb     vss    vss  sg13_lv_nmos  w=3.00u  l=0.13u
XSB1P  setb_n xb_n   vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XSB2P  setb_n x      vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XSB1N  setb_n xb_n   setb_s vss  sg13_lv_nmos  w=3.00u  l=0.13u
XSB2N  setb_s x      vss    vss  sg13_lv_nmos  w=3.00u  l=0.13u

XRIP   rst_n  rst    vdd    vdd  sg13_lv_pmos  w=1.80u  l=0.13u
XRIN   rst_n  rst    vss    vss  sg13_lv_nmos  w=1.20u  l=0.13u

* out = not(rst + set_n.out_n), out_n = nand(rst_n, out)
XO1PA  out_p  set_n  vdd    vdd  sg13_lv_pmos  w=4.50u  l=0.13u
XO1PB  out_p  out_n  vdd    vdd  sg13_lv_pmos  w=4.50u  l=0.13u
XO1PC  out    rst    out_p  vdd  sg13_lv_pmos  w=4.50u  l=0.13u
XO1NA  out    set_n  out_s  vss  sg13_lv_nmos  w=1.80u  l=0.13u
XO1NB  out_s  out_n  vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u
XO1NC  out    rst    vss    vss  sg13_lv_nmos  w=1.20u  l=0.13u
XO2PA  out_n  rst_n  vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XO2PB  out_n  out    vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XO2NA  out_n  rst_n  out_t  vss  sg13_lv_nmos  w=1.20u  l=0.13u
XO2NB  out_t  out    vss    vss  sg13_lv_nmos  w=1.20u  l=0.13u

* outb = not(rst + setb_n.outb_n), outb_n = nand(rst_n, outb)
XO3PA  outb_p setb_n vdd    vdd  sg13_lv_pmos  w=4.50u  l=0.13u
XO3PB  outb_p outb_n vdd    vdd  sg13_lv_pmos  w=4.50u  l=0.13u
XO3PC  outb   rst    outb_p vdd  sg13_lv_pmos  w=4.50u  l=0.13u
XO3NA  outb   setb_n outb_s vss  sg13_lv_nmos  w=1.80u  l=0.13u
XO3NB  outb_s outb_n vss    vss  sg13_lv_nmos  w=1.80u  l=0.13u
XO3NC  outb   rst    vss    vss  sg13_lv_nmos  w=1.20u  l=0.13u
XO4PA  outb_n rst_n  vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XO4PB  outb_n outb   vdd    vdd  sg13_lv_pmos  w=1.20u  l=0.13u
XO4NA  outb_n rst_n  outb_t vss  sg13_lv_nmos  w=1.20u  l=0.13u
XO4NB  outb_t outb   vss    vss  sg13_lv_nmos  w=1.20u  l=0.13u

.ends sense_amp
