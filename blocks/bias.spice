* ----------------------------------------------------------------------------
* bias.spice  reference mirror and bias voltages of the oscillator
* ----------------------------------------------------------------------------

.subckt bias en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd vss

* ============================================================================
* Reference
* ============================================================================

xr0    vdd   nr    vss   rppd  w=0.5u l=50u                ; 26 kohm, 20 uA
xmr    nr    nr    ns    vss   sg13_lv_nmos  w=2u l=1u
xmen   ns    en    vss   vss   sg13_lv_nmos  w=4u l=0.13u
xmf    pr    nr    vss   vss   sg13_lv_nmos  w=2u l=1u
xmp0   pr    pr    vdd   vdd   sg13_lv_pmos  w=4u l=1u

* ============================================================================
* Pump reference
* ============================================================================

* The pump current comes from its own npn13G2 reference, (vdd - 1.13 Vbe)/R.
* Vbe rises at the cold, fast corner as vdd rises and rppd falls, which holds
* ib_cp within 3 % of 20 uA at tt, slow and fast. ib_aac and vb_cml keep
* the plain mirror because the blocks they feed were sized against it.
xrq0   vdd   nq    vss   rppd  w=0.5u l=30u                ; 16 kohm
xrqs   nq    nqe   vss   rppd  w=0.5u l=155u               ; 81 kohm, sets the 1.13 Vbe
xqq0   nq    nq    nqe   vss   npn13G2       Nx=1
xqq1   pq    nq    nqe   vss   npn13G2       Nx=1
xmqe   nqe   en    vss   vss   sg13_lv_nmos  w=4u l=0.13u
xmq0   pq    pq    vdd   vdd   sg13_lv_pmos  w=4u l=1u
xmcp   ib_cp pq    vdd   vdd   sg13_lv_pmos  w=4u l=1u     ; 20 uA into the pump

* ============================================================================
* Currents
* ============================================================================

xmaac  ib_aac pr   vdd   vdd   sg13_lv_pmos  w=4u l=1u     ; 20 uA into the amplitude loop

* CML reference, 100 uA in the diode that every tail copies
xmcml  vb_cml pr   vdd   vdd   sg13_lv_pmos  w=20u l=1u ng=4
xmcd   vb_cml vb_cml vss vss   sg13_lv_nmos  w=2u l=0.5u
xccml  vb_cml vss  cap_cmim    w=20u l=20u

* ============================================================================
* Voltages
* ============================================================================

* Pump preset, a third of vdd plus about 26 uA in 7.8 kohm. The share from
* the pump reference rises with temperature and gives vpreset about
* +0.42 mV/C at tt, the slope of the locked control voltage over the drift.
xmpp   vpreset pr  vdd   vdd   sg13_lv_pmos  w=1.5u l=1u   ; 10 uA, flat
xmpq   vpreset pq  vdd   vdd   sg13_lv_pmos  w=3u l=1u     ; 15 uA, rising
xrp1   vdd   vpreset vss rppd  w=0.5u l=44.7u              ; 23 kohm
xrp2   vpreset vss vss   rppd  w=0.5u l=22.3u              ; 12 kohm
xcpp   vpreset vss cap_cmim    w=20u l=20u

* Varactor gate bias. The diode copies the varactor's threshold with its source
* raised, so the C-V slope stays centred as the threshold moves with process.
xrb1   vcc   vbvar vss   rppd  w=0.5u l=19u                ; 10 kohm
xmv    vbvar vbvar xs    vss   sg13_lv_nmos  w=2u l=1u
xrb2   xs    vss   vss   rppd  w=0.5u l=9u                 ; 4.7 kohm
xcbv   vbvar vss   cap_cmim    w=30u l=30u
xrdt   vbvar vbdet vss   rppd  w=0.5u l=4u

.ends bias
