* ----------------------------------------------------------------------------
* pwin.spice  phase window flag on the detector's up and dn
* ----------------------------------------------------------------------------

.subckt pwin up dn wide vdd vss

* ============================================================================
* Input gates
* ============================================================================

* minimum inverters, the only load on up and dn
xi1   upn   up    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; minimum, under 1 fF on up
xi2   upn   up    vss   vss   sg13_lv_nmos w=0.15u l=0.13u   ; minimum
xi3   dnn   dn    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; as xi1 on dn
xi4   dnn   dn    vss   vss   sg13_lv_nmos w=0.15u l=0.13u

* restored up and dn for the edge latches
xi5   upp   upn   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; drives one latch gate
xi6   upp   upn   vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xi7   dnp   dnn   vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u
xi8   dnp   dnn   vss   vss   sg13_lv_nmos w=0.15u l=0.13u

* any = up or dn
xa1   any   upn   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u   ; drives the delay switches, latch and rst
xa2   any   dnn   vdd   vdd   sg13_lv_pmos w=0.5u  l=0.13u
xa3   any   upn   na    vss   sg13_lv_nmos w=0.5u  l=0.13u   ; two in series
xa4   na    dnn   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* ============================================================================
* Start latch
* ============================================================================

* The pulse on any lasts the overlap plus the skew, often less than the window,
* so its rising edge sets st, which holds the delay running. st clears once
* the delayed clock has risen and any has fallen, which readies the delay for
* the next reference cycle within a few gate delays of the detector's reset.
xl1   stb   any   pl1   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; stb = nor(any, st), two in series
xl2   pl1   st    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xl3   stb   any   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xl4   stb   st    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xl5   st    rst   pl2   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; st = nor(rst, stb), two in series
xl6   pl2   stb   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xl7   st    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xl8   st    stb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u

* edge latches, ru = nor(rst, rub) and rub = nor(upp, ru), rd alike
* The flip-flops sample whether each edge has come, not the levels of up and
* dn, because up and dn do not fall at exactly the same instant at the
* detector's reset, and a clock meeting the reset would read wide.
xe1   rub   upp   pe1   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; two in series
xe2   pe1   ru    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xe3   rub   upp   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe4   rub   ru    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe5   ru    rst   pe2   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; two in series
xe6   pe2   rub   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xe7   ru    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe8   ru    rub   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe9   rdb   dnp   pe3   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; as xe1 to xe8 for dn
xe10  pe3   rd    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xe11  rdb   dnp   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe12  rdb   rd    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe13  rd    rst   pe4   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xe14  pe4   rdb   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xe15  rd    rst   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xe16  rd    rdb   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u

* rst = nor(any, ckb), so ck high and any low
xl9   rst   any   pl3   vdd   sg13_lv_pmos w=1u    l=0.13u   ; two in series, three latches
xl10  pl3   ckb   vdd   vdd   sg13_lv_pmos w=1u    l=0.13u
xl11  rst   any   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u
xl12  rst   ckb   vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* ============================================================================
* Window delay
* ============================================================================

* The falling edge of del is the window. It starts with any and is held by st,
* and it discharges through rhigh, whose -2300 ppm/K coefficient cancels most
* of the slow corner's sheet resistance, as in the detector's reset. The
* rising edge is through plain PMOS, so del is back at vdd long before the
* next reference edge.
xd1   del   any   pd    vdd   sg13_lv_pmos w=1.5u  l=0.13u   ; two in series, restore within 100 ps
xd2   pd    st    vdd   vdd   sg13_lv_pmos w=1.5u  l=0.13u
xrd   del   dsw   vss   rhigh w=0.5u  l=12u b=0              ; 36 kohm, with xcd the 500 ps window at tt
xd3   dsw   any   vss   vss   sg13_lv_nmos w=1u    l=0.13u   ; switches, a few kohm against xrd
xd4   dsw   st    vss   vss   sg13_lv_nmos w=1u    l=0.13u
xcd   del   vss   cap_cmim  w=2.6u l=2.6u                      ; 10 fF, the larger part of the node

* clocks
* del falls slowly, so two gain stages sharpen the clock before its drivers,
* to keep the masters from following their inputs through a slow edge.
xc1   c1    del   vdd   vdd   sg13_lv_pmos w=0.8u  l=0.13u   ; trips at about 0.6 vdd, where del is steep
xc2   c1    del   vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xc3   c2    c1    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; gain stage
xc4   c2    c1    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xc5   ck    c2    vdd   vdd   sg13_lv_pmos w=1.2u  l=0.13u   ; four transmission gates and ckb
xc6   ck    c2    vss   vss   sg13_lv_nmos w=0.6u  l=0.13u
xc7   ckb   ck    vdd   vdd   sg13_lv_pmos w=1.2u  l=0.13u   ; four transmission gates and rst
xc8   ckb   ck    vss   vss   sg13_lv_nmos w=0.6u  l=0.13u

* ============================================================================
* Flip-flops
* ============================================================================

* The two edges are sampled by flip-flops of their own and compared after
* them, so no gate ahead of the clock can glitch. The flip-flops are static,
* so wide keeps its verdict while one input has stopped and the clock stays
* high.

* up
xm1up  ru    ckb   maup  vss   sg13_lv_nmos w=0.3u  l=0.13u   ; master, open while ck is low
xm2up  ru    ck    maup  vdd   sg13_lv_pmos w=0.3u  l=0.13u
xm3up  mbup  maup  vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; drives the slave gate
xm4up  mbup  maup  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xm5up  mfup  mbup  vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; keeper, minimum
xm6up  mfup  mbup  vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xm7up  mfup  ck    maup  vss   sg13_lv_nmos w=0.15u l=0.13u   ; keeper gate, minimum
xm8up  mfup  ckb   maup  vdd   sg13_lv_pmos w=0.15u l=0.13u
xs1up  mbup  ck    slup  vss   sg13_lv_nmos w=0.3u  l=0.13u   ; slave, open while ck is high
xs2up  mbup  ckb   slup  vdd   sg13_lv_pmos w=0.3u  l=0.13u
xs3up  qu    slup  vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; drives the output gates
xs4up  qu    slup  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xs5up  sfup  qu    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; keeper, minimum
xs6up  sfup  qu    vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xs7up  sfup  ckb   slup  vss   sg13_lv_nmos w=0.15u l=0.13u   ; keeper gate, minimum
xs8up  sfup  ck    slup  vdd   sg13_lv_pmos w=0.15u l=0.13u

* dn
xm1dn  rd    ckb   madn  vss   sg13_lv_nmos w=0.3u  l=0.13u   ; master, open while ck is low
xm2dn  rd    ck    madn  vdd   sg13_lv_pmos w=0.3u  l=0.13u
xm3dn  mbdn  madn  vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; drives the slave gate
xm4dn  mbdn  madn  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xm5dn  mfdn  mbdn  vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; keeper, minimum
xm6dn  mfdn  mbdn  vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xm7dn  mfdn  ck    madn  vss   sg13_lv_nmos w=0.15u l=0.13u   ; keeper gate, minimum
xm8dn  mfdn  ckb   madn  vdd   sg13_lv_pmos w=0.15u l=0.13u
xs1dn  mbdn  ck    sldn  vss   sg13_lv_nmos w=0.3u  l=0.13u   ; slave, open while ck is high
xs2dn  mbdn  ckb   sldn  vdd   sg13_lv_pmos w=0.3u  l=0.13u
xs3dn  qd    sldn  vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; drives the output gates
xs4dn  qd    sldn  vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xs5dn  sfdn  qd    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; keeper, minimum
xs6dn  sfdn  qd    vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xs7dn  sfdn  ckb   sldn  vss   sg13_lv_nmos w=0.15u l=0.13u   ; keeper gate, minimum
xs8dn  sfdn  ck    sldn  vdd   sg13_lv_pmos w=0.15u l=0.13u

* ============================================================================
* Output
* ============================================================================

* wide = qu xor qd
xo1   qun   qu    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u   ; complements for the xor
xo2   qun   qu    vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xo3   qdn   qd    vdd   vdd   sg13_lv_pmos w=0.3u  l=0.13u
xo4   qdn   qd    vss   vss   sg13_lv_nmos w=0.15u l=0.13u
xo5   y     qu    nx1   vss   sg13_lv_nmos w=0.3u  l=0.13u   ; y = xnor, two in series
xo6   nx1   qdn   vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xo7   y     qun   nx2   vss   sg13_lv_nmos w=0.3u  l=0.13u
xo8   nx2   qd    vss   vss   sg13_lv_nmos w=0.3u  l=0.13u
xo9   px    qu    vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u   ; two in series
xo10  px    qdn   vdd   vdd   sg13_lv_pmos w=0.6u  l=0.13u
xo11  y     qun   px    vdd   sg13_lv_pmos w=0.6u  l=0.13u
xo12  y     qd    px    vdd   sg13_lv_pmos w=0.6u  l=0.13u
xo13  wide  y     vdd   vdd   sg13_lv_pmos w=1u    l=0.13u   ; 10 fF of wire and logic input in 100 ps
xo14  wide  y     vss   vss   sg13_lv_nmos w=0.5u  l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

Cw_upn   upn   vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_dnn   dnn   vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_any   any   vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_st    st    vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_ru    ru    vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_rd    rd    vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_rst   rst   vss  1f     ; wire estimate, 8 um of Metal1 to the three latches
Cw_del   del   vss  0.5f   ; wire estimate, 4 um of Metal1
Cw_ck    ck    vss  1f     ; wire estimate, 8 um of Metal1 to the four gates
Cw_ckb   ckb   vss  1f     ; wire estimate, 8 um of Metal1 to the four gates and rst
Cw_wide  wide  vss  3f     ; wire estimate, 30 um of Metal2 toward the logic

.ends pwin
