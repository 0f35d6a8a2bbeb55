Spread of the reset delay in pfd
================================

1. Design
---------

pfd holds two single-phase flip-flops with their D input tied high, one clocked
by ref and one by fb. The up and dn outputs are NOR gates of the inverted
flip-flop state and the reset, so a reset clears up and dn in one gate delay
while the flip-flops clear behind it. A pass gate after each NOR gate delays up
and dn to line up with upb and dnb. A NAND of up and dn starts the reset
through a detector inverter whose two critical edges are charged through rhigh
resistors. The overlap of up and dn must lie between 150 and 250 ps at every
corner.

2. Failure
----------

An inverter chain with cap_cmim loads, and then an rppd and MOS-capacitor RC
with a detector inverter, gave an overlap that grew by 1.5 to 2.0 times from
the fast corner (ff, 1.26 V, -40 C) to the slow corner (ss, 1.14 V, 125 C). The
window allows a ratio of 1.67 only, with no margin. Scratch testbenches with
ideal 5 fF loads gave, for example:

.. list-table::
   :header-rows: 1

   * - reset delay
     - tt (ps)
     - slow (ps)
     - fast (ps)
   * - two inverters into cap_cmim
     - 1000
     - no reset
     - 672
   * - rppd and MOS capacitor, detector, flip-flop reset
     - 229
     - 315
     - 161
   * - rhigh and MOS capacitor, detector, flip-flop reset
     - 377
     - 431
     - 313

Gate delays slow by about 1.45 times from tt to slow and speed up by about 1.35
times to fast. The kit's threshold voltages barely move between those two
corners, since process and temperature cancel, so a detector trip point gives
no correction. The wcs and bcs sections move rppd by 10 % and cap_cmim by 10 %
in the same direction as the transistors, so an rppd RC adds a ratio of 1.25.

3. Fix
------

The reset edges are charged through rhigh, whose -2300 ppm/K coefficient cancels
most of its corner spread. It is 0.99 of its typical value at the slow corner
and 0.87 at the fast corner. The reset also acts on the output NOR gates
directly, which removes two gate delays from the overlap, so the resistor part
is a larger share of it.

With the first lengths (xr5 0.9 um, xr7 0.8 um) the spur bench measured 179 ps
at tt, 225 ps at slow and 141 ps at fast, so the fast corner missed the window.
The pass gates added on up and dn later took about 7 ps off. Both resistors are
now longer (xr5 1.5 um, xr7 1.2 um), which raises the resistor share and with it
the fast corner more than the slow one in proportion. Scratch runs with an ideal
20 uA pump bias placed xr7 between 0.8 um (slow 217 ps, fast 142 ps) and 1.3 um
(slow 245 ps, fast 166 ps).

The spur bench gives the overlaps below from the schematic, with the pump's
switch drivers as the load.

.. list-table::
   :header-rows: 1

   * - corner
     - overlap (ps)
   * - tt
     - 200
   * - slow
     - 240
   * - fast
     - 161
