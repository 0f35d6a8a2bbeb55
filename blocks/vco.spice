* ----------------------------------------------------------------------------
* vco.spice  16 GHz npn13G2 cross-coupled LC core
* ----------------------------------------------------------------------------

.subckt vco tp tn vctrl b0 b1 b2 b3 b4 vtail vbvar vcc vss

* ============================================================================
* Core
* ============================================================================

* cross-coupled pair
xq1    tp    bp    e     vss   npn13G2       Nx=4          ; 2.5 mA each, under 3 mA a finger
xq2    tn    bn    e     vss   npn13G2       Nx=4
xccp   bp    tn    cap_cmim    w=10u l=10u                 ; 150 fF, 3x the base input
xccn   bn    tp    cap_cmim    w=10u l=10u

* base bias
* The bases sit one Vbe plus about 0.25 V above vss, which keeps the emitters
* at 0.2 to 0.4 V for the tail and leaves the base-collector junction under
* 0.4 V forward at the collector trough. The divider carries about 100 uA, so
* the base current drawn while the tank swings (up to 50 uA at ss and 125 C)
* pulls vbc down by well under 0.1 V and the tail keeps its room at slow.
xrbp   bp    vbc   vss   rppd  w=0.5u l=4u                 ; 2 kohm
xrbn   bn    vbc   vss   rppd  w=0.5u l=4u
xrc1   vcc   vbc   vss   rppd  w=0.5u l=7.7u               ; 4 kohm
xqd    vbc   vbc   xd    vss   npn13G2       Nx=1
xrc2   xd    vss   vss   rppd  w=0.5u l=5.4u               ; 2.8 kohm
xcbc   vbc   vss   cap_cmim    w=20u l=20u

* tail, triode at 0.2 to 0.4 V, set by the amplitude loop
xmt    e     vtail vss   vss   sg13_lv_nmos  w=60u l=0.16u ng=15 ; above minimum length, less pushing and channel noise

* fixed tank capacitance, centres band 16 at 16 GHz
xcfix  tp    tn    cap_cmim    w=9.64u l=9.64u

* ============================================================================
* Varactor
* ============================================================================

* The gates are AC-coupled and biased at vbvar (about 0.97 V). The long channel
* spreads the C-V slope over 0.35 to 0.85 V of vctrl, and the gate peak stays
* under 1.32 V to vss with the tank at 0.3 V per side.
xcvp   tp    gp    cap_cmim    w=14u l=14u                 ; 300 fF, 10x the varactor
xcvn   tn    gn    cap_cmim    w=14u l=14u
xrvp   gp    vbvar vss   rppd  w=0.5u l=10u                ; 5 kohm, 0.6 ns with the gate
xrvn   gn    vbvar vss   rppd  w=0.5u l=10u
xmvp   vctrl gp    vctrl vss   sg13_lv_nmos  w=4u l=2u ng=8 rfmode=1
xmvn   vctrl gn    vctrl vss   sg13_lv_nmos  w=4u l=2u ng=8 rfmode=1

* ============================================================================
* Temperature compensation
* ============================================================================

* A second varactor pair, twice the tuning one, has its channel at vtc, so
* its capacitance falls as the coil loses Q and the core slows down when hot.
* vtc is about 0.57 V at 27 C and rises about 2 mV/C.
* vtc = (vbvar - Vbe) R2||R3 / R1 + vbvar R2 / (R2 + R3).
xqt    pt    vbvar et    vss   npn13G2       Nx=1
xrt1   et    vss   vss   rppd  w=0.5u l=85u                ; R1 44 kohm, 5 uA
xmtd   pt    pt    vcc   vcc   sg13_lv_pmos  w=2u l=1u
xmtm   vtc   pt    vcc   vcc   sg13_lv_pmos  w=2u l=1u
xrt2   vtc   vss   vss   rppd  w=0.5u l=136u               ; R2 71 kohm
xrt3   vtc   vbvar vss   rhigh w=0.5u l=68u                ; R3 185 kohm
xctc   vtc   vss   cap_cmim    w=20u l=20u

xctp   tp    hp    cap_cmim    w=20u l=20u
xctn   tn    hn    cap_cmim    w=20u l=20u
xrhp   hp    vbvar vss   rppd  w=0.5u l=10u
xrhn   hn    vbvar vss   rppd  w=0.5u l=10u
xmcp   vtc   hp    vtc   vss   sg13_lv_nmos  w=8u l=2u ng=16 rfmode=1
xmcn   vtc   hn    vtc   vss   sg13_lv_nmos  w=8u l=2u ng=16 rfmode=1

* ============================================================================
* Band bank
* ============================================================================

* Each bit is a pair of cap_cmim with one NMOS switch between them. A high bit
* turns the switch off, so band 31 is the highest frequency. The switch gates
* swing between vss and vsw (0.75 vcc) to stay within 1.32 V. A cap_cmim of
* about twice the switch's gate capacitance holds each gate, because the
* switch couples the tank onto it and pulls an off gate below vss.
xrw1   vcc   vsw   vss   rppd  w=0.5u l=15u                ; 8 kohm
xrw2   vsw   vss   vss   rppd  w=0.5u l=45u                ; 23 kohm
xcsw   vsw   vss   cap_cmim    w=10u l=10u

* bit 0, 71 MHz
xcb0p  tp    sx0   cap_cmim    w=2.11u l=2.11u
xcb0n  tn    sy0   cap_cmim    w=2.11u l=2.11u
xms0   sx0   g0    sy0   vss   sg13_lv_nmos  w=3u l=0.13u ng=1
xrx0   sx0   vss   vss   rppd  w=0.5u l=20u
xry0   sy0   vss   vss   rppd  w=0.5u l=20u
xmi0p  g0    b0    vsw   vsw   sg13_lv_pmos  w=0.5u l=0.13u
xmi0n  g0    b0    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xcg0   g0    vss   cap_cmim    w=2.5u l=2.5u

* bit 1
xcb1p  tp    sx1   cap_cmim    w=2.98u l=2.98u
xcb1n  tn    sy1   cap_cmim    w=2.98u l=2.98u
xms1   sx1   g1    sy1   vss   sg13_lv_nmos  w=6u l=0.13u ng=2
xrx1   sx1   vss   vss   rppd  w=0.5u l=20u
xry1   sy1   vss   vss   rppd  w=0.5u l=20u
xmi1p  g1    b1    vsw   vsw   sg13_lv_pmos  w=0.5u l=0.13u
xmi1n  g1    b1    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xcg1   g1    vss   cap_cmim    w=3.5u l=3.5u

* bit 2
xcb2p  tp    sx2   cap_cmim    w=4.22u l=4.22u
xcb2n  tn    sy2   cap_cmim    w=4.22u l=4.22u
xms2   sx2   g2    sy2   vss   sg13_lv_nmos  w=12u l=0.13u ng=3
xrx2   sx2   vss   vss   rppd  w=0.5u l=20u
xry2   sy2   vss   vss   rppd  w=0.5u l=20u
xmi2p  g2    b2    vsw   vsw   sg13_lv_pmos  w=0.5u l=0.13u
xmi2n  g2    b2    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xcg2   g2    vss   cap_cmim    w=5u l=5u

* bit 3
xcb3p  tp    sx3   cap_cmim    w=5.97u l=5.97u
xcb3n  tn    sy3   cap_cmim    w=5.97u l=5.97u
xms3   sx3   g3    sy3   vss   sg13_lv_nmos  w=24u l=0.13u ng=6
xrx3   sx3   vss   vss   rppd  w=0.5u l=20u
xry3   sy3   vss   vss   rppd  w=0.5u l=20u
xmi3p  g3    b3    vsw   vsw   sg13_lv_pmos  w=0.5u l=0.13u
xmi3n  g3    b3    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xcg3   g3    vss   cap_cmim    w=7u l=7u

* bit 4
xcb4p  tp    sx4   cap_cmim    w=8.31u l=8.31u
xcb4n  tn    sy4   cap_cmim    w=8.31u l=8.31u
xms4   sx4   g4    sy4   vss   sg13_lv_nmos  w=48u l=0.13u ng=12
xrx4   sx4   vss   vss   rppd  w=0.5u l=20u
xry4   sy4   vss   vss   rppd  w=0.5u l=20u
xmi4p  g4    b4    vsw   vsw   sg13_lv_pmos  w=0.5u l=0.13u
xmi4n  g4    b4    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xcg4   g4    vss   cap_cmim    w=10u l=10u

* ============================================================================
* Wire loads
* ============================================================================

Cw_tp  tp    vss   10f                                     ; wire estimate, 60 um of TopMetal2 to coil and divider
Cw_tn  tn    vss   10f                                     ; wire estimate, 60 um of TopMetal2 to coil and divider
Cw_e   e     vss   5f                                      ; wire estimate, 30 um of Metal3 to the tail

.ends vco
