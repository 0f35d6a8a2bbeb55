* ----------------------------------------------------------------------------
* lpf.spice  passive second-order loop filter
* ----------------------------------------------------------------------------

.subckt lpf vctrl vss

* zero resistor, 16 kohm at 260 ohm/sq with 35 ohm heads
* R1 is rppd like the pump reference, so Icp R1 holds across the resistor corners.
xr1   vctrl  mid    vss   rppd     w=1u     l=62u    b=0

* integrating capacitor, 12.5 pF at 1.5 fF/um2
* C1 is over 20 times the whole vctrl node, which widens the phase margin plateau over the spread
* of Icp Kvco.
xc1   mid    vss          cap_cmim w=91.3u  l=91.3u

* ripple capacitor, 0.2 pF; the varactors and pump add 0.22 to 0.4 pF of their own
xc2   vctrl  vss          cap_cmim w=11.5u  l=11.5u

* ============================================================================
* Wire loads
* ============================================================================

Cw_mid   mid    vss  6f   ; wire estimate, 40 um of Metal3 along the resistor

.ends lpf
