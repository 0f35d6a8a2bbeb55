Start of the quad testbench
===========================

1. Design
---------

The quad testbench drives divq from a tank-like source, a parallel RLC per side
at 16 GHz with a Q of 10, fed by antiphase currents that give the tank
amplitude of the oscillator at the same corner and sample. divq carries its
loads: the 8 GHz div2, the 4 GHz div2 behind it with the cml2cmos input as
capacitors, both obuf stages with 60 fF per side, and the bias block. The
quadrature is read on the obuf outputs, and the run stops with an error when
either div2 does not divide.

2. Failure
----------

In the fixed-seed mismatch run of the quad testbench at the slow corner
(schematic, 20 samples), samples 8, 9 and 12 stopped because the 8 GHz div2
measured 4.43, 4.82 and 4.43 GHz in place of 4 GHz. The other 17 samples read
between 0.24 and 2.97 deg. The testbench then started from an operating point
with the divq outputs held 0.3 V apart and timed the run from 2.0 to 3.5 ns.

3. Cause
--------

Sample 8 was run again to 10 ns. The 8 GHz div2 made extra toggles until
4.9 ns and divided cleanly from 5.1 to 10 ns. Started with the divq outputs
level, it made extra toggles until 5.3 ns and divided cleanly from 5.5 to
10 ns. The cause lies in the start of the testbench, as follows.

* The 0.3 V held between the divq outputs charged the div2 coupling caps
  unevenly, which left 0.2 V between the div2 clock gates at the start. That
  offset decays with about 0.8 ns.
* As the tank rings up, the nonlinear gate charge of the clock pairs lifts the
  clock common mode (vcm) of each div2 and of the Q dummy by 15 to 20 mV. It
  bleeds back through the replica with a time constant of several ns.

In the runs of sample 8, every extra toggle fell while the div2 clock common
mode was more than about 4 mV above its settled value of 1.013 V. The
quadrature read in the old window also depended on when it was taken (sample 1
gave 0.53 deg from 1.0 to 2.5 ns and 0.92 deg from 2.0 to 3.5 ns).

Note that this sample of the 8 GHz div2 has little margin at the slow corner.
A few millivolts of clock common mode decide whether it divides, as in the note
on extra crossings of the 4 GHz div2 under mismatch.

The Q dummy in divq, a copy of div2 clocked by Q, was not checked. With the
start below, it divides in 19 of the 20 samples. In sample 16 it runs free at
5.3 GHz (periods of 150 to 225 ps) to the end of a 4.3 ns run, while the 8 GHz
div2 on I divides, and the quadrature wanders between 0.79 and 0.96 deg. The
old testbench read 0.96 deg for that sample with the dummy equally free. That
failure lies in the circuit. The clock of the dummy swings 0.22 V peak-to-peak
between its gates, because divq gives only 0.29 V peak-to-peak between its
outputs at 8 GHz at the slow corner.

4. Fix
------

The divq outputs start level. The vcm nodes of both div2 stages and of the Q
dummy start short of their operating point, so that they sit at it once the
tank has rung up. The start values come from two runs of 0.8 ns at 1.25 ps
steps. The first starts at rest and shows the rise over 0.5 to 0.8 ns. The
second starts short of rest by that rise, and the secant through the two sets
the start value. The divq common mode settles within 1 ns and keeps its
operating point.

The quadrature is then timed from 0.8 to 1.8 ns at 0.5 ps steps. The phase over
each half of the window must agree within 0.05 deg, or the run fails. Each
half spans one 2 GHz period, because the load pattern of the two div2 stages
repeats at that rate and a part of it biases the phase by up to 0.05 deg. At
1 ps steps the phase of sample 8 still moved by 0.1 deg a ns, so the step
stays at 0.5 ps.

The testbench now also checks that the Q dummy divides by 2 when the netlist
holds its output nodes. When the phase still moves or a divider miscounts, the
run is made again to 2.8 ns and timed from 1.8 ns, and a second failure stops
the testbench.

The tank amplitude now comes from a 3.3 ns oscillator run timed over its last
0.6 ns. When the amplitude over the two halves of that window differs by more
than 0.5 %, the full 7.5 ns run is made.

5. Results
----------

The table below compares the fixed-seed mismatch runs of the quad testbench
at the slow corner (schematic, 20 samples, signoff sim) before and after this
change.

=============================  ==================  ==================
Figure                         before              after
=============================  ==================  ==================
samples measured               17 of 20            19 of 20
samples stopped                8, 9, 12 (div2)     16 (Q dummy)
worst quadrature error         2.97 deg (6)        2.95 deg (6)
samples above 2.0 deg          3, 6, 17            3, 6, 17
sigma of the phase             not summarised      1.19 deg
mean CPU time a sample         72 s                46 s
=============================  ==================  ==================

Samples that moved by more than 0.1 deg were 1 (0.92 to 1.11 deg), 2 (0.43 to
0.02 deg) and 19 (0.96 to 0.62 deg). In sample 19 the Q dummy divided only
after about 1 ns, so the second run was used. In sample 2 the Q dummy divides
from the new start, but from the old start it toggled every 134 to 249 ps to
the end of an 8 ns run, and the quadrature error wandered between 0 and 0.95
deg. Which state the dummy takes depends on the start in that sample, which
adds to the evidence that the dummy lacks clock swing at slow. Sample 6 gave
2.93 deg from 5 to 8 ns in a run of the old start to 8 ns, against 2.95 deg now
and 2.97 deg before. Sample 8 gave 0.27 deg from 8.5 to 10 ns of the old start,
still falling slowly, against 0.24 deg now.

6. Proposed circuit change
--------------------------

The divq load resistors (xrl_mp, xrl_mn, xrl_sp, xrl_sn) would go from 150 to
about 180 ohm (rppd w=6u l=3.9u), which raises the 8 GHz swing by about a
fifth. In a run of sample 16 at slow with that change alone, the divq output
swing rose from 0.29 to 0.34 V peak-to-peak, the dummy clock from 0.22 to
0.26 V, the dummy divided by 2 from the start, and the quadrature error
settled at 0.07 deg. The change raises the base-collector forward bias of the
divq latches and the tank load, so it still needs the divchain stress rows at
every corner and the 20-sample quadrature run before it is made.

The change was made. The note on the clock swing of the divq Q dummy gives
the runs with it.

7. Run time
-----------

The fixed-seed mismatch runs of the quad testbench at the slow corner (design
run of cb473a8, signoff sim, two cores, 20 samples, divq, div2, obuf and bias
extracted) took the CPU time below. The testbench was not changed.

=============================  ===============  ===============
Figure                         dolac.toml       divq.toml
=============================  ===============  ===============
CPU seconds, 20 samples        582              406
CPU seconds a sample           26.5 to 46.5     17.6 to 37.2
samples run again to 2.8 ns    1                2
worst quadrature error         1.350 deg (6)    1.352 deg (6)
=============================  ===============  ===============

A sample of the dolac run takes about 10 s for the 3.3 ns oscillator run,
3 to 4 s for each of the two common-mode preset runs and 11 to 12 s for the
timed run. The divq run drives the tank at 0.28 V and makes no oscillator
run. A sample whose window still moves makes the timed run again from rest
to 2.8 ns, which adds about 17 s.
