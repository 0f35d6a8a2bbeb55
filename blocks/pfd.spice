* ----------------------------------------------------------------------------
* pfd.spice  tri-state phase detector with resistor-timed reset
* ----------------------------------------------------------------------------

.subckt pfd ref fb up upb dn dnb vdd vss

* ============================================================================
* Reference flip-flop
* ============================================================================

* precharge and evaluate
xa1   pa    rst   vdd   vdd   sg13_lv_pmos w=0.7u l=0.13u
xa2   xa    ref   pa    vdd   sg13_lv_pmos w=0.7u l=0.13u
xa3   xa    rst   vss   vss   sg13_lv_nmos w=1u   l=0.13u
xa4   ya    xa    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u
xa5   ya    ref   na    vss   sg13_lv_nmos w=1.5u l=0.13u
xa6   na    xa    vss   vss   sg13_lv_nmos w=1.5u l=0.13u

* output gate, up = nor(ya, rst)
* The reset acts on the output gate directly, so the overlap does not wait for the flip-flop to clear.
* The pass gate delays up by about one inverter, so up and upb switch together and the pump's
* true and complement drivers start at the same instant.
xa7   upi   ya    qa    vdd   sg13_lv_pmos w=4u   l=0.13u
xa8   qa    rst   vdd   vdd   sg13_lv_pmos w=4u   l=0.13u
xa9   upi   ya    vss   vss   sg13_lv_nmos w=2u   l=0.13u
xa10  upi   rst   vss   vss   sg13_lv_nmos w=3u   l=0.13u
xa11  upb   upi   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u
xa12  upb   upi   vss   vss   sg13_lv_nmos w=1u   l=0.13u
xa13  up    vdd   upi   vss   sg13_lv_nmos w=1u   l=0.13u
xa14  up    vss   upi   vdd   sg13_lv_pmos w=2u   l=0.13u

* ============================================================================
* Feedback flip-flop
* ============================================================================

* precharge and evaluate
xb1   pb    rst   vdd   vdd   sg13_lv_pmos w=0.7u l=0.13u
xb2   xb    fb    pb    vdd   sg13_lv_pmos w=0.7u l=0.13u
xb3   xb    rst   vss   vss   sg13_lv_nmos w=1u   l=0.13u
xb4   yb    xb    vdd   vdd   sg13_lv_pmos w=2u   l=0.13u
xb5   yb    fb    nb    vss   sg13_lv_nmos w=1.5u l=0.13u
xb6   nb    xb    vss   vss   sg13_lv_nmos w=1.5u l=0.13u

* output gate, dn = nor(yb, rst), with the same pass gate
xb7   dni   yb    qb    vdd   sg13_lv_pmos w=4u   l=0.13u
xb8   qb    rst   vdd   vdd   sg13_lv_pmos w=4u   l=0.13u
xb9   dni   yb    vss   vss   sg13_lv_nmos w=2u   l=0.13u
xb10  dni   rst   vss   vss   sg13_lv_nmos w=3u   l=0.13u
xb11  dnb   dni   vdd   vdd   sg13_lv_pmos w=2u   l=0.13u
xb12  dnb   dni   vss   vss   sg13_lv_nmos w=1u   l=0.13u
xb13  dn    vdd   dni   vss   sg13_lv_nmos w=1u   l=0.13u
xb14  dn    vss   dni   vdd   sg13_lv_pmos w=2u   l=0.13u

* ============================================================================
* Reset path
* ============================================================================

* and of up and dn
xr1   both  upi   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xr2   both  dni   vdd   vdd   sg13_lv_pmos w=0.5u l=0.13u
xr3   both  upi   sr    vss   sg13_lv_nmos w=3u   l=0.13u
xr4   sr    dni   vss   vss   sg13_lv_nmos w=3u   l=0.13u

* delay
* Both edges that start the reset charge through rhigh rather than through a transistor. Its -2300 ppm/K
* coefficient cancels most of the slow corner's sheet resistance, so the overlap moves far less across
* corners than a plain inverter chain would (150 to 250 ps is needed at every corner). The lengths
* centre the overlap between the fast and slow corners with the pump's drivers as the load.
xr5   both  late  vss   rhigh w=2u   l=1.5u b=0
xr6   rst   late  sp    vdd   sg13_lv_pmos w=6u   l=0.13u
xr7   vdd   sp    vss   rhigh w=2u   l=1.2u b=0
xr8   rst   late  vss   vss   sg13_lv_nmos w=1u   l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

Cw_rst   rst   vss  4f   ; wire estimate, 30 um of Metal2 to both flip-flops
Cw_both  both  vss  1f   ; wire estimate, 8 um of Metal1
Cw_up    up    vss  2f   ; wire estimate, 15 um of Metal2 to the pump
Cw_upb   upb   vss  2f   ; wire estimate, 15 um of Metal2 to the pump
Cw_dn    dn    vss  2f   ; wire estimate, 15 um of Metal2 to the pump
Cw_dnb   dnb   vss  2f   ; wire estimate, 15 um of Metal2 to the pump

.ends pfd
