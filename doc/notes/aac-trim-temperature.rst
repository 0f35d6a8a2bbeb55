Trim code carried across temperature
====================================

1. Failure
----------

The aac testbench at tt ran the TRIM state's binary search at both ends of the
temperature range and then kept the code at the other end. The code found at
-40 C (12) still regulated at 125 C, with vtail at 0.79 V and both flags low.
The code found at 125 C (8) raised amp_hi at -40 C, with vtail at 0.785 V
against a threshold of about 0.775 V. The loop itself still regulated, at
0.275 V per side, but the logic would read it as out of range.

2. Cause
--------

At a fixed code vtail rises about 0.33 mV/C (0.785 V at -40 C, 0.840 V at
125 C), while the amp_hi threshold rises about 0.7 mV/C (0.775 V to 0.89 V).
A code accepted near the top of the window when hot lands above the cold
threshold.

3. Fix
------

The amp_hi sensor is now a 0.2/1 um NMOS over a 22 kohm rppd in its source,
still loaded by the 5 uA PMOS copy. The degeneration lowers the overdrive at
which it switches, so its threshold rises about 0.4 mV/C, close to vtail at a
fixed code. The threshold was also raised by about 60 mV, because in the
oscillator runs at the slow corner the flag switches up to 40 mV below its DC
threshold. A DC sweep of the flags with vtail forced
(schematic, scratch deck) gave the thresholds below.

=========  =================  =================  =================
corner     -40 C              27 C               125 C
=========  =================  =================  =================
tt         0.855 V            0.874 V            0.923 V
slow       0.889 V            0.906 V            0.949 V
fast       0.825 V            0.847 V            0.902 V
=========  =================  =================  =================

The old sensor read 0.775, 0.811 and 0.889 V at tt. amp_lo is unchanged
(0.612 to 0.644 V at tt).

The aac testbench on the final blocks gave the results below (schematic).

=====================  ==========  ==========
figure                 tt          slow
=====================  ==========  ==========
trim_cold, trim_hot    8, 8        8, 8
vtail at -40 C         0.796 V     0.832 V
vtail at 125 C         0.859 V     0.892 V
case1_cold_to_hot_ok   1           1
case1_hot_to_cold_ok   1           1
=====================  ==========  ==========

The testbench was not run at the fast corner. Note that at tt no code from 0
to 15 sets amp_hi at 27 C (vtail 0.859 V at code 0), so the flag now trips
only when the tank needs more tail current than trim 0 asks for. An earlier
sensor with 13 kohm kept the tt threshold at 0.802 V, but left no code clear
at -40 C at the slow corner.

The figures above belong to the earlier loop, whose set point moved with
temperature. The note on the amplitude set point gives the trim codes and vtail
at both ends for the present blocks.

The search described above stepped on amp_lo and amp_hi. It has been replaced
by a successive approximation on amp_set, and the rows trim_cold_to_hot and
trim_hot_to_cold now carry the codes that it keeps at -40 and 125 C across,
as given in the note on the trim decision.
