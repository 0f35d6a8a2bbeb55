Pump preset over corners and temperature
========================================

1. Design
---------

vpreset is the control voltage that hold drives onto vctrl during the band
search, so it must sit where the loop will lock once the band is chosen and
the temperature moves. It is the sum of two currents in one rppd of 30 kohm.
An npn13G2 copy of the pump reference's Nx=1 diode carries that reference's
dVbe/R1 share, which rises in proportion to absolute temperature, and a PMOS
copy of the reference adds a flat share. Because both currents are set by
rppd, the level and the slope depend on resistor ratios and not on the
resistor corner.

2. Failure
----------

The first vpreset was a third of vdd plus a current part that followed
(vdd - Vgs). It read 0.594, 0.582 and 0.621 V at the tt, slow and fast
corners, but rose only 0.42 mV/C at tt and about as much at the slow corner,
where band 16 falls 94 MHz from -40 to 125 C. At 500 MHz/V that is about
1.1 mV/C of locked control voltage, so a search at 125 C with 0.13 V of search
residual followed by a ramp to -40 C would end near 0.26 V.

3. Cause
--------

The slope came from the pump reference, which was itself a temperature-
sloped current. Making the pump current flat removed it, and a third of vdd
added a supply term that the locked control voltage does not have.

4. Fix
------

The PTAT share (about 10 uA at 42 C) and the flat share (10.6 uA) give 0.63 V
at 42 C with a slope of about +1.05 mV/C. A search at either end of the range
followed by a ramp across it reaches vpreset(T0) + 0.13 V + 165 C times the
locked slope. At the slow corner, whose locked slope is about 1.1 mV/C, the
window of 0.35 to 0.85 V then holds for vpreset between 0.49 and 0.54 V at
-40 C (0.531 V here). A smaller locked slope leaves more room.

The level is placed at the top of that range because the follower that drives
vctrl in hold has an error that falls about 27 mV a volt of vpreset. At
0.51 V, which a 1.2 mV/C slope gave at ff and -40 C, vctrl in hold sat 4.2 mV
high and the spur bench read a hold_error of 5.15 mV (fast, schematic)
against the 5 mV of that row.

The operating point of the bias block (scratch deck, schematic, each process
with its own supplies and resistor corner) gave the values below.

==========  =========  =========  =========
process     -40 C      27 C       125 C
==========  =========  =========  =========
tt          0.542 V    0.612 V    0.715 V
ss          0.531 V    0.600 V    0.699 V
ff          0.552 V    0.623 V    0.730 V
==========  =========  =========  =========

The slope is 1.05 mV/C at tt, 1.02 mV/C at ss and 1.08 mV/C at ff. The
locked slope follows the oscillator's drift, so the preset slope must be
checked against the model's ramps whenever the drift changes. It is set by
the width of xmpt against xmpf. The model's ramp rows have not been run with
this preset.
