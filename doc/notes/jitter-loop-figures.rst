Loop figures of the jitter estimate
===================================

1. Design
---------

The jitter testbench shapes each noise source by the loop's transfers, which
follow from the pump current, the filter, Kvco, N = 32 and the loop delay.
Every one of these is now taken from the transistor blocks at the corner, in
the same run of the testbench, as the table below lists.

================  ===================================================================
Figure            Source in the jitter testbench
================  ===================================================================
Icp               mean of the up and down currents of two pumps with their own bias
                  blocks, at vctrl 0.6 V (operating point)
R1, C1, C2        fit to the admittance at vctrl of the filter, the idle pump and the
                  band 16 varactors, 1 kHz to 20 MHz (AC run)
Kvco              oscillator at band 16, vctrl 0.55 and 0.65 V (transient)
loop delay        chain delay plus phase-detector delay
chain delay       sum of the stage latencies from the tank to fb, in the divider chain
                  run that also gives the edge jitter
detector delay    reference edge to the pump's up switch gate, pfd and pump in lock
================  ===================================================================

2. Failure
----------

The loop arithmetic used a pump current of 100 uA, a loop delay of 1.3 ns and
the drawn R1, C1 and C2, with only the control node's own capacitance
measured. None of these followed the blocks. With the bandgap pump reference
now in the bias block, the pump delivers 117.0 uA at tt, the filter has a
12.5 pF C1, and the chain and phase detector together delay the loop by
739 ps.

3. Fix
------

The testbench measures the figures of the table and prints each of them with
the loop bandwidth and phase margin that result. The R1 C1 C2 fit must match
the measured admittance within 10 % up to 20 MHz, about three times the loop
bandwidth, and the testbench stops otherwise. Above that the varactors' gate
resistors add a real part that the three-element model lacks, but the loop
gain there is below 0.1.

The table below compares two runs of the jitter testbench at tt on the
schematic. The first used the constants with the blocks of the last sign-off
run. The second measured every figure, with the blocks as they then stood
(bandgap pump reference in bias, larger C1, emitter followers in div2 and
divq, a new amplitude loop OTA), so the two differ by more than the loop
figures.

=========================  ============  ============
Figure                     constants     measured
=========================  ============  ============
Icp                        100 uA        117.0 uA
R1                         16 kohm       15.64 kohm
C1                         7.5 pF        12.55 pF
C2 with the node           0.642 pF      0.561 pF
Kvco                       813 MHz/V     894 MHz/V
loop delay                 1300 ps       739 ps
chain delay                              563 ps
detector delay                           176 ps
loop bandwidth             5.78 MHz      7.31 MHz
phase margin               55.4 deg      60.6 deg
rms jitter (estimate)      0.66 ps       0.43 ps
=========================  ============  ============

The fit of the second run matched the admittance within 5.8 %.
