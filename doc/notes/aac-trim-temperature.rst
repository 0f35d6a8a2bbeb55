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

The amp_hi sensor is now a 0.2/1 um NMOS over a 13 kohm rppd in its source,
still loaded by the 5 uA PMOS copy. The degeneration lowers the overdrive at
which it switches, so its threshold rises about as fast as vtail does. A DC
sweep of the flags with vtail forced (schematic, scratch deck) gave the
thresholds below.

=========  =================  =================  =================
corner     -40 C              27 C               125 C
=========  =================  =================  =================
tt         0.783 V            0.802 V            0.846 V
slow       0.824 V            0.839 V            0.878 V
fast       0.747 V            0.769 V            0.820 V
=========  =================  =================  =================

The old sensor read 0.775, 0.811 and 0.889 V at tt. amp_lo is unchanged
(0.612 to 0.644 V at tt), so the window stays at least 0.17 V wide.

RESULTS_PLACEHOLDER
