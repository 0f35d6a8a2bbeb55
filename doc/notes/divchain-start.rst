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

3. Fix
------

The deck sets no initial conditions. The loads of I and Q, the Q dummy and the
converter input are not symmetric, and the latches leave the balanced point
within the 1.5 ns before counting starts. The chain divides by exactly 32 at
14 and 16 GHz at tt without them.
