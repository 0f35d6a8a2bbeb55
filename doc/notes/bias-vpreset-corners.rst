Pump preset across corners
==========================

1. Failure
----------

vpreset was first made by 20 uA of the reference mirror in 24 kohm. It read
0.61 V at tt, 0.53 V at the slow corner and 0.70 V at the fast one, so a band
search at the slow corner would start 0.07 V away from where the loop locks
at mid range.

2. Cause
--------

The reference current is (vdd - Vgs)/R0. The resistor ratio cancels, but vdd
and the NMOS Vgs both move with the corner, and the whole of vpreset followed
them.

3. Fix
------

vpreset is now a third of vdd from a kit-resistor divider, plus the reference
current in the divider's 7.8 kohm. Only the current part (about 0.2 V) follows
(vdd - Vgs). At 42 C it reads 0.600 V at tt, 0.552 V slow and 0.647 V fast,
and at tt it stays within 5 mV from -40 to 125 C.

The drift sweeps call for the locked vctrl to rise about 0.45 mV/C at tt and
1 mV/C at the slow corner. That slope is not yet in vpreset and needs a PTAT
share in the current part.
