Cycle count of the divchain testbench
=====================================

1. Design
---------

The divchain testbench counts the input cycles between successive rising
edges of the 500 MHz output, from 1.5 ns after the start to the end of a run
of three and a half output periods. The chain divides by 32 when every
output period lasts 32 input periods.

2. Failure
----------

The first check required every single count to be 32. After div2 moved to
0.5 mA latches with 740 ohm loads, the tt run at 18 GHz counted 31 and then
32 cycles, although every stage showed a steady period (divq 111.1 ps, both
div2 stages 222 and 444 ps, the output 1773 to 1777 ps). The chain delay was still
drifting by about 4 ps per output period while the clock biases settled, and
one output edge lay that close to an input crossing. The search then read an
fmax of 17.8 GHz at tt.

3. Fix
------

Each output period, measured in input periods, must lie within half an input
period of 32. A lost or extra toggle in any stage moves a period by a whole
input period, and drift of a few picoseconds does not. Requiring only the
total count to be exact was tried first and failed in the same tt run,
because the drift over two output periods also put an edge on an input
crossing.
