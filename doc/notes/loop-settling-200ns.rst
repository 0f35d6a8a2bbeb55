Step in the settling run's phase error near 200 ns
===================================================

1. Design
---------

The settling run of ``benches/pll.py loop`` closes the transistor bias, pfd,
cp and lpf around the fitted oscillator and divider stand-in, with the
reference 200 ps late, for 1.5 us. Its phase error is compared edge for edge
with the edge model's (row step_agreement).

2. Failure
----------

In the loop bench at tt (``signoff sim``, schematic, blocks of 225e36b) the
transistor loop's phase error stayed near 35 to 40 ps from 60 to 170 ns and
then fell from 33.9 to 16.8 ps between 160 and 197 ns, most of it (25 to
17 ps) within about 12 ns. After that it stayed at 17 to 18.7 ps up to 600 ns
and ended at 15.4 ps. No linear loop does this, and the edge model did not.

3. Cause
--------

The step is numerical. The run's transient had a maximum step of 50 ps, and
the pfd's reset ramp, timed by rhigh into the gates of its reset inverter,
was resolved by steps of that order. A scratch run of the same deck for
300 ns with every pfd and pump node saved gave the reset delay (the fall of
node both to the rise of rst) as either about 104 or about 110 ps from one
cycle to the next, and the pattern of the two values changed near 185 ns. The
pulse widths followed, so the pump charge of a cycle at a given phase error
changed by up to 2 fC (about 20 ps of error) for some tens of ns, as an estimate
of each cycle's charge from the filter nodes shows.

Three scratch runs of 300 ns at tt isolate the cause.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - phase error at 160, 200, 280 ns (ps)
     - reset delay (ps)
   * - as the bench ran it, 50 ps maximum step
     - 33.9, 17.0, 18.0
     - 104 or 110
   * - idle node forced to the 5 ns mean of vctrl (diagnostic)
     - 33.0, 18.8, 18.0
     - not read
   * - 5 ps maximum step
     - 26.5, 20.7, 13.7
     - 103.0 at every edge

With the idle node forced, the step is still there, so the idle follower's lag
is not its cause. With a 5 ps maximum step the error falls smoothly and the
reset delay no longer moves.

4. Fix
------

The settling run now takes steps of 10 ps at most (SETTLE_STEP in
``benches/pll.py``). At 10 ps the scratch run of 300 ns stays within 0.9 ps
of the 5 ps run at 140 to 260 ns, while 20 ps is still 2 to 3 ps off. The
model's pulse runs and the detector run already took 5 ps steps.

The loop bench at tt with the fix (``signoff sim``, schematic, benches of
3afbfe3, pump of a1c52ae) gives the figures below beside the run of 225e36b.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 225e36b
     - now
   * - settle_ns
     - 187.6
     - 385.8
   * - phase_offset_ps, transistors
     - 15.4
     - 3.1
   * - model_offset_ps, edge model
     - 8.8
     - 3.2
   * - step_mismatch_pct
     - 25.0
     - 9.6
   * - CPU of the settling run, s
     - 160.5
     - 380.0

The transistor loop now settles smoothly to the zero-charge skew that the
model measures (``model-pump-node``), and settle_ns is longer because the
earlier run's step ended its tail early. The rms difference of the two
trajectories is 5.1 ps over the first 100 ns, 5.3 ps from 100 to 300 ns and
0.8 ps after that. The settling run takes 2.4 times the CPU time of the run
with 50 ps steps.
