* ----------------------------------------------------------------------------
* obuf.spice  CML output buffer into the serializer clock input
* ----------------------------------------------------------------------------

.subckt obuf inp inn outp outn vb_cml vcc vss

* ============================================================================
* Input pair and tail
* ============================================================================

xm_tail   tail    vb_cml  vss   vss  sg13_lv_nmos  w=44u  l=0.5u  ng=11  ; 2.8 mA at tt
xq_p      outn    inp     tail  vss  npn13G2  Nx=2
xq_n      outp    inn     tail  vss  npn13G2  Nx=2

* ============================================================================
* Loads
* ============================================================================

xrl_p     vcc     outp    vss   rppd  w=4u  l=1.7u  b=0   ; 128 ohm, 0.32 to 0.39 V a side into 60 fF
xrl_n     vcc     outn    vss   rppd  w=4u  l=1.7u  b=0

.ends obuf
