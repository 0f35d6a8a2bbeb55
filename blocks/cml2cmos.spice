* ----------------------------------------------------------------------------
* cml2cmos.spice  2 GHz CML to 1.2 V CMOS clock converter
* ----------------------------------------------------------------------------

.subckt cml2cmos inp inn out vb_cml vcc vdd vss

* ============================================================================
* Input coupling and bias
* ============================================================================

* The div2 outputs sit near vcc, so they are AC-coupled: no LV gate sees the
* vcc common mode. vcc itself is not used inside.
xcip    inp     gp      cap_cmim  w=7u  l=7u                     ; 74 fF
xcin    inn     gn      cap_cmim  w=7u  l=7u
xrbp    gp      gb      vss  rppd  w=0.5u  l=40u   b=0           ; 21 kohm
xrbn    gn      gb      vss  rppd  w=0.5u  l=40u   b=0
xrt     vdd     gb      vss  rppd  w=0.5u  l=48u   b=0           ; gates at 0.75 vdd, 12 uA
xrb     gb      vss     vss  rppd  w=0.5u  l=144u  b=0

* ============================================================================
* Mirror-loaded amplifier
* ============================================================================

* A current-biased stage comes first because a CMOS inverter held at its trip
* point has less than unity gain at 2 GHz at slow process and -40 C.
xmt     tail    vb_cml  vss  vss  sg13_lv_nmos  w=4u  l=0.5u          ; 200 uA
xm1     md      gp      tail vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2
xm2     mo      gn      tail vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2
xm3     md      md      vdd  vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=2
xm4     mo      md      vdd  vdd  sg13_lv_pmos  w=3u  l=0.13u  ng=2

* ============================================================================
* Inverter stages
* ============================================================================

* The second coupling cap lets the first inverter switch at the mean of the
* amplifier output, which sets the duty cycle near 50 % at every corner.
xco     mo      h       cap_cmim  w=7u  l=7u
xrf     h       d       vss  rppd  w=0.5u  l=40u   b=0           ; 21 kohm feedback
xmip    d       h       vdd  vdd  sg13_lv_pmos  w=2.4u  l=0.13u
xmin    d       h       vss  vss  sg13_lv_nmos  w=1.2u  l=0.13u

* restoring stage
* Kept small so that the driver's input edge is slow beside its output edge,
* which holds the Miller overshoot of out to about 50 mV.
xmrp    e       d       vdd  vdd  sg13_lv_pmos  w=0.6u  l=0.13u
xmrn    e       d       vss  vss  sg13_lv_nmos  w=0.3u  l=0.13u

* output driver
xmop    out     e       vdd  vdd  sg13_lv_pmos  w=2u    l=0.13u
xmon    out     e       vss  vss  sg13_lv_nmos  w=1u    l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

cw_md   md      vss     2f      ; wire estimate, 15 um of Metal1
cw_mo   mo      vss     3f      ; wire estimate, 20 um of Metal2
cw_e    e       vss     1f      ; wire estimate, 8 um of Metal1
cw_out  out     vss     6f      ; wire estimate, 50 um of Metal2 to tspc4

.ends cml2cmos
