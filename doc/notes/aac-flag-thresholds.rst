Range flag thresholds
=====================

1. Failure
----------

The first flags switched at vtail 0.45 V (amp_lo) and 0.62 V (amp_hi) at tt,
while the loop regulated vtail at 0.75 to 0.85 V. amp_hi was set in every run,
so the TRIM state could never have found a code with both flags low.

2. Cause
--------

Each flag is a starved NMOS whose gate is vtail, loaded by a 5 uA PMOS copy of
the loop's bias. The sensors were sized for a tail of 40 um before the tail
voltage had been simulated with the real tank loss, the varactor and the divq
load.

3. Fix
------

The sensors were resized to switch at about 0.62 V (amp_lo, 0.3/1 um) and
0.81 V (amp_hi, 0.15/1.2 um) at tt and 27 C, and the tail was widened to 60 um
so that vtail sits inside that window at the middle trim code. The long,
narrow amp_hi sensor runs at a large overdrive, so its threshold rises about
0.7 mV/C, close to the rise of vtail at a fixed trim code. amp_hi switches at
0.89 V or less at 125 C in every corner, below the highest vtail that the OTA
can drive with vdd at 1.14 V. The amp_lo threshold rises only about 0.2 mV/C.

The amp_hi sensor was later degenerated to bring that slope down to about
0.35 mV/C, as described in the note on trim codes carried across temperature.

The OTA was later rebuilt with its output mirrors on vdd, which moved the
highest vtail it can drive up to about 1.10 V at slow and 125 C. The amp_hi
degeneration is now 40 kohm, and the thresholds are given in the note on the
amplitude set point.

The TRIM state no longer reads the flags. It searches the code on amp_set,
which compares the tank amplitude with a flat target (see the note on the trim
decision), and amp_lo and amp_hi remain as alarms on vtail.
