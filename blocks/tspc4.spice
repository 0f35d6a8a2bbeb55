* ----------------------------------------------------------------------------
* tspc4.spice  TSPC divide-by-4 of two toggle stages
* ----------------------------------------------------------------------------

.subckt tspc4 clk out vdd vss

* ============================================================================
* Local supply
* ============================================================================

* The stages run from 0.9 vdd. Clock feedthrough moves the dynamic and stack
* nodes 0.1 to 0.2 V past their rails, which at full vdd put up to 1.5 V across
* a device at the fast corner. The divider draws about twice the switching
* current at 2 GHz, so the level moves by under 50 mV with the clock rate.
xr_top    vdd     vi      vss  rppd  w=1u    l=4.2u  b=0     ; 1.1 kohm
xr_bot    vi      vss     vss  rppd  w=0.5u  l=19u   b=0     ; 9.9 kohm, about 110 uA
xc_vi     vi      vss     cap_cmim  w=26u l=26u              ; 1 pF, holds the clock-edge charge to 25 mV

* ============================================================================
* First toggle stage
* ============================================================================

* The clocked PMOS sits at the supply. Between a1 and the clock it coupled a1
* to -0.35 V on every falling clock edge at the fast corner.
xmp1a     a1      q1      x1   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmp1b     x1      clk     vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn1a     a1      q1      vss  vss   sg13_lv_nmos  w=0.4u  l=0.13u

* precharge stage
* The clocked NMOS is narrow and y1 carries a capacitor, because its channel
* charge alone pushed y1 0.24 V below ground on falling clock edges.
xmp1c     b1      clk     vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn1b     b1      a1      y1   vss   sg13_lv_nmos  w=0.6u  l=0.13u
xmn1c     y1      clk     vss  vss   sg13_lv_nmos  w=0.4u  l=0.13u
xc_y1     y1      vss     cap_cmim  w=1.14u l=1.14u          ; 2 fF

* output stage
xmp1d     q1      b1      vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn1d     q1      clk     z1   vss   sg13_lv_nmos  w=0.6u  l=0.13u
xmn1e     z1      b1      vss  vss   sg13_lv_nmos  w=0.6u  l=0.13u

* stage buffer
xmp1o     c2      q1      vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn1o     c2      q1      vss  vss   sg13_lv_nmos  w=0.4u  l=0.13u

* ============================================================================
* Second toggle stage
* ============================================================================

xmp2a     a2      q2      x2   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmp2b     x2      c2      vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn2a     a2      q2      vss  vss   sg13_lv_nmos  w=0.4u  l=0.13u

xmp2c     b2      c2      vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn2b     b2      a2      y2   vss   sg13_lv_nmos  w=0.6u  l=0.13u
xmn2c     y2      c2      vss  vss   sg13_lv_nmos  w=0.4u  l=0.13u
xc_y2     y2      vss     cap_cmim  w=1.14u l=1.14u

xmp2d     q2      b2      vi   vi    sg13_lv_pmos  w=0.8u  l=0.13u
xmn2d     q2      c2      z2   vss   sg13_lv_nmos  w=0.6u  l=0.13u
xmn2e     z2      b2      vss  vss   sg13_lv_nmos  w=0.6u  l=0.13u

* output buffer
* Three tapered inverters on vdd give fb the full swing and about 60 ps edges at
* slow, near the 50 ps of the detector bench's clocks. One driver on 0.9 vdd gave
* fb 1.03 V and 175 ps edges there, and dn then rose 80 ps later than up for
* aligned edges. The first inverter's input stops 0.1 vdd short of vdd, which
* leaves its PMOS in weak inversion when off.
xmpb      nb      q2      vdd  vdd   sg13_lv_pmos  w=1u    l=0.13u
xmnb      nb      q2      vss  vss   sg13_lv_nmos  w=0.5u  l=0.13u
xmpc      nc      nb      vdd  vdd   sg13_lv_pmos  w=3u    l=0.13u   ; taper of three
xmnc      nc      nb      vss  vss   sg13_lv_nmos  w=1.5u  l=0.13u
xmpo      out     nc      vdd  vdd   sg13_lv_pmos  w=9u    l=0.13u   ; 30 fF of fb and the next tspc4
xmno      out     nc      vss  vss   sg13_lv_nmos  w=4.5u  l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

cw_c2     c2      vss     2f      ; wire estimate, 15 um of Metal1
cw_out    out     vss     8f      ; wire estimate, 60 um of Metal2 to the pfd and the next tspc4

.ends tspc4
