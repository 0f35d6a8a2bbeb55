* ----------------------------------------------------------------------------
* cp.spice  current-steering charge pump with replica balance and hold
* ----------------------------------------------------------------------------

.subckt cp up upb dn dnb hold vctrl vpreset ibias vdd vss

* ============================================================================
* Bias
* ============================================================================

* input diode for the 25 uA from the bias block
xm1   ibias  ibias  vss    vss  sg13_lv_nmos w=10u l=5u

* copy into a pmos diode, then back into a wide nmos diode
* The port diode runs at about 0.28 V overdrive, too much for a sink that must work at vctrl 0.2 V.
* The wide diode sets the sink and the amplifier tails at about 0.15 V overdrive. Every device on
* vbn has 6 um fingers at 5 um length, so the replica sink copies the main sink exactly. At 1 um
* these devices gained about 60 %/V of drain voltage, and the sink, whose drain follows vctrl while
* the diode's follows the threshold, read 13 % more current at ff than at ss. The long channel
* holds Icp within 4 % from -40 to 125 C at each process.
* xm4 sets Icp: the wide diode takes 5.5/8 of the 25 uA, and the sink is five times the diode. At
* 7 um Icp was 117 uA at tt and the loop's bandwidth reached 8.5 MHz at fast, against the 8 MHz of
* row loop_bandwidth. At 5.5 um Icp is 95 uA at tt and the bandwidth 3.2 to 6.4 MHz over the
* corners (model-pump-node).
xm2   vbp    ibias  vss    vss  sg13_lv_nmos w=10u l=5u
xm3   vbp    vbp    vdd    vdd  sg13_lv_pmos w=8u  l=1u
xm4   vbn    vbp    vdd    vdd  sg13_lv_pmos w=5.5u l=1u
xm5   vbn    vbn    vss    vss  sg13_lv_nmos w=24u l=5u ng=4
xcbn  vbn    vss    cap_cmim w=10u l=10u

* ============================================================================
* Sources and switches
* ============================================================================

* up source, gate from the replica amplifier
* The source is wide enough to stay out of deep triode at vctrl 1.0 V with vdd at 1.14 V. At
* 100 um the replica amplifier ran out of range there and up fell 8 % short of down. At 200 um
* the operating point of a held pump at ff and -40 C no longer converged.
xm10  sp     vgp    vdd    vdd  sg13_lv_pmos w=160u l=0.5u ng=32
xm11  vctrl  gpo    sp     vdd  sg13_lv_pmos w=8u   l=0.13u ng=4
xm12  idle   gpi    sp     vdd  sg13_lv_pmos w=8u   l=0.13u ng=4

* down sink, 5 times the wide diode
* At high vctrl sn follows the switch gates, so its capacitance turns into charge on vctrl at
* each edge. The sink keeps 20 fingers, because a longer channel leaves the drain area as it is.
xm13  sn     vbn    vss    vss  sg13_lv_nmos w=120u l=5u  ng=20
xm14  vctrl  gno    sn     vss  sg13_lv_nmos w=4u   l=0.13u ng=4
xm15  idle   gni    sn     vss  sg13_lv_nmos w=4u   l=0.13u ng=4

* idle node reservoir
xcid  idle   vss    cap_cmim w=26u l=26u

* ============================================================================
* Replica branch, quarter size
* ============================================================================

xm20  rp     vgp    vdd    vdd  sg13_lv_pmos w=40u  l=0.5u ng=8
xm21  rep    vss    rp     vdd  sg13_lv_pmos w=2u   l=0.13u
xm22  rep    vdd    rn     vss  sg13_lv_nmos w=1u   l=0.13u
xm23  rn     vbn    vss    vss  sg13_lv_nmos w=30u  l=5u  ng=5

* Miller capacitor across the replica source
* The replica source is the second gain stage of this loop, so the capacitor splits its poles.
xccr  vgp    rep    cap_cmim w=18u l=18u

* ============================================================================
* Replica amplifier, rep against vctrl, output vgp
* ============================================================================

* vctrl low-pass for the amplifier input
* Fed from vctrl directly, the amplifier carried each pump step into the up current of the next
* pulse, and the settling run held a 34.5 MHz limit cycle (loop-pump-limit-cycle). The 1.6 MHz
* corner passes the slow drift of vctrl in lock, so up and down still match at DC. Above the
* corner the resistor loads vctrl, so it is large and the capacitor small (model-pump-node).
xrcf  vctrl  vcf    vss    rppd     w=0.5u l=768u               ; 400 kohm
xccf  vcf    vss    cap_cmim w=12.9u l=12.9u                    ; 0.25 pF

* nmos input half
xm30  ta     vbn    vss    vss  sg13_lv_nmos w=12u l=5u ng=2
xm31  la     rep    ta     vss  sg13_lv_nmos w=8u  l=0.5u ng=2
xm32  vgp    vcf    ta     vss  sg13_lv_nmos w=8u  l=0.5u ng=2
xm33  la     la     vdd    vdd  sg13_lv_pmos w=10u l=0.5u ng=2
xm34  vgp    la     vdd    vdd  sg13_lv_pmos w=10u l=0.5u ng=2

* pmos input half, folded into both sides of the pmos mirror
* Each pmos drain goes to its own nmos diode, so the pair keeps its headroom with vgp near 0.7 V and
* still works at vctrl 0.2 V.
xm35  tb     vbp    vdd    vdd  sg13_lv_pmos w=4u  l=1u
xm36  pr     rep    tb     tb   sg13_lv_pmos w=8u  l=0.5u ng=2
xm37  pc     vcf    tb     tb   sg13_lv_pmos w=8u  l=0.5u ng=2
xm38  pr     pr     vss    vss  sg13_lv_nmos w=4u  l=1u
xm39  vgp    pr     vss    vss  sg13_lv_nmos w=4u  l=1u
xm58  pc     pc     vss    vss  sg13_lv_nmos w=4u  l=1u
xm59  la     pc     vss    vss  sg13_lv_nmos w=4u  l=1u

* ============================================================================
* Follower, input vctrl or vpreset, output idle
* ============================================================================

* nmos input half
* The inputs are 2 um long because lc sits near vdd while idle follows vpreset, and at 0.5 um
* that drain difference gave 6 mV of offset in hold at ff and -40 C, where vpreset is 0.51 V.
xm40  tc     vbn    vss    vss  sg13_lv_nmos w=12u l=5u ng=2
xm41  lc     fin    tc     vss  sg13_lv_nmos w=32u l=2u ng=2
xm42  idle   idle   tc     vss  sg13_lv_nmos w=32u l=2u ng=2
xm43  lc     lc     vdd    vdd  sg13_lv_pmos w=10u l=0.5u ng=2
xm44  idle   lc     vdd    vdd  sg13_lv_pmos w=10u l=0.5u ng=2

* pmos input half
xm45  td     vbp    vdd    vdd  sg13_lv_pmos w=4u  l=1u
xm46  ld     fin    td     td   sg13_lv_pmos w=8u  l=0.5u ng=2
xm47  idle   idle   td     td   sg13_lv_pmos w=8u  l=0.5u ng=2
xm48  ld     ld     vss    vss  sg13_lv_nmos w=2u  l=1u
xm49  idle   ld     vss    vss  sg13_lv_nmos w=2u  l=1u

* ============================================================================
* Hold
* ============================================================================

xm50  holdb  hold   vdd    vdd  sg13_lv_pmos w=1u  l=0.13u
xm51  holdb  hold   vss    vss  sg13_lv_nmos w=0.5u l=0.13u

* follower input select
xm52  fin    holdb  vctrl  vss  sg13_lv_nmos w=1u  l=0.13u
xm53  fin    hold   vctrl  vdd  sg13_lv_pmos w=1u  l=0.13u
xm54  fin    hold   vpreset vss sg13_lv_nmos w=1u  l=0.13u
xm55  fin    holdb  vpreset vdd sg13_lv_pmos w=1u  l=0.13u

* follower onto vctrl
xm56  vctrl  hold   idle   vss  sg13_lv_nmos w=4u  l=0.13u
xm57  vctrl  holdb  idle   vdd  sg13_lv_pmos w=8u  l=0.13u ng=2

* ============================================================================
* Switch drivers
* ============================================================================

* Each pair breaks the old path only after the new one conducts. The pmos gates fall fast and rise
* slowly, the nmos gates rise fast and fall slowly, so sp and sn hardly move at an edge. The two weak
* edges (xm60, xm61 up and xm70, xm71 down) set the balance of up and down charge, and with it the
* static phase offset.

* gpo = nand(up, holdb)
xm60  gpo    up     vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xm61  gpo    holdb  vdd    vdd  sg13_lv_pmos w=0.5u  l=0.13u
xm62  gpo    up     g1     vss  sg13_lv_nmos w=3u    l=0.13u
xm63  g1     holdb  vss    vss  sg13_lv_nmos w=3u    l=0.13u

* In hold both idle-branch switches (xm12, xm15) are off as well as the vctrl switches, so sp and
* sn carry no current and the follower alone holds idle and vctrl. With the source and the sink on
* idle in hold, the follower shared vctrl with the up source: a rise of vctrl turns vgp down
* through the replica amplifier, the source pushes more into idle, and idle is vctrl. That loop
* oscillated at about 55 MHz and grew from 2 fC of charge on vctrl to 0.1 to 0.95 V within
* 0.2 us at every corner and temperature, and its operating point at -40 C failed in ngspice for
* several pump currents (cp-loop-bandwidth). The gates keep the strengths of the nor and nand they
* replace (a series pair of W and 3W for a single device of 0.75 W, W alone for a pair of 2W), and
* the gate width on upb and dn is no larger than before, so the detector's edges keep their load.

* gpi = nand(upb, holdb)
xm64  gpi    upb    vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xm65  gpi    holdb  vdd    vdd  sg13_lv_pmos w=1u    l=0.13u
xm66  gpi    upb    g2     vss  sg13_lv_nmos w=2u    l=0.13u
xm67  g2     holdb  vss    vss  sg13_lv_nmos w=6u    l=0.13u

* gno = nor(dnb, hold)
xm68  gno    dnb    g3     vdd  sg13_lv_pmos w=6u    l=0.13u
xm69  g3     hold   vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xm70  gno    dnb    vss    vss  sg13_lv_nmos w=2.5u  l=0.13u
xm71  gno    hold   vss    vss  sg13_lv_nmos w=2.5u  l=0.13u

* gni = nor(dn, hold)
xm72  gni    dn     g4     vdd  sg13_lv_pmos w=3u    l=0.13u
xm73  g4     hold   vdd    vdd  sg13_lv_pmos w=6u    l=0.13u
xm74  gni    dn     vss    vss  sg13_lv_nmos w=1u    l=0.13u
xm75  gni    hold   vss    vss  sg13_lv_nmos w=1u    l=0.13u

* ============================================================================
* Wire loads
* ============================================================================

Cw_vctrl  vctrl  vss  10f  ; wire estimate, 60 um of Metal3 to the filter and varactors
Cw_idle   idle   vss  4f   ; wire estimate, 25 um of Metal2
Cw_vgp    vgp    vss  5f   ; wire estimate, 30 um of Metal2 over the source array
Cw_vcf    vcf    vss  3f   ; wire estimate, 20 um of Metal2 to the amplifier inputs
Cw_gates  gpo    vss  2f   ; wire estimate, 15 um of Metal1 for each switch gate
Cw_gpi    gpi    vss  2f   ; wire estimate, 15 um of Metal1
Cw_gno    gno    vss  2f   ; wire estimate, 15 um of Metal1
Cw_gni    gni    vss  2f   ; wire estimate, 15 um of Metal1

.ends cp
