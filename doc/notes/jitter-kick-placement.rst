Placement of the impulse sensitivity kicks
==========================================

1. Design
---------

The jitter testbench kicks the tank 20 times, each kick 5.05 cycles after the
last, so that the kicks fall 0.05 cycle apart in phase and cover one cycle.
An unkicked run from the same preset state gives the tank's rising zero
crossings, the reference for the phase steps and the phase of each kick.

2. Failure
----------

The kicks were first timed from 16 GHz, and the unkicked run was expected to
hold 20 x 5.05 rising crossings. At the slow corner band 16 runs at 15.37 GHz
at vctrl 0.6 V, the run held 99 crossings, and the testbench stopped with "the
tank does not oscillate" although the tank swung 0.22 V a side. Timing the
kicks from the mean period of the unkicked run cured that, but at the fast
corner the frequency still moved within the run (16.73 GHz after 3 ns,
16.49 GHz in the middle, 16.71 GHz at the end), so the evenly timed kicks
bunched between 0.15 and 0.97 cycle, and the Fourier fit refused them for a
gap in phase.

3. Fix
------

The unkicked run now lasts long enough for every kick at a period 10 % longer
than 16 GHz gives, and it must oscillate within 10 % of 16 GHz. Each kick is
then placed on that run's own crossings, at 0.5 + 5.05 k cycles after the
first crossing past 3 ns, so the kicks fall exactly 0.05 cycle apart however
the frequency drifts. The unkicked run no longer carries zero-charge pulses at
the kick instants, since those instants are only known after it.
