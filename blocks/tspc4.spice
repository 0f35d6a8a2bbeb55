* ----------------------------------------------------------------------------
* tspc4.spice  TSPC divide-by-4 of two toggle stages
* ----------------------------------------------------------------------------

.subckt tspc4 clk out vdd vss

* ============================================================================
* Local rail
* ============================================================================

* The stages run from their own regulated rail, so neither the clock nor the
* stage nodes ride on vdd. The setpoint is 2.02 times the gate voltage of
* xmref at its zero-temperature-coefficient current, which holds it within
* 40 mV from -40 to 125 C. It follows the NMOS threshold, about 1.01 V at tt,
* 1.10 V at slow and 0.93 to 0.97 V at fast. The loop takes 30 to 120 ns to
* settle after the divider starts, and the rail dips by about 60 mV meanwhile.

* reference
* The reference is fed from the rail, so nothing would flow at power-up.
* xrstart gives the amplifier its first current.
xrref     rail    vref    vss   rppd   w=0.5u   l=119u  b=0            ; 60 kohm, 10 uA
xmref     vref    vref    vss   vss    sg13_lv_nmos  w=1u    l=1u      ; near its ZTC point at 10 uA
xrstart   vdd     vref    vss   rhigh  w=0.5u   l=184u  b=0            ; 500 kohm start current

* sense divider
xrsa      rail    sense   vss   rhigh  w=0.5u   l=46u   b=0            ; 125 kohm
xrsb      sense   vss     vss   rhigh  w=0.5u   l=45u   b=0            ; 122 kohm, rail 2.02 vref

* error amplifier
xmtail    tail    vref    vss   vss    sg13_lv_nmos  w=0.5u  l=1u      ; 5 uA
xmsense   mirror  sense   tail  vss    sg13_lv_nmos  w=4u    l=1u      ; weak inversion at inputs near 0.5 V
xmrefin   drive   vref    tail  vss    sg13_lv_nmos  w=4u    l=1u
xmload    mirror  mirror  vdd   vdd    sg13_lv_pmos  w=2u    l=1u      ; long, for gain
xmout     drive   mirror  vdd   vdd    sg13_lv_pmos  w=2u    l=1u

* pass device
xmpass1   rail    drive   vdd   vdd    sg13_lv_pmos  w=10u   l=0.13u  ng=2   ; 40 um in all, 30 mV drop at slow and 200 uA
xmpass2   rail    drive   vdd   vdd    sg13_lv_pmos  w=10u   l=0.13u  ng=2
xmpass3   rail    drive   vdd   vdd    sg13_lv_pmos  w=10u   l=0.13u  ng=2
xmpass4   rail    drive   vdd   vdd    sg13_lv_pmos  w=10u   l=0.13u  ng=2
xccomp    drive   rail    cap_cmim  w=12u  l=12u                       ; 0.22 pF Miller
xcrail    rail    vss     cap_cmim  w=44u  l=44u                       ; 2.9 pF, holds each clock edge's charge

* ============================================================================
* Clock buffer
* ============================================================================

* The clock enters through two inverters on the rail. A clock at vdd met b1
* below vss across xmp1c, 1.37 V in the instance clocked by fb at fast.
xmck1p    ckb     clk     rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmck1n    ckb     clk     vss   vss    sg13_lv_nmos  w=0.4u  l=0.13u
xmck2p    ck1     ckb     rail  rail   sg13_lv_pmos  w=1.6u  l=0.13u   ; 4 fF of clocked gates
xmck2n    ck1     ckb     vss   vss    sg13_lv_nmos  w=0.8u  l=0.13u

* ============================================================================
* First toggle stage
* ============================================================================

* The clocked PMOS sits at the supply. Between a1 and the clock it coupled a1
* to -0.35 V on every falling clock edge at the fast corner.
xmp1a     a1      q1      x1    rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmp1b     x1      ck1     rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn1a     a1      q1      vss   vss    sg13_lv_nmos  w=0.4u  l=0.13u
xc_x1     x1      rail    cap_cmim  w=0.8u  l=0.8u           ; 1 fF, holds x1 within 0.17 V of the rail

* precharge stage
* The clocked NMOS is narrow and y1 carries a capacitor, because its channel
* charge alone pushed y1 0.24 V below ground on falling clock edges.
xmp1c     b1      ck1     rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn1b     b1      a1      y1    vss    sg13_lv_nmos  w=0.6u  l=0.13u
xmn1c     y1      ck1     vss   vss    sg13_lv_nmos  w=0.4u  l=0.13u
xc_y1     y1      vss     cap_cmim  w=1.14u l=1.14u          ; 2 fF

* output stage
xmp1d     q1      b1      rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn1d     q1      ck1     z1    vss    sg13_lv_nmos  w=0.6u  l=0.13u
xmn1e     z1      b1      vss   vss    sg13_lv_nmos  w=0.6u  l=0.13u

* stage buffer
xmp1o     c2      q1      rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn1o     c2      q1      vss   vss    sg13_lv_nmos  w=0.4u  l=0.13u

* ============================================================================
* Second toggle stage
* ============================================================================

xmp2a     a2      q2      x2    rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmp2b     x2      c2      rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn2a     a2      q2      vss   vss    sg13_lv_nmos  w=0.4u  l=0.13u
xc_x2     x2      rail    cap_cmim  w=0.8u  l=0.8u

xmp2c     b2      c2      rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn2b     b2      a2      y2    vss    sg13_lv_nmos  w=0.6u  l=0.13u
xmn2c     y2      c2      vss   vss    sg13_lv_nmos  w=0.4u  l=0.13u
xc_y2     y2      vss     cap_cmim  w=1.14u l=1.14u

xmp2d     q2      b2      rail  rail   sg13_lv_pmos  w=0.8u  l=0.13u
xmn2d     q2      c2      z2    vss    sg13_lv_nmos  w=0.6u  l=0.13u
xmn2e     z2      b2      vss   vss    sg13_lv_nmos  w=0.6u  l=0.13u
xc_q2     q2      vss     cap_cmim  w=1.4u  l=1.4u           ; 3 fF, holds q2 within 0.11 V past the rail and 50 mV below vss

* output buffer
* Three tapered inverters on vdd give fb the full swing and about 60 ps edges at
* slow, near the 50 ps of the detector bench's clocks. One driver on 0.9 vdd gave
* fb 1.03 V and 175 ps edges there, and dn then rose 80 ps later than up for
* aligned edges. The first inverter's input stops at the rail, which leaves
* its PMOS in weak inversion when off.
xmpb      nb      q2      vdd   vdd    sg13_lv_pmos  w=1u    l=0.13u
xmnb      nb      q2      vss   vss    sg13_lv_nmos  w=0.5u  l=0.13u
xmpc      nc      nb      vdd   vdd    sg13_lv_pmos  w=3u    l=0.13u   ; taper of three
xmnc      nc      nb      vss   vss    sg13_lv_nmos  w=1.5u  l=0.13u
xmpo      out     nc      vdd   vdd    sg13_lv_pmos  w=9u    l=0.13u   ; 30 fF of fb and the next tspc4
xmno      out     nc      vss   vss    sg13_lv_nmos  w=4.5u  l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

cw_c2     c2      vss     2f      ; wire estimate, 15 um of Metal1
cw_drive  drive   vss     3f      ; wire estimate, 25 um of Metal1 to the four pass devices
cw_out    out     vss     8f      ; wire estimate, 60 um of Metal2 to the pfd and the next tspc4

.ends tspc4
