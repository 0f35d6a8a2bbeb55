Band step at the bank's top bit
===============================

1. Failure
----------

The tuning testbench (tt, trim 8) measured band steps of 54 to 85 MHz except
between bands 15 and 16, where the step was 113 MHz (114 MHz slow, 120 MHz
fast). The overlap stayed above 70 % at every corner, so no binding row was
missed, but the band search sees a gap twice as wide at mid band.

2. Cause
--------

Each bit is a pair of cap_cmim with a switch between them, scaled by area and
switch width from bit 0. The off state leaves the switch's junction capacitance
in series with the pair. That share is not the same for every bit, so the top
bit switches about half an LSB more than 16 LSB.

3. Fix
------

The top bit's capacitors were reduced from 8.44 to 8.31 um sides (3 % in
area). The step is read again by the tuning testbench at tt.
