Input range of the pump amplifiers
==================================

1. Design
---------

The replica amplifier and the idle-node follower of cp must work from vctrl
0.2 to 1.0 V with vdd at 1.14 V. Each is built of an NMOS-input half and a
PMOS-input half whose outputs meet at one node, so one half carries the other
near either end of the range.

2. Failure
----------

With two plain mirror-loaded halves the replica amplifier lost control above
vctrl 0.9 V at tt and above 0.85 V at the slow corner. The up current at tt rose
to 290 uA at 1.0 V, against 126 uA down. In the NMOS half the 0.6 V drop of
the PMOS diode load left the input pair in triode once its tail rose above
0.58 V. In the PMOS half the output device had its drain at the PMOS gate
voltage, near 0.7 V, which is above its own source at low vctrl, so that half
never worked below about 0.35 V.

3. Fix
------

The PMOS loads of the NMOS half are five times wider at half the length, and
the PMOS input pairs have their bodies tied to their sources. In the replica
amplifier the PMOS half no longer drives the output directly. Each of its
drains goes to its own NMOS diode, and the two copies pull on the two sides of
the PMOS mirror of the NMOS half. The PMOS drains then sit near 0.3 V, and the
half works down to vctrl 0.2 V. The follower keeps the plain form, because its
output equals its input. In a scratch DC sweep at tt the up and down currents
differ by less than 0.1 % from 0.2 to 0.95 V, and by 0.3 % at 1.0 V.

At the slow corner and vctrl 1.0 V the up source later needed twice its
width, because the amplifier reached the bottom of its range there. That
case is in ``cp-mirror-temperature``.
