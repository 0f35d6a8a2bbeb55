Start-up of the divchain testbench
==================================

1. Design
---------

The divchain testbench drives divq through its own coupling capacitors from a
differential sine of 0.3 V peak per side around vcc. Each side has a 176 ohm
source resistance, the loss resistance of the tank at 16 GHz. The chain runs
divq, both div2 stages, cml2cmos and tspc4, with the Q dummy, both obuf stages
with 60 fF per side, and the pfd input and the logic's tspc4 on the output.
A run passes when exactly 32 input cycles lie between every pair of output
edges after 1.5 ns.

2. Failure
----------

The first deck set initial conditions on the outputs of divq and both div2
stages to move the latches off their balanced operating point. After divq was
revised, the operating point with those conditions no longer converged
(timestep too small in the divq latch) at tt.

Without initial conditions, the operating point failed at the fast corner
once cml2cmos drew more current. The first Newton step from zero drove the
self-heating node of a divq HBT to NaN, and gmin stepping, source stepping and
the transient operating point all started from that NaN. A nodeset of every
CML output near its level cured the fast corner but made tt and slow fail in
the same way.

3. Fix
------

The deck sets no initial conditions. The loads of I and Q, the Q dummy and the
converter input are not symmetric, and the latches leave the balanced point
within the 1.5 ns before counting starts.

Each run starts the operating point from zero. If that fails, the run is
repeated with a nodeset of every CML output at vcc - 0.1 V. Both outputs of
each latch get the same value, so the search still finds the balanced point.
A run that fails both ways stops the testbench.
