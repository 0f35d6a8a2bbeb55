Start of the divider chain in the jitter testbench
==================================================

1. Design
---------

The jitter testbench reads the added jitter of each divider stage from .noise
at one of its output edges, held at the state of a transient. That transient
drives divq from a tank-like source at 16 GHz, with obuf, both div2 stages,
cml2cmos and two tspc4 stages loaded as in the top level. vb_cml comes from the
bias block, and the source is set so that the tank swings the peak that the
oscillator shows earlier in the same run, within 5 %. The same transient gives
the chain delay of the loop.

2. Failure
----------

With every stage in one deck, the operating point at full supplies did not
converge once the tspc4 stages were added, and the run stopped with a time
step too small in divq. Ramping the supplies from zero let the run start, but
the bias block's vb_cml was then still rising (0.42 V after 8 ns at tt,
against 0.73 V settled), because the mirror charges the decoupling capacitor
and every CML tail gate from 100 uA. The CML stages had no swing, so the edges
that were held were small crossings of a stopped chain, and the testbench
printed edge jitter of 0.12 ns to 8 us.

A bench copy of the reference diode at an ideal 100 uA then stood in for the
bias block, and the drive was fixed by the testbench rather than by the
oscillator. The chain was therefore never run with the bias it gets on the
chip.

With the bias block back in the deck, two ways of starting were tried. At
full supplies, with the clock and output of the feedback tspc4 set to zero by
.ic as the whole-deck testbench does, the chain started at tt with vb_cml at
0.733 V. At the fast corner the operating point sent an HBT self-heating node
to NaN, gmin and source stepping failed, and the transient operating point ran
for over 12 CPU minutes before the run was stopped. A supply ramp with the
bias block on supplies of its own at full value started at fast, but the
ramp coupled a step of +65 mV onto vb_cml through the tail devices. The step
decays with a time constant of about 4.5 ns, set by the vb_cml diode and its
load, and vb_cml was still 42 mV high at 3 ns, so the tails would have run
well above their current in the measured window.

3. Fix
------

The supplies start at their full value with the two .ic pins, and the chain's
transient runs with rshunt=1e9 (1 Gohm from every node to ground), with which
the operating point converges at fast in a few seconds. At tt the shunt moved
vb_cml by 29 uV and the chain delay by 0.1 %. The .noise runs at the held
edges do not carry the option. divq, div8 and div4 run at 8, 4 and 2 GHz and
fb at 500 MHz from about 0.6 ns, so the chain is read from 2.5 ns and the run
stops at 6 ns. The testbench stops with an error when any stage is more than
5 % off its output frequency, or when the tank misses the oscillator's peak by
more than 5 % after one correction of the drive, instead of reading jitter
from a stopped chain.
