Oscillator curves of the edge model
===================================

1. Failure
----------

The first curves of the model came from one run a temperature that stepped
vctrl through five voltages, 2 ns a step, from the oscillator bench's usual
start. In a design run at tt and 27 C (band 16, trim 8, schematic) the
frequency at vctrl 0.6 V depended on the step before it: 15.962 GHz after
0.35 V and 16.009 GHz after 1.0 V. A single 40 ns run at 0.6 V went from
16.087 GHz after 1 ns to 16.013 GHz after 39 ns and was still falling by about
0.75 MHz a ns.

2. Cause
--------

Two groups of nodes settle slowly against a 2 ns step.

* vbvar and vtc hold the varactor gates and the compensating varactor's
  channel. The tank's swing pumps charge onto them as it starts and at every
  control step, and they bleed it off through their bias resistors. In the
  40 ns run vtc stood 48 mV above its DC value after 1 ns and 21 mV above it
  after 39 ns. Both nodes carry no DC current beyond their bias network's, so
  they end at their DC value whatever the swing.
* The varactor gates relax through 5 kohm with about 2 ns, and the amplitude
  loop moves vtail by 20 mV between the two 0.6 V steps.

3. Fix
------

In the model's oscillator runs vbvar and vtc are held by a source at the DC
value that a sweep of the same deck with the tank at rest gives at that
temperature. The frequency of each step is the settled value of three 0.4 ns
windows at its end, with the step ratio capped at 1/2. A design run with vbvar
and vtc held (tt, 27 C, the same steps), reduced the same way from three 0.5 ns
windows, gave 15.967 GHz after 0.35 V and 16.005 GHz after 1.0 V at 0.6 V, so
about 40 MHz of the spread remains. It comes from the amplitude
loop and the core's base bias, and it is taken as the accuracy of the model's
curves, about 20 MHz either way (25 mV of vctrl at 800 MHz/V). A longer run per step would
narrow it but does not fit the bench's 10 CPU minutes a corner.

A point that does not come out above the point below it is still settling at
the end of its dwell. It shows at the saturated top of a band and at the first
point after the start (band 16 at 1.0 V and -40 C came out 17 MHz under the
0.85 V point at tt). Such a point is left out of the curve, the bench prints the
count as curve_points_dropped, and the curve runs on from the last point kept
by its end chord for 0.1 V and then flat.
