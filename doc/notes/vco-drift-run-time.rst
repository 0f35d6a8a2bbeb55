Drift testbench run time
========================

1. Failure
----------

The drift testbench took 15.8, 15.6 and 16.4 CPU minutes at tt, slow and fast
in the sign-off run of 33613af (schematic). It is the longest oscillator
testbench of CI.

2. Cause
--------

The testbench makes about 20 oscillator runs of 7.5 ns a corner: the TRIM
search at 27 C, the active loop at seven temperatures, where a run whose vtail
still moves more than 3 mV over the timed 1.8 ns is repeated from where it
ended, and the frozen tail at the same seven temperatures. At tt five of the
seven active points needed the second run. Every run took the 1.25 ps
largest step of the other oscillator testbenches.

The specification asks for at least seven temperatures with the loop active,
and the frozen figure is the same measurement, so neither set can be cut.

3. Fix
------

The active and frozen runs now take a largest step of 2.5 ps (25 points a
cycle), while the TRIM search keeps 1.25 ps so that the code is the one the
other testbenches find. Trapezoidal integration then reads every frequency
about 0.4 % low. A run at tt (band 16, vctrl 0.6 V, trim 8, 27 C, schematic,
scratch deck) read 16.002 GHz at 2.5 ps and 16.070 GHz at 1.25 ps at the same
time, with the amplitude 3 mV higher. The drift is the spread of frequencies
within 0.5 % of each other over f(27 C), so the common error cancels and the
part that follows the frequency is below 0.3 ppm/C.

The table compares the testbench with the sign-off run of 33613af
(schematic, signoff sim, with other simulations sharing the machine).

==================  ===============  ===============  ===============  ===============
figure              sign-off, tt     2.5 ps, tt       sign-off, slow   2.5 ps, slow
==================  ===============  ===============  ===============  ===============
ppm_per_c           25.0             25.4             41.3             41.3
frozen_ppm_per_c    28.8             29.0             40.0             40.9
f_27c_ghz           not read         16.003           not read         15.440
CPU minutes         15.8             9.9              15.6             8.4
==================  ===============  ===============  ===============  ===============

The changes of 0.4 and 0.9 ppm/C are 1.0 and 2.3 MHz of spread over the
range. The runs time the frequency 5.7 to 7.5 ns after the start-up kick, on
the tail of the compensation varactor's bias node (about 40 ns), so a few MHz
is the scatter of the method. The frozen run at 27 C read 35 MHz above the
active run at the same vtail (tt).

The testbench still takes more than the 5 CPU minutes a corner that CI
needs. The frequencies printed by this testbench are not to be compared
with those of the tuning testbench, which keeps the 1.25 ps step.
