Output followers of div2
========================

1. Design
---------

Each div2 is a master-slave pair of CML latches, one npn13G2 pair over an NMOS
clock pair, with 740 ohm rppd loads. The slave outputs now drive the next
clock input through a pair of npn13G2 emitter followers, each with an NMOS
sink mirrored from vb_cml (0.3 mA by design). The latch nodes carry only their
own bases and the followers. The Q dummy in divq copies the followers and
their load, so I and Q still see the same div2 input.

2. Failure
----------

In the whole transistor deck at the slow corner the feedback chain counted 48
to 55 tank cycles per fb period. The divchain testbench, fed from the bias
block and driven at the oscillator's own amplitude (0.223 V a side at band 16
and vctrl 0.6 V), showed the same fault on the schematic at slow. divq and
the first div2 divided, but the second div2 toggled at its 4 GHz clock rate
instead of dividing it.

3. Cause
--------

The bias block gives the chain about 0.72 of its typical current at slow
(divq 3.8 mA). The slave of the first div2 then swung 0.18 V per side against
0.32 V for its master, because it also carried the 154 fF coupling capacitors
of the next stage. The second div2 saw about 0.14 V peak-to-peak on each clock
gate, so its clock pairs never steered the whole tail current. Both of its
latches regenerated within one slow clock edge and the stage followed its
clock.

4. Fix
------

The emitter followers take the coupling capacitors off the slave latch. At
slow with the chip's bias and amplitude, the first div2 now gives 0.26 V per
side to the second, whose gates swing 0.20 V peak-to-peak, and the chain
divides by exactly 32. The followers add 1.8 mA at the typical bias for the
three copies of div2 (first, second and the Q dummy).

The table below gives the chain at the chip's levels after the fix, from the
divchain testbench (schematic, bias block, the oscillator's amplitude at band
16, 16 GHz). The aac and vco blocks changed between these runs, which moves
the amplitude.

===============================  ========  ========  ========
figure                           tt        slow      fast
===============================  ========  ========  ========
tank, V a side                   0.328     0.223     0.382
fb period, input periods         32.00     32.02     31.99
                                 to 32.01  to 32.07  to 32.00
fmax at 0.3 V, GHz               28.75     18.75     40 (top)
fmax at 0.22 V on the tank, GHz  28.5      16.5      40 (top)
===============================  ========  ========  ========

The chain also divides by 32 at -40 and 125 C at each corner, and at slow
process and -40 C with low supplies.

5. Open point
-------------

The loads and tails were sized against an ideal 100 uA reference, and the
bias block's vb_cml then followed (vdd - Vgs) over a rppd, so the latch swing
of div2 moved from about 0.37 V per side at slow to 0.60 V at fast. Three
attempts on div2 alone held neither end. The swing is now set by the bias
block, as described in ``bias-cml-flat-swing``, and the tails are narrower.

With the old bias two crossings miscounted at 125 C: fast process with low
supplies (the second div2 ran at 5.2 GHz in place of 2 GHz) and slow process
with best-case resistors and capacitors (the first div2's gates swung 0.12 V
peak-to-peak and it ran at 6.3 GHz in place of 4 GHz). Both divide by 32 with
the flat bias.

In the quad testbench at slow with 20 fixed-seed mismatch samples, at the
chip's bias and the oscillator's amplitude (0.25 to 0.29 V a side), the 8 GHz
div2 gained edges in 3 samples, with 0.11 to 0.12 V peak-to-peak on its clock
gates. The latch behind the followers is less loaded and so faster, which is
the condition of the extra crossings seen earlier in the 4 GHz stage under
mismatch. That cause has not been checked. The other 17 samples give a worst
quadrature error of 2.97 deg and a sigma of 1.28 deg against 2.0 deg, where
the earlier testbench (0.6 V drive, ideal bias) gave 1.57 and 0.87 deg.
