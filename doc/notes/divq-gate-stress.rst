Clock gate stress in divq
=========================

1. Design
---------

The tank swings from about 0.5 to 0.8 V peak per side around vcc. divq takes
it through cap_cmim coupling capacitors onto the gates of the NMOS clock pairs.
The gate common mode is made inside the block by a kit-resistor divider from
vcc with a diode-connected replica of the clock device in it. It sits one
replica Vgs above a 0.2 V resistor drop (0.93 V at the slow corner to 0.99 V at the fast one), so
the tails keep their Vds as the NMOS threshold moves. vb_cml only sets the
tail currents, and no port was added.

2. Failure
----------

The first cut used 55 fF coupling capacitors, which passed about half of the
tank swing. At the fast corner with 0.6 V peak the gates reached 1.316 V
against vss, and 0.8 V peak would have taken them past the 1.32 V limit of the
LV devices.

3. Fix
------

The coupling capacitors are now 32 fF and pass about 0.4 of the swing. At the
fast corner with 0.8 V peak the gates reach 1.28 V. The divider still divides
a 0.3 V peak sine fed through 100 ohm per side from 12 to 37 GHz at tt. The tank sees about 19 fF per side
(18 fF fast, 20 fF slow).
