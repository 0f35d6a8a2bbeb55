* ----------------------------------------------------------------------------
* dolac.spice  DOLAC PLL top level
* ----------------------------------------------------------------------------

.subckt dolac ref band0 band1 band2 band3 band4 trim0 trim1 trim2 trim3
+ hold bias_en aac_en outi_p outi_n outq_p outq_n clk fbclk amp_lo amp_hi amp_set
+ phase_wide vcc vdd vss

* ============================================================================
* Bias
* ============================================================================
xbias   bias_en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd vss  bias

* ============================================================================
* Phase detector, pump and filter
* ============================================================================
xpfd    ref fb up upb dn dnb vdd vss                                 pfd
xcp     up upb dn dnb hold vctrl vpreset ib_cp vdd vss               cp
xlpf    vctrl vss                                                    lpf
xpwin   up dn phase_wide vdd vss                                     pwin

* ============================================================================
* Oscillator and amplitude loop
* ============================================================================
xcoil   tp tn vcc                                                    coil
xvco    tp tn vctrl band0 band1 band2 band3 band4 vtail vbvar vcc vss vco
xaac    tp tn trim0 trim1 trim2 trim3 aac_en vtail amp_lo amp_hi amp_set ib_aac vcc vdd vss aac

* ============================================================================
* Quadrature divider and outputs
* ============================================================================
xdivq   tp tn ip in qp qn vb_cml vcc vss                             divq
xobufi  ip in outi_p outi_n vb_cml vcc vss                           obuf
xobufq  qp qn outq_p outq_n vb_cml vcc vss                           obuf

* ============================================================================
* Feedback chain
* ============================================================================
xdiv8   ip in d4p d4n vb_cml vcc vss                                 div2
xdiv4   d4p d4n d2p d2n vb_cml vcc vss                               div2
xc2c    d2p d2n f2g vb_cml vcc vdd vss                               cml2cmos
xfbdiv  f2g fb vdd vss                                               tspc4

* ============================================================================
* Logic clocks
* ============================================================================
xrefdiv   ref clk vdd vss                                            tspc4
xcountdiv fb fbclk vdd vss                                           tspc4

* ============================================================================
* Top-level wire loads
* ============================================================================
Cw_vctrl  vctrl  vss 6f     $ wire estimate, 60 um Metal3 from pump to varactors
Cw_tp     tp     vss 4f     $ wire estimate, 30 um Metal5 tank to divider and detectors
Cw_tn     tn     vss 4f     $ wire estimate, 30 um Metal5 tank to divider and detectors
Cw_ip     ip     vss 5f     $ wire estimate, 50 um Metal4 divq to div2 and obuf
Cw_in     in     vss 5f     $ wire estimate, 50 um Metal4 divq to div2 and obuf
Cw_qp     qp     vss 5f     $ wire estimate, 50 um Metal4 divq to obuf
Cw_qn     qn     vss 5f     $ wire estimate, 50 um Metal4 divq to obuf
Cw_outi_p outi_p vss 6f     $ wire estimate, 40 um Metal5 obuf to the serializer
Cw_outi_n outi_n vss 6f     $ wire estimate, 40 um Metal5 obuf to the serializer
Cw_outq_p outq_p vss 6f     $ wire estimate, 40 um Metal5 obuf to the serializer
Cw_outq_n outq_n vss 6f     $ wire estimate, 40 um Metal5 obuf to the serializer
Cw_fb     fb     vss 8f     $ wire estimate, 100 um Metal2 divider to pfd
Cw_vtail  vtail  vss 3f     $ wire estimate, 40 um Metal2 aac to tail

.ends dolac
