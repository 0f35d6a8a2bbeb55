* ----------------------------------------------------------------------------
* aac.spice  amplitude loop: peak detectors, OTA and range flags
* ----------------------------------------------------------------------------

.subckt aac tp tn trim0 trim1 trim2 trim3 en vtail amp_lo amp_hi ibias vcc vdd vss

* ============================================================================
* Bias
* ============================================================================

* mirrors from ibias (20 uA)
xmn0   ibias ibias vss   vss   sg13_lv_nmos  w=2u l=1u
xmnd   de    ibias vss   vss   sg13_lv_nmos  w=2u l=1u     ; 20 uA, both detectors
xmnr   re    ibias vss   vss   sg13_lv_nmos  w=1u l=1u     ; 10 uA, replica at the same density
xmne   pb    ibias ne    vss   sg13_lv_nmos  w=2u l=1u
xmen   ne    en    vss   vss   sg13_lv_nmos  w=2u l=0.13u
xmp0   pb    pb    vdd   vdd   sg13_lv_pmos  w=4u l=1u

* detector bias, one Vbe plus about 0.35 V
* The trim network takes part of this current, so vbd is set with it attached.
xrv1   vcc   vbd   vss   rppd  w=0.5u l=30u                ; 15 kohm
xqv    vbd   vbd   vm    vss   npn13G2       Nx=1
xrv2   vm    vss   vss   rppd  w=0.5u l=60u                ; 31 kohm
xcvb   vbd   vss   cap_cmim    w=15u l=15u

* ============================================================================
* Set-point trim
* ============================================================================

* The detector bases sit below the replica base by Voff, which sets the
* amplitude. Each high trim bit lifts dbias and lowers Voff by about 14 mV a
* step, from about 0.31 V at code 0 to 0.10 V at code 15.
xrt    vbd   dbias vss   rppd  w=0.5u l=57u                ; 30 kohm
xrf    dbias vss   vss   rhigh w=0.5u l=76u                ; 208 kohm
xrt0   trim0 dbias vss   rhigh w=0.5u l=690u               ; 1.9 Mohm
xrt1   trim1 dbias vss   rhigh w=0.5u l=345u
xrt2   trim2 dbias vss   rhigh w=0.5u l=172u
xrt3   trim3 dbias vss   rhigh w=0.5u l=86u
xcdb   dbias vss   cap_cmim    w=15u l=15u

* ============================================================================
* Peak detectors and replica
* ============================================================================

xcdp   tp    dbp   cap_cmim    w=4u l=4u                   ; 25 fF, 3x the detector base
xcdn   tn    dbn   cap_cmim    w=4u l=4u
xrdp   dbp   dbias vss   rppd  w=0.5u l=38u                ; 20 kohm
xrdn   dbn   dbias vss   rppd  w=0.5u l=38u
xqdp   vcc   dbp   de    vss   npn13G2       Nx=1
xqdn   vcc   dbn   de    vss   npn13G2       Nx=1
xqr    vcc   vbd   re    vss   npn13G2       Nx=1
xchd   de    vss   cap_cmim    w=8u l=8u                   ; 100 fF, 5 mV ripple at 32 GHz
xchr   re    vss   cap_cmim    w=8u l=8u

* ============================================================================
* Error amplifier
* ============================================================================

* A higher detector peak pulls vtail down. The cap on vtail sets the loop's
* dominant pole, about 20 MHz with the oscillator's gain.
xmpt   ot    pb    vdd   vdd   sg13_lv_pmos  w=8u l=1u     ; 40 uA
xmp1   o1    re    ot    vdd   sg13_lv_pmos  w=4u l=0.5u
xmp2   vtail de    ot    vdd   sg13_lv_pmos  w=4u l=0.5u
xmn1   o1    o1    vss   vss   sg13_lv_nmos  w=1u l=1u
xmn2   vtail o1    vss   vss   sg13_lv_nmos  w=1u l=1u
xcc    vtail vss   cap_cmim    w=12u l=12u
xrof   vtail vss   vss   rhigh w=0.5u l=370u               ; 1 Mohm, holds vtail at vss when en is low

* ============================================================================
* Range flags
* ============================================================================

* Each flag compares vtail with the threshold of a starved NMOS, which follows
* the tail device over process and temperature. The amp_hi sensor is
* degenerated so that its threshold rises about 0.4 mV/C, as vtail does at a
* fixed trim code. An undegenerated sensor at that threshold rises twice as
* fast and drops a code found hot out of range when cold.
xmlh   fh    pb    vdd   vdd   sg13_lv_pmos  w=1u l=1u     ; 5 uA
xmsh   fh    vtail sh    vss   sg13_lv_nmos  w=0.2u l=1u
xrsh   sh    vss   vss   rppd  w=0.5u l=43u                ; 22 kohm
xmll   fl    pb    vdd   vdd   sg13_lv_pmos  w=1u l=1u
xmsl   fl    vtail vss   vss   sg13_lv_nmos  w=0.3u l=1u
xmih   amp_hi fh   vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmph   amp_hi fh   vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmil   flb   fl    vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmpl   flb   fl    vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u
xmio   amp_lo flb  vss   vss   sg13_lv_nmos  w=0.3u l=0.13u
xmpo   amp_lo flb  vdd   vdd   sg13_lv_pmos  w=0.6u l=0.13u

.ends aac
