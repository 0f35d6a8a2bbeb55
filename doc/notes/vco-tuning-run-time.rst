Tuning testbench run time
=========================

1. Failure
----------

The tuning testbench took 24 to 39 CPU minutes a corner on one core, and the
first runs on the final blocks did not finish within the 30-minute limit they
then had. It made one oscillator run a band (34 runs with the trim search),
each started from rest with only vtail and vctrl preset. An edge run of
10.5 ns took about 50 s and a run over all five control voltages about 2 min.
The time step cannot be raised, because trapezoidal integration at 50 points a
cycle already lowers the frequency by about (w h)^2/12, or 0.13 %.

2. Cause
--------

Most of each run was spent waiting for the start-up transient, and that wait
was still too short (see the note on settling of the tuning runs). The runs
were independent but ran one after the other.

3. Fix
------

Every run now starts from a preset state near its settled one, is timed over
0.3 ns (about five cycles) after 1 ns, and the runs are spread over four worker
processes (dolac.spice.pool, one folder a job). The table lists the runs of
one corner.

==============================  ====  ============================================
Runs                            Count Length
==============================  ====  ============================================
trim search (band 16, 0.6 V)    1-4   7.5 ns each, as in the other testbenches
anchors                         9     1.9 ns, three 0.3 ns windows extrapolated
edges, bands 2k and 2k+1        32    1.3 ns, then bit 0 flipped and 0.5 ns more
Kvco bands at 0.35, 0.6, 0.85   15    1.3 ns
vctrl capacitance (band 16)     1     five steps of 1.2 ns through 1 kohm
==============================  ====  ============================================

Bands that differ in bit 0 share a run. The other bank switches take 1 to 2 ns
to settle after a change because their bottom plates bleed through 10 kohm, so
a band sweep across them reads up to 200 MHz low. Flipping bit 0 alone moved
the second band by less than 4 MHz in runs of bands 16 to 24 at vctrl 0.2 V.

A run whose vctrl strays more than 20 mV from its source over a timed window
is run again from the loop nodes alone, and then started at 0.2 V and stepped
to its control voltage. At slow (125 C) every start at 0.35 V strays, because
vctrl falls to between -0.2 and -1.5 V on the first time step and takes
nanoseconds to return. Starts at 0.2 V show the same first step and recover
within 1 ns.

The row definitions are unchanged: every band is measured at vctrl 0.2 and
1.0 V, Kvco at 0.35, 0.6 and 0.85 V comes from a parabola through the nearest
three of the five control voltages of bands 0, 8, 16, 24 and 31, and the stress
figures are the peaks over the timed windows of every run. The testbench prints
the same figures as before.

4. Run time
-----------

The run times below are from signoff sim of the tuning testbench on the
schematic while other simulations loaded the machine (load average 10 to 16
on 8 cores), which lengthens both CPU and wall time. The blocks changed
between the runs.

======  ==========  =========
Corner  CPU         Wall
======  ==========  =========
tt      13.4 min    9.3 min
slow    17.1 min    9.2 min
fast    12.7 min    about 9 min
======  ==========  =========

One oscillator run costs about 1.1 s to start and 4.4 s of CPU a simulated ns
on an idle core, which puts a corner at about 9 CPU minutes and, with four
workers, about 3 minutes of wall time when the trim search ends at its first
code. The target of 8 CPU minutes a corner is not met. At slow the five
Kvco runs at 0.35 V each take three attempts, which adds about 4 CPU minutes.

5. Floor of the present scheme
------------------------------

The specification measures band_low, band_high and band_overlap on every one
of the 32 bands at vctrl 0.2 and 1.0 V, so the 32 edge runs stay. They hold
57.6 ns of simulated time. The aac testbench at tt (schematic, signoff sim,
other simulations sharing the machine) took 6.4 CPU s a simulated ns over
its oscillator runs, which puts the edge runs alone at about 6 CPU minutes,
the whole of the CI target of 6 minutes a corner. The testbench was therefore
left unchanged.

Two steps that the runs of other testbenches showed were not taken here.

* A 2.5 ps step reads the frequency about 0.4 % low and the amplitude about
  1 % high (tt, band 16, 0.6 V, scratch deck). The band edges are absolute
  frequencies, and a peak sampled 25 times a cycle can read up to 0.8 % of
  the swing low, which the stress rows of this testbench can't accept.
* Stepping vctrl from 0.2 to 1.0 V inside one run raised the varactor peak of
  the stress testbench from 1.262 to 1.429 V at tt and 125 C, because the
  tank's swing overshoots while the amplitude loop follows the step.
