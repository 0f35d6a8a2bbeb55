* ----------------------------------------------------------------------------
* divq.spice  CML quadrature divide-by-2, 16 to 8 GHz
* ----------------------------------------------------------------------------

.subckt divq cp cn ip in qp qn vb_cml vcc vss

* ============================================================================
* Clock coupling and bias
* ============================================================================

* The tank swings up to 0.8 V peak per side. The small coupling caps pass about
* 0.4 of it, so the clock gates stay under 1.32 V at the fast corner.
xcc_p     cp      gp      cap_cmim  w=4.5u l=4.5u                 ; 32 fF
xcc_n     cn      gn      cap_cmim  w=4.5u l=4.5u                 ; 32 fF
xrb_p     vcm     gp      vss  rppd  w=0.5u  l=9.5u b=0           ; 5 kohm, settles in 0.4 ns
xrb_n     vcm     gn      vss  rppd  w=0.5u  l=9.5u b=0

* Clock common mode, one replica Vgs above a resistor drop, so the tail keeps
* its Vds as the NMOS threshold moves with corner.
xr_top    vcc     vcm     vss  rppd  w=0.5u  l=17u  b=0           ; about 60 uA
xm_rep    vcm     vcm     vrep vss   sg13_lv_nmos  w=0.65u l=0.2u  ng=1    ; clock-pair current density
xr_bot    vrep    vss     vss  rppd  w=0.5u  l=6u   b=0           ; 0.2 V below the replica
xc_vcm    vcm     vss     cap_cmim  w=10u  l=10u

* ============================================================================
* Master latch, I outputs
* ============================================================================

* Each half of the hold pair has its own emitter node and half of the hold
* clock device, because the extraction merges two HBTs on the same three nets
* into one device, which then draws one area mismatch for both.
xm_tail_m sm      vb_cml  vss  vss   sg13_lv_nmos  w=40u  l=0.5u   ng=10  ; 1.9 mA at tt
xm_ck_mt  etm     gp      sm   vss   sg13_lv_nmos  w=10.4u l=0.2u   ng=4   ; long for offset, steers at 0.23 V gate swing
xm_ck_mha ehm_a   gn      sm   vss   sg13_lv_nmos  w=5.2u  l=0.2u   ng=2   ; half the track device, one for each half pair
xm_ck_mhb ehm_b   gn      sm   vss   sg13_lv_nmos  w=5.2u  l=0.2u   ng=2
xq_mt1    in      qn      etm  vss   npn13G2  Nx=2                        ; near peak fT at 2 mA
xq_mt2    ip      qp      etm  vss   npn13G2  Nx=2
xq_mh1a   in      ip      ehm_a vss  npn13G2  Nx=1                        ; hold pair in halves, averages the area mismatch
xq_mh2a   ip      in      ehm_a vss  npn13G2  Nx=1
xq_mh1b   in      ip      ehm_b vss  npn13G2  Nx=1
xq_mh2b   ip      in      ehm_b vss  npn13G2  Nx=1
* The loads are 180 ohm, because at 150 ohm the 8 GHz swing of 0.29 V at slow
* left the clock of the Q dummy 0.22 V, and in one mismatch sample it ran free.
xrl_mp    vcc     ip      vss  rppd  w=6u  l=3.9u  b=0                    ; 180 ohm, 0.20 to 0.33 V at 8 GHz, wide for matching
xrl_mn    vcc     in      vss  rppd  w=6u  l=3.9u  b=0

* ============================================================================
* Slave latch, Q outputs
* ============================================================================

xm_tail_s ss      vb_cml  vss  vss   sg13_lv_nmos  w=40u  l=0.5u   ng=10
xm_ck_st  ets     gn      ss   vss   sg13_lv_nmos  w=10.4u l=0.2u   ng=4
xm_ck_sha ehs_a   gp      ss   vss   sg13_lv_nmos  w=5.2u  l=0.2u   ng=2
xm_ck_shb ehs_b   gp      ss   vss   sg13_lv_nmos  w=5.2u  l=0.2u   ng=2
xq_st1    qn      ip      ets  vss   npn13G2  Nx=2
xq_st2    qp      in      ets  vss   npn13G2  Nx=2
xq_sh1a   qn      qp      ehs_a vss  npn13G2  Nx=1
xq_sh2a   qp      qn      ehs_a vss  npn13G2  Nx=1
xq_sh1b   qn      qp      ehs_b vss  npn13G2  Nx=1
xq_sh2b   qp      qn      ehs_b vss  npn13G2  Nx=1
xrl_sp    vcc     qp      vss  rppd  w=6u  l=3.9u  b=0
xrl_sn    vcc     qn      vss  rppd  w=6u  l=3.9u  b=0

* ============================================================================
* Q dummy load
* ============================================================================

* Q drives a whole copy of div2 with its output followers, loaded like div2 by
* the next clock input.
* A copy of the clock stage alone left I and Q 0.7 deg apart, because the
* input current of the div2 clock pairs depends on its latches switching.
xcd_p     qp      dgp     cap_cmim  w=10u  l=10u
xcd_n     qn      dgn     cap_cmim  w=10u  l=10u
xrd_p     dvcm    dgp     vss  rppd  w=0.5u  l=6u   b=0
xrd_n     dvcm    dgn     vss  rppd  w=0.5u  l=6u   b=0
xrd_top   vcc     dvcm    vss  rppd  w=0.5u  l=17u  b=0
xmd_rep   dvcm    dvcm    dvrep vss  sg13_lv_nmos  w=0.5u l=0.13u  ng=1
xrd_bot   dvrep   vss     vss  rppd  w=0.5u  l=6u   b=0
xcd_vcm   dvcm    vss     cap_cmim  w=10u  l=10u

xmd_tail1 ds1     vb_cml  vss  vss   sg13_lv_nmos  w=7.4u l=0.5u   ng=4   ; as div2
xmd_ck1t  de1t    dgp     ds1  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xmd_ck1h  de1h    dgn     ds1  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xqd_1t1   dmn     don     de1t vss   npn13G2  Nx=1
xqd_1t2   dmp     dop     de1t vss   npn13G2  Nx=1
xqd_1h1   dmn     dmp     de1h vss   npn13G2  Nx=1
xqd_1h2   dmp     dmn     de1h vss   npn13G2  Nx=1
xrd_mp    vcc     dmp     vss  rppd  w=1u  l=2.58u  b=0
xrd_mn    vcc     dmn     vss  rppd  w=1u  l=2.58u  b=0

xmd_tail2 ds2     vb_cml  vss  vss   sg13_lv_nmos  w=7.4u l=0.5u   ng=4
xmd_ck2t  de2t    dgn     ds2  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xmd_ck2h  de2h    dgp     ds2  vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xqd_2t1   don     dmp     de2t vss   npn13G2  Nx=1
xqd_2t2   dop     dmn     de2t vss   npn13G2  Nx=1
xqd_2h1   don     dop     de2h vss   npn13G2  Nx=1
xqd_2h2   dop     don     de2h vss   npn13G2  Nx=1
xrd_sp    vcc     dop     vss  rppd  w=1u  l=2.58u  b=0
xrd_sn    vcc     don     vss  rppd  w=1u  l=2.58u  b=0

xqd_fp    vcc     dop     dfp  vss   npn13G2  Nx=1
xqd_fn    vcc     don     dfn  vss   npn13G2  Nx=1
xmd_fp    dfp     vb_cml  vss  vss   sg13_lv_nmos  w=6u  l=0.5u
xmd_fn    dfn     vb_cml  vss  vss   sg13_lv_nmos  w=6u  l=0.5u

xcd_lp    dfp     vss     cap_cmim  w=4.5u l=4.5u                 ; next div2 clock input
xcd_ln    dfn     vss     cap_cmim  w=4.5u l=4.5u

.ends divq
