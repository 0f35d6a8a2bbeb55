* ----------------------------------------------------------------------------
* behavioural.spice  behavioural stand-ins for closing the loop
* ----------------------------------------------------------------------------
* Bench aids only: never part of the product netlist. Each has the ports of the
* block that it stands in for, so the loop deck can swap one block at a time.

.model aid_adc adc_bridge(in_low=0.55 in_high=0.65 rise_delay=1p fall_delay=1p)
.model aid_dac dac_bridge(out_low=0 out_high=1.2 t_rise=20p t_fall=20p)
.model aid_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=5p fall_delay=5p)
.model aid_and d_and(rise_delay=150p fall_delay=5p)
.model aid_inv d_inverter(rise_delay=1p fall_delay=1p)

* ============================================================================
* Phase detector
* ============================================================================
.subckt pfd_aid ref fb up upb dn dnb vdd vss
aref  [ref] [refd] aid_adc
afb   [fb]  [fbd]  aid_adc
aup   one refd NULL rst upd upbd aid_dff
adn   one fbd  NULL rst dnd dnbd aid_dff
arst  [upd dnd] rst aid_and
aone  zero one aid_inv
azero [nothing] [zero] aid_adc
vnothing nothing vss 0
aout  [upd upbd dnd dnbd] [up upb dn dnb] aid_dac
.ends pfd_aid

* ============================================================================
* Charge pump with hold
* ============================================================================
.subckt cp_aid up upb dn dnb hold vctrl vpreset ibias vdd vss icp=100u
bup  vdd   vctrl i = {icp} * (v(hold) < 0.6) * (v(up) > 0.6)
bdn  vctrl vss   i = {icp} * (v(hold) < 0.6) * (v(dn) > 0.6)
bhold vctrl vss  i = (v(hold) > 0.6) * (v(vctrl) - v(vpreset)) / 1k
rib  ibias vss 10k
.ends cp_aid

* ============================================================================
* Oscillator with its coil
* ============================================================================
* The phase of the free-running 16 GHz carrier comes from the time variable, and
* only the deviation is integrated, so the integrator node stays small.
.subckt vco_aid tp tn vctrl b0 b1 b2 b3 b4 vtail vbvar vcc vss f0=16g kvco=700meg vmid=0.6 amp=0.4
cphi  phi vss 1
bphi  vss phi i = 6.283185307 * {kvco} * (v(vctrl) - {vmid})
rphi  phi vss 1e12
btp   tp vss v = v(vcc) + {amp} * sin(6.283185307 * {f0} * time + v(phi))
btn   tn vss v = v(vcc) - {amp} * sin(6.283185307 * {f0} * time + v(phi))
.ends vco_aid

* ============================================================================
* Dividers
* ============================================================================
.subckt div2_aid cp cn op on vb_cml vcc vss
bin   clk vss v = 0.6 + 6 * (v(cp) - v(cn))
aclk  [clk] [clkd] aid_adc
aff   qb clkd NULL NULL q qb aid_dff
aout  [q qb] [opd ond] aid_dac
bop   op vss v = v(vcc) - 0.2 + 0.2 * (v(opd) / 1.2 - 0.5) * 2
bon   on vss v = v(vcc) - 0.2 + 0.2 * (v(ond) / 1.2 - 0.5) * 2
.ends div2_aid

.subckt divq_aid cp cn ip in qp qn vb_cml vcc vss
bin   clk vss v = 0.6 + 6 * (v(cp) - v(cn))
aclk  [clk] [clkd] aid_adc
ainv  clkd clkbd aid_inv
ai    qbd clkd NULL NULL id ibd aid_dff
aq    id clkbd NULL NULL qd qbd aid_dff
aout  [id ibd qd qbd] [ipa ina qpa qna] aid_dac
bip   ip vss v = v(vcc) - 0.2 + 0.2 * (v(ipa) / 1.2 - 0.5) * 2
bin2  in vss v = v(vcc) - 0.2 + 0.2 * (v(ina) / 1.2 - 0.5) * 2
bqp   qp vss v = v(vcc) - 0.2 + 0.2 * (v(qpa) / 1.2 - 0.5) * 2
bqn   qn vss v = v(vcc) - 0.2 + 0.2 * (v(qna) / 1.2 - 0.5) * 2
.ends divq_aid

.subckt cml2cmos_aid inp inn out vb_cml vcc vdd vss
bin   clk vss v = 0.6 + 6 * (v(inp) - v(inn))
aclk  [clk] [clkd] aid_adc
aout  [clkd] [out] aid_dac
.ends cml2cmos_aid

.subckt tspc4_aid clk out vdd vss
aclk  [clk] [clkd] aid_adc
a1    q1b clkd NULL NULL q1 q1b aid_dff
a2    q2b q1b NULL NULL q2 q2b aid_dff
aout  [q2] [out] aid_dac
.ends tspc4_aid

* ============================================================================
* Bias, coil, amplitude loop and output buffer
* ============================================================================
.subckt bias_aid en ib_cp ib_aac vb_cml vbvar vbdet vpreset vcc vdd vss
vvb   vb_cml  vss 0.6
vvar  vbvar   vss 1.0
vdet  vbdet   vss 1.0
vpre  vpreset vss 0.6
rcp   vdd ib_cp  50k
raac  vdd ib_aac 50k
.ends bias_aid

.subckt coil_aid tp tn ct
rtp   tp ct 1meg
rtn   tn ct 1meg
.ends coil_aid

.subckt aac_aid tp tn trim0 trim1 trim2 trim3 en vtail amp_lo amp_hi amp_set ibias vcc vdd vss
vtail vtail  vss 0.7
rlo   amp_lo vss 1meg
rhi   amp_hi vss 1meg
rset  amp_set vss 1meg
.ends aac_aid

.subckt obuf_aid inp inn outp outn vb_cml vcc vss
bop   outp vss v = v(vcc) - 0.15 + 2 * (v(inp) - v(inn)) / 4
bon   outn vss v = v(vcc) - 0.15 - 2 * (v(inp) - v(inn)) / 4
.ends obuf_aid

* ============================================================================
* Oscillator and feedback divider, fitted
* ============================================================================
* The settling run's stand-in for vco, coil, aac, divq, both div2, cml2cmos and
* the feedback tspc4. Its frequency curve (f0 + k1 x + k2 x^2 + k3 x^3 about
* vmid), vctrl capacitance and chain delay are fitted to the transistor benches
* at the corner. Only the phase deviation from 32 x fref is integrated, so the
* integrator node stays near the loop's own phase error. The chain delay is a
* first-order lag, which matches a pure delay's phase well below 1 / delay and
* keeps the time step free of a delay line's breakpoints.
.subckt vcofb_aid vctrl fb vdd vss fref=500meg ratio=32 f0=16g k1=700meg k2=0 k3=0
+ vmid=0.6 cvar=100f delay=1n phase0=0
cvar   vctrl vss {cvar}
cphi   phi   vss 1
* vctrl is clamped to the rails before the cubic, because dynamic gmin stepping
* can carry it to 1e149 V, where the cubic overflows and ngspice prints an error.
bdev   dev   vss   v = min(max(v(vctrl), 0), v(vdd)) - {vmid}
bphi   vss   phi i = 6.283185307 / {ratio} * ({f0} + {k1} * v(dev) + {k2} * v(dev)^2
+ + {k3} * v(dev)^3 - {ratio} * {fref})
rphi   phi   vss 1e15
rdelay phi   phid 1k
cdelay phid  vss  {delay / 1k}
bfb    fb    vss v = v(vdd) * 0.5 * (1 + tanh(sin(6.283185307 * {fref} * time + v(phid) + {phase0}) / 0.05))
.ends vcofb_aid
