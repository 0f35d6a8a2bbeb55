Amplitude set point and OTA range
=================================

1. Failure
----------

At trim 8 the sign-off run of the first loop (schematic) held the tank at 0.297
to 0.343 V a side from -40 to 125 C at tt, 0.252 to 0.223 V at slow and 0.355
to 0.432 V at fast, while vtail moved only 0.80 to 0.86 V. The loop therefore
regulated, but to a set point that moved. At slow and 125 C the OTA was close
to the highest vtail it could drive, and amp_hi switched above that level, so
no flag could report the loss of regulation.

2. Cause
--------

The set point is the offset Voff between the replica base (vbd) and the
detector bases (dbias). It was made by a divider of rppd above dbias and rhigh
below it. rhigh falls by 2300 ppm/C and moves 25 % between the resistor
corners while rppd moves 10 %, so Voff rose by about 40 mV from -40 to 125 C
at tt and followed the resistor corner (a DC run of the block at trim 8 gave
171 to 211 mV at tt and 150 to 188 mV at slow).

The OTA had its PMOS input pair and its output on vdd. Its output could not
rise above the pair's common source less a saturation voltage, about 0.94 to
0.97 V at vdd 1.14 V with the tank at rest, and its gain collapsed near
0.9 V. At the same time the core's base bias sagged under the pair's base
current at slow and 125 C (see the note on the core base bias), so the tail
needed a higher vtail there.

3. Fix
------

The divider is now rppd throughout. Trim switches binary-weighted rppd
branches between dbias and vss with NMOS switches, each driven through an
inverter so that a high bit opens its branch and lowers the set point. Voff is
then vbd times a resistor ratio. vbd falls about 0.6 mV/C, which offsets most
of the rise of the peak detector's own offset (about V_T ln of the peak to
mean current) with temperature. A DC run of the block at trim 8 now gives 206
to 196 mV from -40 to 125 C at tt, and 198 to 188 mV at slow.

The detector and replica emitter loads are rppd instead of MOS mirrors (see
the note on amplitude-loop noise). The OTA is a symmetrical OTA: the PMOS
input pair and its tail run from vcc, and the output mirrors from vdd, so vtail
can reach vdd less a saturation voltage (1.06 V at slow and 125 C with the tank
at rest, against about 0.97 V before). The tail stays 60 um wide, and with the
stiffer base bias the loop regulates at slow and 125 C with vtail about 0.1 V
below that ceiling. amp_hi was moved up with a 40 kohm degeneration and
switches at 1.02 V at slow and 125 C, below the 1.06 V ceiling there.

The aac testbench prints the window. The table gives its figures at trim 8,
which the TRIM search of that time kept at every temperature, because it
stepped only on amp_lo and amp_hi and neither was ever set (schematic, aac
testbench, runs build/helpers/aac/runs/aac_tt2, aac_slow and aac_fast). The
search now reads amp_set, and the note on the trim decision gives the codes
it keeps and their amplitudes.

==========  ===================  ===================  ================  =========
corner      amplitude, -40 C,    vtail, -40 C,        ceiling, 125 C    settle
            nominal, 125 C       nominal, 125 C       less vtail
==========  ===================  ===================  ================  =========
tt          0.337, 0.320, 0.343  0.801, 0.778, 0.807  0.30 V            17.0 ns
slow        0.289, 0.314, 0.314  0.834, 0.902, 0.902  0.16 V            29.4 ns
fast        0.377, 0.377, 0.362  0.756, 0.756, 0.743  0.42 V            13.4 ns
==========  ===================  ===================  ================  =========

At the slow corner the nominal temperature is 125 C, and at the fast corner
-40 C. Over the three corners and both temperature ends the amplitude stays
within 0.289 to 0.377 V a side, the lowest at slow and -40 C. The aac block
draws 0.36, 0.27 and 0.47 mW at tt, slow and fast, from vcc, vdd and its ibias
current.

4. Flag thresholds
------------------

The aac testbench sweeps a forced vtail with the tank at rest (trim 8) and
prints the thresholds below (schematic, same runs).

==============  ======================  ======================
corner          amp_lo, -40/nom/125 C   amp_hi, -40/nom/125 C
==============  ======================  ======================
tt              0.61 / 0.62 / 0.64 V    0.99 / 1.01 / 1.08 V
slow            0.64 / 0.66 / 0.66 V    0.96 / 1.02 / 1.02 V
fast            0.59 / 0.59 / 0.63 V    1.03 / 1.03 / 1.15 V
==============  ======================  ======================

amp_hi stays below the ceiling everywhere, by 34 mV at tt, 38 mV at slow and
only 6 mV at fast and 125 C (1.154 V against 1.160 V), where the degenerated
sensor rises faster with temperature than the OTA's output limit.

The drift testbench at slow (schematic, run build/helpers/aac/runs/drift_slow)
gave 41.3 ppm/C with the loop active and 40.0 ppm/C with the tail frozen at its
27 C value, against 43.3 and 46.1 ppm/C before. It was not run at tt or fast
on these blocks.
