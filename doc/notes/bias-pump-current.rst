Pump reference current over corners and temperature
===================================================

1. Design
---------

ib_cp is a bandgap current from its own reference in the bias block. Two
PMOS branches on vcc feed node na, an npn13G2 diode (Nx=1) with R2 across it,
and node nb, R1 in series with an npn13G2 diode (Nx=8), with an equal R2
across both. An amplifier holds nb at na, so each branch carries
Vbe/R2 + dVbe/R1. A third PMOS copies the branch current into the pump as
ib_cp, 25 uA at tt. R1, R2 and the filter's zero resistor are all rppd, so Icp
R1, which sets the loop gain, does not move with the resistor corner. The core
runs from vcc, because the diodes reach 0.8 V at -40 C and would leave too
little for the PMOS sources on vdd at 1.14 V.

2. Failure
----------

The first ib_cp was a copy of the plain reference, (vdd - Vgs)/R0, and spread
from 19.5 to 34 uA over the corners. It was replaced by (vdd - 1.13 Vbe)/R,
whose Vbe term cancelled the corner spread because the fast corner is cold
and the slow corner hot. At a fixed process that current rises about
0.25 %/C: 14.7, 19.6 and 26.6 uA at tt and -40, 27 and 125 C, 9.9 uA at ss and
-40 C, 33.8 uA at ff and 125 C (operating point, schematic). Over the lock
ramps Icp then spanned about 50 to 200 uA, which gave a loop bandwidth of
1.6 to 11.6 MHz in the open-loop arithmetic.

3. Cause
--------

The corner pairings of the specification put temperature and process
together, so a reference that only cancels across the pairings drifts as soon
as the temperature moves at one process. The term vdd - 1.13 Vbe has no
falling part to balance the fall of Vbe.

4. Fix
------

The Vbe/R2 share falls with temperature and the dVbe/R1 share rises. R1 is
6.1 kohm and R2 47 kohm, which puts about 62 % of the current in the falling
share and cancels the slope to within 2 %. The amplifier loads run at the
branch devices' current density, so its output sits at the level of its
diode and it adds under 2.5 mV of systematic offset to the 54 mV of dVbe.
With no current, a start-up device pulls the PMOS gates down until na passes
a threshold. A supply ramp of 1 us starts the reference at ss and -40 C, ff
and 125 C and tt (scratch transient, schematic).

The operating point of the bias block with a diode load like the pump's input
gave the currents below (scratch deck, schematic, each process with its own
supplies and resistor corner).

==========  =========  =========  =========
process     -40 C      27 C       125 C
==========  =========  =========  =========
tt          24.86 uA   25.16 uA   25.36 uA
ss          22.47 uA   22.72 uA   22.88 uA
ff          27.78 uA   28.13 uA   28.43 uA
==========  =========  =========  =========

The spread between processes is the rppd sheet spread of the kit (-9 to
+11 %), which the filter's R1 cancels in the loop gain. Supplies 5 % either
way at tt move ib_cp by 0.5 %. The pump current that these give, with the
pump's own mirrors, is in ``cp-mirror-temperature``.
