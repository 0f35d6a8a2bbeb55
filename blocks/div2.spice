* ----------------------------------------------------------------------------
* div2.spice  CML divide-by-2 for 8 and 4 GHz
* ----------------------------------------------------------------------------

.subckt div2 cp cn op on vb_cml vcc vss

* ============================================================================
* Clock coupling and bias
* ============================================================================

xcc_p     cp      gp      cap_cmim  w=10u  l=10u                  ; 154 fF, passes 0.75 of the swing
xcc_n     cn      gn      cap_cmim  w=10u  l=10u
xrb_p     vcm     gp      vss  rppd  w=0.5u  l=6u   b=0           ; 3.3 kohm, settles in 0.6 ns
xrb_n     vcm     gn      vss  rppd  w=0.5u  l=6u   b=0
xr_top    vcc     vcm     vss  rppd  w=0.5u  l=17u  b=0
xm_rep    vcm     vcm     vrep vss   sg13_lv_nmos  w=0.5u l=0.13u  ng=1
xr_bot    vrep    vss     vss  rppd  w=0.5u  l=6u   b=0
xc_vcm    vcm     vss     cap_cmim  w=10u  l=10u

* ============================================================================
* Master latch
* ============================================================================

xm_tail_m sm      vb_cml  vss  vss   sg13_lv_nmos  w=7.4u l=0.5u   ng=4   ; 0.43 mA at tt, 0.31 to 0.36 V swing
xm_ck_mt  etm     gp      sm   vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4   ; steers at 0.2 V gate swing
xm_ck_mh  ehm     gn      sm   vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xq_mt1    mn      sn      etm  vss   npn13G2  Nx=1
xq_mt2    mp      sp      etm  vss   npn13G2  Nx=1
xq_mh1    mn      mp      ehm  vss   npn13G2  Nx=1
xq_mh2    mp      mn      ehm  vss   npn13G2  Nx=1
xrl_mp    vcc     mp      vss  rppd  w=1u  l=2.58u  b=0                   ; 740 ohm, slow enough for 4 GHz
xrl_mn    vcc     mn      vss  rppd  w=1u  l=2.58u  b=0

* ============================================================================
* Slave latch
* ============================================================================

xm_tail_s ss      vb_cml  vss  vss   sg13_lv_nmos  w=7.4u l=0.5u   ng=4
xm_ck_st  ets     gn      ss   vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xm_ck_sh  ehs     gp      ss   vss   sg13_lv_nmos  w=16u  l=0.13u  ng=4
xq_st1    sn      mp      ets  vss   npn13G2  Nx=1
xq_st2    sp      mn      ets  vss   npn13G2  Nx=1
xq_sh1    sn      sp      ehs  vss   npn13G2  Nx=1
xq_sh2    sp      sn      ehs  vss   npn13G2  Nx=1
xrl_sp    vcc     sp      vss  rppd  w=1u  l=2.58u  b=0
xrl_sn    vcc     sn      vss  rppd  w=1u  l=2.58u  b=0

* ============================================================================
* Output followers
* ============================================================================

* The next clock input hangs on the followers and not on the slave latch. Loaded
* directly, the slave swung half of the master's at slow and 125 C, and the 4 GHz
* stage behind it followed its clock instead of dividing it.
xq_fp     vcc     sp      op   vss   npn13G2  Nx=1
xq_fn     vcc     sn      on   vss   npn13G2  Nx=1
xm_fp     op      vb_cml  vss  vss   sg13_lv_nmos  w=6u  l=0.5u          ; 0.3 mA, slews 0.3 V into 40 fF in 40 ps
xm_fn     on      vb_cml  vss  vss   sg13_lv_nmos  w=6u  l=0.5u

.ends div2
