* ----------------------------------------------------------------------------
* lpf.spice  passive second-order loop filter
* ----------------------------------------------------------------------------

.subckt lpf vctrl vss

* zero resistor, 16 kohm at 260 ohm/sq with 35 ohm heads
xr1   vctrl  mid    vss   rppd     w=1u     l=62u    b=0

* integrating capacitor, 7.5 pF at 1.5 fF/um2
xc1   mid    vss          cap_cmim w=70.7u  l=70.7u

* ripple capacitor, 0.33 pF; the node adds about 0.15 pF of its own
xc2   vctrl  vss          cap_cmim w=14.8u  l=14.8u

* ============================================================================
* Wire loads
* ============================================================================

Cw_mid   mid    vss  6f   ; wire estimate, 40 um of Metal3 along the resistor

.ends lpf
