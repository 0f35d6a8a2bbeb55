Core base bias at slow and 125 C
================================

1. Failure
----------

With the amplitude loop redesigned to hold its set point (see the note on the
amplitude set point), the oscillator at ss, 125 C, vcc 1.425 V could not reach
0.33 V a side at any vtail the OTA can give. A run of the oscillator deck with
vtail frozen at 0.90 V (schematic, band 16, vctrl 0.6 V, trim 8) gave 0.22 V a
side, and the tail's drain (node e) sat at 0.12 V. A tail widened to 80 um
reached only 0.30 V a side at vtail 1.05 V, with e at 0.08 V.

2. Cause
--------

The bases were fed from a 10 kohm and 5 kohm divider through a diode, about
50 uA. While the tank swings, the pair's base current at ss and 125 C is of the
same order and pulled vbc from 0.91 V at rest to 0.84 V. With the core's Vbe
at 5 mA, that left the triode tail under 0.1 V of drain voltage, so its
current rose only slowly with vtail, and the loop's gain from vtail to the
detector fell to about a third of its tt value.

3. Fix
------

The divider is now 4 kohm and 2.8 kohm, about 100 uA, which raises vbc by about
60 mV and stiffens it against the base current. The table gives the emitter
node with vtail frozen, from the same deck.

===========================  ======================  ======================
case (60 um tail)            before (10k, 5k)        after (4k, 2.8k)
===========================  ======================  ======================
ss, 125 C, vtail 0.90 V      e 0.12 V, 0.22 V a side not run
ss, 125 C, vtail 1.00 V      not run                 e 0.20 V, 0.39 V a side
ff, -40 C, vtail 0.70 V      not run                 e 0.36 V, 0.23 V a side
===========================  ======================  ======================

The tail width is unchanged (60 um). The base-collector junction of the pair
stays under 0.4 V forward at the collector trough: the worst case seen was
0.31 V at ff, -40 C, vcc 1.575 V with 0.38 V a side (a 48 um tail tried on the
way, vtail frozen at 0.80 V). The divider adds about 0.15 mW from vcc.
