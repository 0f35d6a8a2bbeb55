Tuning testbench run time
=========================

1. Failure
----------

The tuning testbench on the final blocks did not finish within its 30-minute
limit at tt or at the fast corner. The sign-off runner stopped it after the
trim search and 30 bands at tt, and after 25 bands at the fast corner, so it
printed no figures and wrote no tuning curves.

2. Cause
--------

The testbench makes one oscillator run per band, 34 runs in all with the trim
search. An edge run (10.5 ns at 1.25 ps steps) takes about 50 s of one core
with the divq load in the deck, and a run over all five control voltages
about 2 min, so a corner needs 31 to 35 min. The step cannot be raised,
because trapezoidal integration at 50 points a cycle already lowers the
frequency by about (w h)^2/12, or 0.13 %.

3. Fix
------

The limit of the testbench in the sign-off configuration is now 60 minutes,
which covers a corner on one core. The runs are independent, so the testbench
could also spread them over the cores that the runner grants. The figures of
both stopped runs were read back from their raw files with the testbench's own
measurement functions, and the testbench has not yet been rerun to the end.
