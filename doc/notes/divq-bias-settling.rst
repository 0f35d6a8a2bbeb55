Settling of the clock bias in divq and div2
===========================================

1. Design
---------

Every clock input is AC-coupled by cap_cmim and biased through rppd resistors
from a common-mode node. The gate bias settles to the average of the large
clock waveform with the time constant of the bias resistor and the coupling
and gate capacitance.

2. Failure
----------

With 10 kohm bias resistors the time constant was 0.8 ns in divq and 2 ns in
div2 and its Q dummy. The two settle from different starting states, so the
quad testbench read 0.44 deg of quadrature error at tt in a window from 1.5 to
3 ns. The same deck measured from 3.5 to 5 ns gave 0.05 deg.

3. Fix
------

The bias resistors are now 5 kohm in divq and 3.3 kohm in div2 and the dummy,
which costs less than 2 % of clock swing at 4 GHz. The testbench measures from
2 to 3.5 ns, where it reads 0.005 deg at tt.
