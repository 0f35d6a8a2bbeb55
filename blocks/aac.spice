* ----------------------------------------------------------------------------
* aac.spice  amplitude loop: peak detectors, OTA and range flags
* ----------------------------------------------------------------------------

.subckt aac tp tn trim0 trim1 trim2 trim3 en vtail amp_lo amp_hi amp_set ibias vcc vdd vss

* ============================================================================
* Bias
* ============================================================================

* mirrors from ibias (20 uA)
xmn0   ibias ibias vss   vss   sg13_lv_nmos  w=2u l=1u
xmne   pbc   ibias ne    vss   sg13_lv_nmos  w=2u l=1u     ; 20 uA, OTA input stage
xmnf   pb    ibias ne    vss   sg13_lv_nmos  w=2u l=1u     ; 20 uA, flag loads
xmen   ne    en    vss   vss   sg13_lv_nmos  w=4u l=0.13u
xmpb   pbc   pbc   vcc   vcc   sg13_lv_pmos  w=8u l=0.5u   ; short, so pbc settles in a few ns after en
xmp0   pb    pb    vdd   vdd   sg13_lv_pmos  w=4u l=1u

* detector bias, one Vbe plus about 0.3 V
xrv1   vcc   vbd   vss   rppd  w=0.5u l=15u                ; 8 kohm
xqv    vbd   vbd   vm    vss   npn13G2       Nx=1
xrv2   vm    vss   vss   rppd  w=0.5u l=30u                ; 16 kohm
xcvb   vbd   vss   cap_cmim    w=20u l=20u

* ============================================================================
* Set-point trim
* ============================================================================

* The detector bases sit below the replica base by Voff = vbd Rt / (Rt + Rb),
* which sets the amplitude. Every resistor of the divider is rppd, so Voff is
* a resistor ratio times vbd and does not move with the resistor corner or
* with temperature. Rb is xrf with the trim branches that are switched in. A
* high trim bit opens its branch, which lowers Voff, from about 0.27 V at code
* 0 to 0.10 V at code 15.
xrt    vbd   dbias vss   rppd  w=0.5u l=17u                ; Rt 9 kohm
xrf    dbias vss   vss   rppd  w=0.5u l=180u               ; 94 kohm
xrb0   dbias s0    vss   rppd  w=0.5u l=1250u              ; 650 kohm, binary branches
xrb1   dbias s1    vss   rppd  w=0.5u l=625u
xrb2   dbias s2    vss   rppd  w=0.5u l=312u
xrb3   dbias s3    vss   rppd  w=0.5u l=156u
xms0   s0    tb0   vss   vss   sg13_lv_nmos  w=1u l=0.13u  ; under 0.3 % of the branch
xms1   s1    tb1   vss   vss   sg13_lv_nmos  w=1u l=0.13u
xms2   s2    tb2   vss   vss   sg13_lv_nmos  w=1u l=0.13u
xms3   s3    tb3   vss   vss   sg13_lv_nmos  w=1u l=0.13u
xmi0n  tb0   trim0 vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmi0p  tb0   trim0 vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmi1n  tb1   trim1 vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmi1p  tb1   trim1 vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmi2n  tb2   trim2 vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmi2p  tb2   trim2 vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmi3n  tb3   trim3 vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmi3p  tb3   trim3 vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xcdb   dbias vss   cap_cmim    w=20u l=20u

* ============================================================================
* Peak detectors and replica
* ============================================================================

* The emitter loads are rppd to vss. The MOS mirrors used before carried
* flicker noise straight onto the detector node, and the loop passed it to
* vtail and into the tank's frequency.
xcdp   tp    dbp   cap_cmim    w=4u l=4u                   ; 25 fF, 3x the detector base
xcdn   tn    dbn   cap_cmim    w=4u l=4u
xrdp   dbp   dbias vss   rppd  w=0.5u l=38u                ; 20 kohm
xrdn   dbn   dbias vss   rppd  w=0.5u l=38u
xqdp   vcc   dbp   de    vss   npn13G2       Nx=1
xqdn   vcc   dbn   de    vss   npn13G2       Nx=1
xqr    vcc   vbd   re    vss   npn13G2       Nx=1
xrsd   de    vss   vss   rppd  w=0.5u l=43u                ; 22 kohm, about 20 uA
xrsr   re    vss   vss   rppd  w=0.5u l=86u                ; 44 kohm, half, same density
xchd   de    vss   cap_cmim    w=8u l=8u                   ; 100 fF, 5 mV ripple at 32 GHz
xchr   re    vss   cap_cmim    w=8u l=8u

* ============================================================================
* Error amplifier
* ============================================================================

* Symmetrical OTA. The input pair runs from vcc, because de and re sit at 0.3
* to 0.6 V and a pair on vdd runs out of room at 1.14 V. The output mirrors run
* from vdd, so vtail reaches vdd less one saturation voltage and never stresses
* the tail gate. A lower de raises vtail. The pair runs at a high overdrive,
* so its transconductance is low and a small cap on vtail sets the dominant
* pole, while the whole tail current still slews vtail at start-up.
xmpt   ot    pbc   vcc   vcc   sg13_lv_pmos  w=16u l=0.5u  ; 40 uA
xmp1   na    re    ot    ot    sg13_lv_pmos  w=4u l=1u
xmp2   nb    de    ot    ot    sg13_lv_pmos  w=4u l=1u
xmna   na    na    vss   vss   sg13_lv_nmos  w=2u l=2u
xmnb   nb    nb    vss   vss   sg13_lv_nmos  w=2u l=2u
xmnc   nc    nb    vss   vss   sg13_lv_nmos  w=2u l=2u
xmnd   vota  na    vss   vss   sg13_lv_nmos  w=2u l=2u
xmpc   nc    nc    vdd   vdd   sg13_lv_pmos  w=8u l=0.5u
xmpu   vota  nc    vdd   vdd   sg13_lv_pmos  w=8u l=0.5u
xcc    vtail vss   cap_cmim    w=10u l=10u                 ; 150 fF, dominant pole with the tail gate
xrof   vota  vss   vss   rhigh w=0.5u l=370u               ; 1 Mohm, holds vtail at vss when en is low

* ============================================================================
* Tail filter
* ============================================================================

* Once started, the OTA feeds vtail through xrfl with xcfl on vtail, so the
* loop crosses unity near 0.13 MHz and the OTA's noise is filtered at 1 MHz
* offsets. For 10 to 24 us after en, which covers the trim search, the bypass
* shorts xrfl and xcfl hangs on vtail through xrpc alone. The loop is then as
* fast as the OTA alone, and xcfl follows vtail so that closing its switch
* moves vtail by a few mV only.
xrfl   vota  vtail vss   rhigh w=0.5u l=980u               ; 2.6 Mohm, 10 kHz with xcfl
xcfl   vfil  vss   cap_cmim    w=63u l=63u                 ; 6 pF, xrfl's noise on vtail 2 nV/rtHz at 1 MHz
xrpc   vtail vfil  vss   rhigh w=0.5u l=111u               ; 300 kohm, xcfl follows in 1.8 us
xmbn   vota  fast  vtail vss   sg13_lv_nmos  w=4u l=0.13u  ; bypass, under 1 kohm
xmbp   vota  slow  vtail vdd   sg13_lv_pmos  w=8u l=0.13u  ; conducts where xmbn runs out of gate drive
xmfn   vtail slow  vfil  vss   sg13_lv_nmos  w=2u l=0.13u  ; xcfl switch, under 1 kohm, its noise lands on vtail
xmfp   vtail fast  vfil  vdd   sg13_lv_pmos  w=8u l=0.13u  ; wide for the same reason

* mode timer, fast while timer is low
xmtc   timer pb    vdd   vdd   sg13_lv_pmos  w=0.3u l=60u  ; xmp0 over 800, slow 10 to 24 us after en
xctm   timer vss   cap_cmim    w=28u l=28u                 ; 1.2 pF, with xmtc past the trim search
xmtr   timer enb   vss   vss   sg13_lv_nmos  w=0.3u l=1u   ; long, little leakage at 125 C
xmth   timer fast  vdd   vdd   sg13_lv_pmos  w=0.3u l=1u   ; latches timer high once slow
xmen1  enb   en    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u ; minimum inverters
xmep1  enb   en    vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmfn1  fast  timer vss   vss   sg13_lv_nmos  w=0.3u l=1u   ; long, small crowbar on the slow ramp
xmfp1  fast  timer vdd   vdd   sg13_lv_pmos  w=0.6u l=1u   ; long, as xmfn1
xmsn1  slow  fast  vss   vss   sg13_lv_nmos  w=0.3u l=0.13u ; minimum inverter
xmsp1  slow  fast  vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u

* ============================================================================
* Range flags
* ============================================================================

* Each flag compares vtail with the threshold of a starved NMOS, which follows
* the tail device over process and temperature. The amp_hi sensor is
* degenerated so that its threshold rises with temperature about as fast as
* vtail does at a fixed trim code. At slow and 125 C it switches at 1.02 V,
* below the 1.06 V that the OTA drives there with the tank at rest.
xmlh   fh    pb    vdd   vdd   sg13_lv_pmos  w=1u l=1u     ; 5 uA
xmsh   fh    vtail sh    vss   sg13_lv_nmos  w=0.2u l=1u
xrsh   sh    vss   vss   rppd  w=0.5u l=77u                ; 40 kohm
xmll   fl    pb    vdd   vdd   sg13_lv_pmos  w=1u l=1u
xmsl   fl    vtail vss   vss   sg13_lv_nmos  w=0.3u l=1u
xmih   amp_hi fh   vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmph   amp_hi fh   vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmil   flb   fl    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmpl   flb   fl    vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmio   amp_lo flb  vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmpo   amp_lo flb  vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u

* ============================================================================
* Set-point comparator
* ============================================================================

* amp_set compares the tank with a target that only current and resistor
* ratios set. A second detector sits DC-coupled on tp and tn, so no coupling
* ratio and no bias divider lies between the tank and amp_set, and its emitter
* (se) sits one Vbe below the single-ended peak. The reference diodes (qe) sit
* one Vbe below vcc at about a sixteenth of the detector's current density,
* and td takes 0.198 of its share from vcc, so vcc cancels. The target peak is
* then 0.198 Vbe plus V_T ln 16 plus the detector's own rectification offset,
* and these terms nearly cancel over temperature. The single-ended peak is
* about 0.82 of the amplitude a side, because the tank's common mode dips at
* twice the tank frequency.
xmes   ns    en    vss   vss   sg13_lv_nmos  w=2u l=0.13u  ; off with en, 20 mV at 50 uA
xmsd   se    ibias ns    vss   sg13_lv_nmos  w=2u l=1u     ; 20 uA, detector
xmsq   qe    ibias ns    vss   sg13_lv_nmos  w=2u l=1u     ; 20 uA, reference diodes
xqsp   vcc   tp    se    vss   npn13G2       Nx=1          ; smallest, under 10 fF on each tank side
xqsn   vcc   tn    se    vss   npn13G2       Nx=1
xcse   se    vss   cap_cmim    w=12u l=12u                 ; 0.2 pF, 5 mV ripple at 32 GHz
xqsr1  vcc   vcc   qe    vss   npn13G2       Nx=8          ; three, density ratio sets the slope
xqsr2  vcc   vcc   qe    vss   npn13G2       Nx=8
xqsr3  vcc   vcc   qe    vss   npn13G2       Nx=8

* dividers, 25 kohm units, low enough that sd settles in 1 ns
xrss   se    sd    vss   rppd  w=0.5u l=47u                ; se / 2
xrsg   sd    vss   vss   rppd  w=0.5u l=47u
xrtv   vcc   td    vss   rppd  w=0.5u l=237.4u             ; 126 kohm, vcc share
xrtq   qe    td    vss   rppd  w=0.5u l=58.6u              ; 31.2 kohm, diode share
xrtg   td    vss   vss   rppd  w=0.5u l=47u

* comparator, amp_set high while sd lies above td
* The pair runs from vcc like the OTA's, since sd and td sit at 0.45 to 0.62 V.
* The second stage copies the load diode at the pair's half current, so it
* switches where qb equals qa, that is at zero input.
xmqt   qt    pbc   vcc   vcc   sg13_lv_pmos  w=8u l=0.5u   ; 20 uA
xmqa   qa    td    qt    qt    sg13_lv_pmos  w=2u l=0.25u  ; short, gm at 10 uA
xmqb   qb    sd    qt    qt    sg13_lv_pmos  w=2u l=0.25u
xmqc   qa    qa    vss   vss   sg13_lv_nmos  w=0.5u l=0.5u ; small, so qb slews within 3 ns
xmqd   qb    qa    vss   vss   sg13_lv_nmos  w=0.5u l=0.5u
xmqe   qo    qb    vss   vss   sg13_lv_nmos  w=0.5u l=0.5u ; copy of xmqc
xmqf   qo    pb    vdd   vdd   sg13_lv_pmos  w=2u l=1u     ; 10 uA, half the tail
xmis   qob   qo    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u ; minimum inverters to the logic
xmps   qob   qo    vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmio2  amp_set qob vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmpo2  amp_set qob vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

Cw_vtail vtail vss  8f                                     ; wire estimate, 50 um of Metal3 to the tail gate
Cw_vota  vota  vss  3f                                     ; wire estimate, 20 um of Metal2 to xrfl and the bypass
Cw_vfil  vfil  vss  3f                                     ; wire estimate, 20 um of Metal2 to xcfl
Cw_timer timer vss  2f                                     ; wire estimate, 15 um of Metal1

.ends aac
