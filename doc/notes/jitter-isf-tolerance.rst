Time-step tolerance of the impulse sensitivity runs
===================================================

1. Design
---------

The jitter testbench finds the oscillator's impulse sensitivity from charge
kicks. Triangular current pulses 2 ps wide, each carrying 1 % of the tank's
q_max, are driven from tn into tp at phases spread over one cycle, five cycles
apart. The phase step of each kick is the shift of the tank's zero crossings
against an unkicked run from the same preset state. At 1 % of q_max the shift
is only about 100 fs.

2. Failure
----------

With ngspice's default tolerances the crossing times carry an error of a few
femtoseconds that changes with every kick, because each run takes its own time
steps after a kick. On a bare HBT LC oscillator at 16.08 GHz, used while the
vco block was being written, Gamma came out with an rms of 0.83, and the fits
from full and half-charge kicks differed by 6.6 % of that rms. Tighter
tolerances showed that the first figure was 17 % high.

3. Fix
------

Every transient of the testbench runs with reltol=1e-5. The table below gives
the figures of that oscillator at each setting.

=============================  ============  ====================
Setting                        Gamma rms     full against half
=============================  ============  ====================
default, 200 points a cycle    0.830         6.6 %
reltol=1e-5, 200 points        0.711         1.4 %
reltol=1e-5, 2 % kicks         0.711         2.6 %
reltol=1e-5, 100 points        0.712         1.3 %
=============================  ============  ====================

A tolerance of 3e-6 or 1e-6 stops the run at start-up with a time step too
small, so 1e-5 is kept. Since 100 points a cycle gave the same Gamma as 200
within 0.2 %, the kicked runs take 100 points a cycle, which halves their CPU
time.
