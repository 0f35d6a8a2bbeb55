Held operating points for .noise
================================

1. Design
---------

ngspice has no periodic noise analysis, so the jitter testbench linearizes the
circuit at instants of a settled transient. Every node of the transient is tied
to its value at that instant through a 1 MH inductor and a source. The
operating point is then the transient's state, coupling capacitors included,
while at every noise frequency the inductor is open and the circuit is free.
The tank nodes are held by plain sources whose currents are sensed, which gives
the short-circuit noise current into the tank.

2. Failure
----------

A node next to an inductor or a voltage source closes a loop of sources at DC
when it is held. The first version held the coil's internal nodes as well. The
loop through the sense source, the winding and the hold was solved without an
error message, but the tank noise of the bare test oscillator moved by 5.5 dB
at 1 MHz.

3. Fix
------

Nodes on any voltage source or inductor of the deck, and the nodes inside the
coil, are left free. At a divq output edge the held operating point was read
back with .op and matched the transient within 5 nV at every held node.
