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

Not yet made. The amp_hi sensor must follow vtail more closely: a wider sensor
at a lower overdrive, or the same sensor as amp_lo fed from a PTAT share of the
loop's bias current, brings its slope towards 0.35 mV/C. The window must then
stay at least 0.06 V wide at every corner, so that some code lands inside it.
