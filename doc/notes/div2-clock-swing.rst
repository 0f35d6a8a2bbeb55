Clock swing of div2 at 4 GHz
============================

1. Design
---------

One div2 netlist serves both stages of the feedback chain, clocked at 8 and
4 GHz. Each latch draws 0.75 mA, so the pair of stages takes 3 mA. The clock
is AC-coupled from the previous CML stage, which swings about 0.3 V per side.

2. Failure
----------

With 8 um clock pairs and 37 fF coupling capacitors the gates saw only 0.15 V
peak-to-peak, and the second stage ran free near 10 GHz instead of dividing its
4 GHz clock at tt. A latch divider needs its full clock swing well below its
self-oscillation frequency, and that is where the 4 GHz stage works.

After the clock pairs were widened, the slow corner failed in the same way:
the 390 ohm loads gave only 0.21 V per side at 125 C, and the second stage ran
free near 6 GHz.

3. Fix
------

The clock pairs are 16 um wide and the coupling capacitors 154 fF, which pass
0.75 of the swing. The loads are 490 ohm, for 0.35 V per side at tt and a
base-collector forward bias of at most 0.35 V. Both stages divide at every
corner in the quad testbench. The Q dummy in divq carries the same sizes.
