Loop filter against the spread of Icp Kvco
==========================================

1. Design
---------

The filter is R1 (16 kohm rppd) in series with C1 (12.5 pF cap_cmim) from
vctrl to vss, with C2 (0.2 pF cap_cmim) across. The varactors and the pump add
0.22 to 0.4 pF of their own at vctrl, so the node totals 0.42 to 0.6 pF. The
open-loop gain is Icp Z(s) Kvco / (N s) exp(-s Td), with N = 32 and a loop
delay Td of 1.3 ns, and the specification asks for a bandwidth of 3 to 8 MHz
and at least 55 deg of phase margin at every operating point of the
temperature ramps.

2. Failure
----------

With C1 at 7.5 pF and C2 at 0.33 pF (0.63 pF on the node) the phase margin
only passes 55 deg over a narrow range of Icp Kvco, and the delay takes about
2 deg more at 5 MHz. Over the ramps the old pump reference gave Icp from about
50 to 200 uA (``bias-pump-current``) and band 16 alone gave Kvco from 347 to
922 MHz/V over the corners and 0.35 to 0.85 V. The arithmetic gave 1.6 MHz and
45 deg at 50 uA and 350 MHz/V, and 11.6 MHz and 44 deg at 200 uA and
950 MHz/V.

3. Cause
--------

The zero at 1/(R1 C1) and the pole at 1/(R1 C1 C2/(C1 + C2)) are a ratio of
about 13 apart, which caps the phase margin near 59 deg before the delay. The
bandwidth window of 3 to 8 MHz is a ratio of 2.7, so Icp Kvco may spread by
little more than that at every operating point together.

4. Fix
------

Icp is now a bandgap current whose spread across the resistor corners is
cancelled by R1 (``bias-pump-current``, ``cp-mirror-temperature``). C1 goes to
12.5 pF and C2 to 0.2 pF, which puts the pole 22 to 31 times above the zero.
With the smaller C2 the ref_spur figure moves from -59.7 dBc (sign-off run of
the earlier pump) to -57.4 dBc at tt and -58.1 dBc at slow (spur bench,
schematic).

The arithmetic was run with the pump currents of the DC sweep at both
temperature ends of each process (scratch, schematic), the pump's capacitance
at vctrl from the spur bench at tt (95 to 116 fF), Kvco of band 16 at
0.35, 0.6 and 0.85 V from the last sign-off run of the tuning bench, scaled by
the cube of frequency to the 15.6 and 16.4 GHz targets, and R1, C1 and C2 at
the corner's resistor and capacitor corner. The table gives the least and
largest bandwidth and the least phase margin over those points.

==================================  ==========  ==========  ==========
filter and pump                     BW min      BW max      PM min
==================================  ==========  ==========  ==========
R1 16k, C1 7.5 pF, C2 0.33 pF       2.90 MHz    7.54 MHz    52.6 deg
R1 16k, C1 12.5 pF, C2 0.33 pF      2.88 MHz    7.64 MHz    56.0 deg
R1 16k, C1 12.5 pF, C2 0.2 pF       2.93 MHz    7.88 MHz    59.6 deg
==================================  ==========  ==========  ==========

The phase margin row is then met with about 4.6 deg to spare. The bandwidth
spans a ratio of 2.69 against the 2.67 of the window, so the least bandwidth
(slow corner, vctrl 0.35 V, 15.6 GHz target) stays about 2 % short of 3 MHz.
That is the spread of Kvco over 0.35 to 0.85 V (1.6 to 1.9 within band 16)
and over the targets (about 1.16), and only a flatter Kvco closes it. Note
that the spur bench's charge-per-skew Icp at vctrl 0.85 V reads 105 uA at tt
against 118 uA of DC current, which the model must take from the bench and
not from the DC figure. The model's loop rows have not been run with this
filter.
