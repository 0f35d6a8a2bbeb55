Clock feedthrough in tspc4
==========================

1. Design
---------

Each toggle stage of tspc4 is a nine-transistor true single-phase clock
flip-flop with its output fed back to its input. A buffer inverter clocks the
second stage from the first. No node is reset, and the divider starts from any
state: runs from random initial states at tt, slow and fast divide by 4 from
the second output period on.

2. Failure
----------

In the first stage of the flip-flop, the clocked PMOS sat between the internal
node a1 and the data PMOS. Driven at 2 GHz at the fast corner, every falling
clock edge coupled a1 through that PMOS to -0.35 V, and a1 rose to 0.22 V above
vdd on rising edges. That puts up to 1.6 V across the PMOS.

3. Fix
------

The clocked PMOS now connects to vdd and the data PMOS to a1, so the clock edge
couples into the node between the two PMOS devices instead. a1 stays within
the rails. The stack nodes between the series devices still swing 0.2 to 0.3 V
beyond the rails for a few tens of picoseconds on each clock edge. The
divchain testbench reports this as tspc4_mos_max_v. Each stage still divides
at 4 GHz at the slow corner and at slow process and -40 C, twice its highest
clock in the PLL.
