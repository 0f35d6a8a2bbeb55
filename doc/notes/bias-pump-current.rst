Pump reference current across corners
=====================================

1. Failure
----------

ib_cp was a copy of the bias block's reference, (vdd - Vgs)/R0 in a kit rppd
resistor. With the pump's diode load it read about 25 uA at tt, 19.5 uA at
the slow corner and 34 uA at the fast one, against the 20 uA agreed with the
pump. The pump current then spread from 98 to 176 uA over the corners, and the
loop bandwidth with it.

2. Cause
--------

The fast corner is cold, with vdd 5 % high and rppd 10 % low, and the slow
corner is the reverse. All three push the reference current the same way,
while the NMOS Vgs barely moves between those two corners.

3. Fix
------

ib_cp now has its own reference. A diode-connected npn13G2 is fed from vdd
through rppd, with a second rppd across its base and emitter, so the mirrored
current is (vdd - 1.13 Vbe)/R. Vbe is higher at the cold, fast corner, which
cancels the higher vdd and the lower resistance. An npn13G2 copy drives the
PMOS mirror that sources ib_cp. ib_aac and vb_cml keep the plain mirror,
because the amplitude loop and the dividers were sized against it.

The operating point of the bias block with the pump's diode load gave the
currents below (schematic, scratch deck).

==========  =========  =========  =========
process     -40 C      27 C       125 C
==========  =========  =========  =========
tt          14.7 uA    19.6 uA    26.6 uA
ss          9.9 uA     14.3 uA    20.6 uA
ff          20.5 uA    25.9 uA    33.8 uA
==========  =========  =========  =========

At the three sign-off corners (tt at 27 C, ss at 125 C, ff at -40 C) ib_cp is
19.6, 20.6 and 20.5 uA. Note that the current now follows temperature at a
fixed process, by about +0.25 %/C, and that the crossings not among the
sign-off corners spread further (9.9 uA for ss at -40 C, 33.8 uA for ff at
125 C). A temperature-flat reference would leave only the 10 % rppd spread
and needs a PTAT and CTAT sum with its own start-up.
