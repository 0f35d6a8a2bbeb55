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

* The pump current is the sum of Vbe/R2 and dVbe/R1 in each branch, a bandgap
* current that stays within about 2 % from -40 to 125 C at every process. Being
* set by rppd, it moves against the filter's rppd zero resistor, so Icp R1 and
* the loop gain keep their value across the resistor corners. The core runs
* from vcc because the diodes reach 0.8 V when cold.
xq1    na    na    vss   vss   npn13G2       Nx=1
xr2a   na    vss   vss   rppd  w=0.5u l=91u                ; R2 47 kohm, Vbe/R2
xq2    nc    nc    vss   vss   npn13G2       Nx=8
xr1    nb    nc    vss   rppd  w=0.5u l=11.5u              ; R1 6.1 kohm, dVbe/R1
xr2b   nb    vss   vss   rppd  w=0.5u l=91u
xm1    na    vg    vcc   vcc   sg13_lv_pmos  w=8u l=2u     ; 25 uA a branch
xm2    nb    vg    vcc   vcc   sg13_lv_pmos  w=8u l=2u

* amplifier, nb against na
* The loads run at the branch devices' current density, so da sits near vg and
* the systematic offset stays under 2.5 mV of the 54 mV of dVbe.
xmat   ta    nr    te    vss   sg13_lv_nmos  w=1u l=1u     ; 10 uA tail
xmae   te    en    vss   vss   sg13_lv_nmos  w=2u l=0.13u
xmab   da    nb    ta    vss   sg13_lv_nmos  w=4u l=1u
xmaa   vg    na    ta    vss   sg13_lv_nmos  w=4u l=1u
xmal   da    da    vcc   vcc   sg13_lv_pmos  w=1.6u l=2u
xmao   vg    da    vcc   vcc   sg13_lv_pmos  w=1.6u l=2u
xcvg   vg    vcc   cap_cmim    w=20u l=20u               ; 0.6 pF, dominant pole

* start-up
* With no current, na is low, st rises and xms3 pulls vg down until the
* diodes conduct. xms1 is a weak pull-up, so xms2 then holds st near vss.
xms1   st    vss   vdd   vdd   sg13_lv_pmos  w=0.5u l=10u
xms2   st    na    vss   vss   sg13_lv_nmos  w=2u l=0.5u
xms3   vg    st    sen   vss   sg13_lv_nmos  w=1u l=0.5u
xms4   sen   en    vss   vss   sg13_lv_nmos  w=1u l=0.13u

xmcp   ib_cp vg    vcc   vcc   sg13_lv_pmos  w=8u l=2u     ; 25 uA into the pump

* ============================================================================
* Currents
* ============================================================================

xmaac  ib_aac pr   vdd   vdd   sg13_lv_pmos  w=4u l=1u     ; 20 uA into the amplitude loop

* CML reference
* Every CML swing is a tail copy of this diode times an rppd load, so the diode
* takes the bandgap current of the pump core, which goes as 1/rppd, less a
* PTAT share from xq3. The swing then holds over process and supply and falls
* about 4 % from -40 to 125 C, which keeps Vce of the hold pairs above 0.3 V
* when hot, where Vbe is lowest.
xmcml  vb_cml vg   vcc   vcc   sg13_lv_pmos  w=46u l=2u ng=5   ; 143 uA, 5.7 branch copies
xmct   pn    pd    vcc   vcc   sg13_lv_pmos  w=3u l=2u         ; PTAT share, 15 uA at 27 C
xmcn   pn    pn    vss   vss   sg13_lv_nmos  w=2u l=1u         ; 1:1 with xmcs
xmcs   vb_cml pn   vss   vss   sg13_lv_nmos  w=2u l=1u         ; takes the PTAT share off
xmcd   vb_cml vb_cml vss vss   sg13_lv_nmos  w=2u l=0.5u       ; 128 uA at tt, 200 uA in the converter tail
xccml  vb_cml vss  cap_cmim    w=40u l=40u               ; 2.4 pF, holds the tails' clock kick off vg

* ============================================================================
* Voltages
* ============================================================================

* Pump preset
* vpreset follows the locked control voltage over temperature (about
* +1.05 mV/C) from its own PTAT share. xq3 copies the dVbe/R1 current of xq1,
* and xmpf adds a flat share of the pump reference. Both flow into one rppd,
* so the level and the slope are set by resistor ratios and not by the corner.
xq3    pd    na    vss   vss   npn13G2       Nx=1
xmpd   pd    pd    vcc   vcc   sg13_lv_pmos  w=2u l=2u
xmpt   vpreset pd  vcc   vcc   sg13_lv_pmos  w=2.05u l=2u  ; PTAT, 10 uA at 42 C
xmpf   vpreset vg  vcc   vcc   sg13_lv_pmos  w=3.4u l=2u   ; flat, 10.6 uA
xrp    vpreset vss vss   rppd  w=0.5u l=58u                ; 30 kohm, 0.63 V at 42 C
xcpp   vpreset vss cap_cmim    w=20u l=20u

* Varactor gate bias. The diode copies the varactor's threshold with its source
* raised, so the C-V slope stays centred as the threshold moves with process.
xrb1   vcc   vbvar vss   rppd  w=0.5u l=19u                ; 10 kohm
xmv    vbvar vbvar xs    vss   sg13_lv_nmos  w=2u l=1u
xrb2   xs    vss   vss   rppd  w=0.5u l=9u                 ; 4.7 kohm
xcbv   vbvar vss   cap_cmim    w=30u l=30u
xrdt   vbvar vbdet vss   rppd  w=0.5u l=4u

.ends bias
