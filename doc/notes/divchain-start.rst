Start-up of the divchain testbench
==================================

1. Design
---------

The divchain testbench drives divq through its own coupling capacitors from a
differential sine around vcc. Each side has a 176 ohm source resistance, the
loss resistance of the tank at 16 GHz. The chain runs divq, both div2 stages,
cml2cmos and tspc4, with the Q dummy, both obuf stages with 60 fF per side,
and the pfd input and the logic's tspc4 on the output. vb_cml comes from the
bias block. A run passes when every fb period after 1.5 ns lasts 32 input
periods.

Each run of the testbench first runs the oscillator (band 16, vctrl 0.6 V,
trim 8) at the same corner and temperature, and drives the chain at 16 GHz at
the tank amplitude it measures. The drive is raised by the divider of the
source resistance and the 20 fF divq input, so that the tank node carries
that amplitude. The fmax row is searched at 0.3 V peak per side, open
circuit, as the specification defines it, and a second search gives fmax at
0.22 V a side on the tank node, the lowest amplitude of the amplitude loop's
window.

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

The deck sets no initial conditions on the CML stages. The loads of I and Q,
the Q dummy and the converter input are not symmetric, and the latches leave
the balanced point within the 1.5 ns before counting starts.

Each run starts the operating point from zero, with the tspc4 clock and
outputs held low while it is solved, because their stages keep their state on
floating nodes. If that fails, the run is repeated with a nodeset of every CML
latch output at vcc - 0.1 V. Both outputs of each latch get the same value,
so the search still finds the balanced point. A run that fails both ways stops
the testbench.
