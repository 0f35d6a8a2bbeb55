Terminal stress in tspc4
========================

1. Design
---------

tspc4 runs its two toggle stages and its output driver from a local supply
vi of 0.9 vdd, made by a 1.1 kohm and 9.9 kohm rppd divider with a 1 pF
cap_cmim. The divider draws about 110 uA, about twice the switching current of
the stages at 2 GHz, so vi stays within 50 mV of its DC level at any clock
rate. In the precharge stage of each toggle stage the clocked NMOS is 0.4 um
wide, and the node y carries a 2 fF cap_cmim. cml2cmos drives the clock with a
halved restoring inverter, so that its output driver sees a slow input edge.

2. Failure
----------

Every LV device of the divider chain must hold at most 1.32 V between any two
terminals. The divchain testbench read 1.42, 1.33 and 1.50 V across a tspc4
device at tt, slow and fast. Most of it came from nodes that float during one
clock phase:

- y, between the data NMOS and the clocked NMOS of the precharge stage, took
  the channel charge of the clocked NMOS on each falling clock edge and sat
  0.24 V below ground at fast, with b precharged to vdd above it.
- x, between the two PMOS of the first stage, was pushed 0.18 V above vdd by
  the rising q through the data PMOS.
- q and b were coupled 0.1 to 0.15 V past the rails, and the clock itself
  overshot vdd by 60 mV.

At vdd 1.26 V only 60 mV remains for all of this.

3. Cause
--------

The dynamic and stack nodes hold 1 to 3 fF, while the clocked devices couple
0.2 to 1 fC into them on every edge. Capacitance that would hold every
excursion under 30 mV (about 8 fF a node) was tried, in a scratch testbench of
cml2cmos and two tspc4 fed from a 2 GHz CML source. On the stack nodes it
broke the division at tt and fast by charge sharing with q, and on the
dynamic nodes it stopped the divider at slow process and -40 C.

4. Fix
------

The local supply gives the excursions 0.1 V more room at every corner. The
narrow clocked NMOS and the 2 fF on y remove most of the charge on y. x and q
still move about 0.18 and 0.1 V past vi, and b about 80 mV below ground. The
lower supply absorbs that at slow, but at tt and fast the clock from cml2cmos,
which stays at vdd, meets b on the clocked PMOS of the precharge stage.

The table below gives the largest voltage between two terminals of any LV
device of the chain, from the divchain testbench on the schematic, with the
chip's bias and the oscillator's amplitude (the corner's own temperature from
its full run, -40 and 125 C from its ``--levels`` runs). The limit is 1.32 V.

============  ========  ========  ========
temperature   tt        slow      fast
============  ========  ========  ========
corner        1.330     1.192     1.381
-40 C         1.344     1.238     1.381
125 C         1.301     1.192     1.340
============  ========  ========  ========

It is met at slow only. Before the fix the earlier testbench (ideal 100 uA
bias, 0.3 V drive) read 1.42, 1.33 and 1.50 V at tt, slow and fast. The local supply slows the divider, which now
sets the chain's fmax at slow (18.75 GHz against the 18 GHz row).

5. Open point
-------------

The clock overshoots vdd by about 45 mV, so that device reads 1.33 V at tt
and 1.38 V at fast. The attempts below were run in the scratch testbench at
2 GHz at fast, and at 2.25 and 2.5 GHz at slow, which the 18 GHz fmax row
needs. The scratch testbench is a little kinder than the chain, in which the
fix itself loses edges at slow above 18.75 GHz (2.34 GHz at tspc4).

===========================================  ==========  ====================
change on top of the fix                     fast, V     slow
===========================================  ==========  ====================
none                                         1.379       divides at 2.5 GHz
2 fF on b                                    1.342       loses edges at 2.25
2 fF on b, clock buffer on vi in tspc4       1.328       loses edges, 2 GHz
                                                         and -40 C
cml2cmos output driver on 0.9 vdd            1.308       loses edges, 2 GHz
                                                         and -40 C
===========================================  ==========  ====================

6. Closure
----------

tspc4 now runs its stages and its clock input from a regulated rail of its
own, which closes the open point above. The design, its attempts and its
figures are in the note Regulated rail of tspc4.
