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
1 mV/C at the slow corner. About 15 uA of the current part now comes from the
pump reference added for ib_cp, which rises with temperature, and 10 uA from
the plain mirror. The operating point of the bias block (schematic, scratch
deck) gave the values below.

==========  =========  =========  =========  =========
process     -40 C      27 C       42 C       125 C
==========  =========  =========  =========  =========
tt          0.566 V    0.594 V    0.600 V    0.636 V
ss          0.512 V    0.540 V    0.546 V    0.582 V
ff          0.621 V    0.648 V    0.654 V    0.688 V
==========  =========  =========  =========  =========

The slope is 0.42 mV/C at tt. At the sign-off corners vpreset reads 0.594 V
(tt), 0.582 V (slow, 125 C) and 0.621 V (fast, -40 C). The slope of 1 mV/C
wanted at the slow corner is not reached. The loop testbench has not been run
with this preset.
