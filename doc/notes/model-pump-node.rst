The pump's node in the edge model and the loop arithmetic
=========================================================

1. Design
---------

The replica amplifier of cp takes vctrl through its own low-pass, xrcf into
xccf at node vcf (``loop-pump-limit-cycle``). Seen from vctrl, this is a
series R C beside the pump's output capacitance. Below its corner it adds its
capacitor to C1, and above it its resistor loads vctrl, which is where the
loop crosses unity gain.

The model bench fits the idle pump's admittance at vctrl, with its bias block,
from an AC sweep over 0.3 to 20 MHz at 0.35, 0.6 and 0.85 V, as a capacitor
beside a series R C (``noise.fit_node``). The capacitor joins C2, the varactors
and the wire. The branch is a third state of the edge model's filter, solved
in closed form between events with C2, R1 C1 and the branch, and a term of the
impedance in ``noise.Loop``. The jitter bench fits the same branch at 0.6 V and
takes it out of the node's admittance before its R1 C1 C2 fit.

Icp in the loop is the detector's charge per skew at vctrl 0.6 V and the
corner's temperature (vctrl held by a source). The DC sweep of the pump gives
only the shape of the currents over vctrl and temperature. The fit file
carries the new scalar pulse_gain_a and the new tables pump_branch and offset,
and pump_node now holds the parallel capacitor of the fit.

2. Failure
----------

With the branch left out, the model bench reported loop_bandwidth_low met at
every corner. Carried in the model with the pump unchanged, the loop figures
fell as the table below gives (model bench, ``signoff sim``, schematic). The
before column is commit 225e36b, and the after column the model of d2138ff
with the pump of 225e36b. The slow corner was not run with the old pump, because
its 1.0 V fit point failed the fit check at that time.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - bandwidth, before (MHz)
     - bandwidth, branch in the model (MHz)
     - least phase margin, before and after (deg)
   * - tt
     - 5.03 to 6.41
     - 4.57 to 5.86
     - 59.7, 62.8
   * - fast
     - 3.32 to 7.07
     - 2.99 to 6.38
     - 59.4, 61.1

At fast the lowest point is under the 3 MHz of row loop_bandwidth_low.

3. Cause
--------

The fit of the idle pump at tt and 0.6 V (model bench, schematic, pump of
225e36b) gives 159 fF beside 107 kohm in series with 1.01 pF. Above the
1.5 MHz corner the branch puts 7 to 9 uS on vctrl from 2.5 to 10 MHz, up to
a seventh of R1's 62.5 uS, so the filter's impedance at the crossover falls by
about a tenth. The added real part also raises the phase margin by about
3 deg. The model took the pump's node as one capacitance at 20 MHz (179 fF),
where the branch no longer shows.

4. Fix
------

The branch keeps its 1.6 MHz corner with four times the resistance and a
quarter of the capacitance, so it loads vctrl with a quarter of the
conductance: xrcf is rppd 0.5 by 768 um (400 kohm) and xccf cap_cmim 12.9 by
12.9 um (0.25 pF). The loop-pump-limit-cycle runs kept the settling run free
of the limit cycle with 20 and 100 kohm at 1 pF, and the corner is what stops
the pump step from reaching the amplifier.

A first estimate with the fast fit of the failed run, its branch resistance
scaled by 4 and its capacitance by 1/4 and the cold start, ramps and loop
figures run again (scratch, the code of ``model_runs``), gave 3.24 to
6.91 MHz and 60.5 deg. The table below gives the model bench with the new
pump.

The table gives the model bench with the new pump (``signoff sim``,
schematic, the benches of 3afbfe3) beside the runs of 225e36b. Icp is the
detector's charge per skew at 0.6 V and the corner's temperature.

.. list-table::
   :header-rows: 1
   :widths: 16 14 24 24 22

   * - Corner
     - Icp (uA)
     - bandwidth, 225e36b (MHz)
     - bandwidth, now (MHz)
     - least margin, 225e36b and now (deg)
   * - tt
     - 95.4
     - 5.03 to 6.41
     - 4.95 to 6.32
     - 59.7, 60.3
   * - slow
     - 84.6
     - 4.11 to 6.38
     - 4.10 to 6.39
     - 57.4, 58.3
   * - fast
     - 109.2
     - 3.32 to 7.07
     - 3.23 to 6.88
     - 59.4, 60.0

Rows loop_bandwidth, loop_bandwidth_low, loop_bandwidth_high and
loop_phase_margin are met at every corner, and the ramps lose no lock (ramp
vctrl 0.541 to 0.743 V at tt, 0.501 to 0.775 V at slow, 0.488 to 0.789 V at
fast). The fit at 0.6 V gives 179 fF beside 442 kohm and 287 fF at tt,
189 fF beside 508 kohm and 309 fF at slow, and 174 fF beside 391 kohm and
262 fF at fast. At slow the charge per skew is 4.8 % above the swept 80.8 uA,
which makes up for the branch there.

Fault ``halved_pump_mirror``, applied with ``patch -p1`` to a copy of the tree,
gives 2.58 to 3.52 MHz at tt (model bench, schematic, Icp 50.0 uA), so
loop_bandwidth and loop_bandwidth_low fail. The other corners were not run
with the fault.

5. Zero-charge skew
-------------------

The model's static offset is a charge added to each detector cycle, chosen
so that the model's zero-charge skew equals a measured one. It is now measured
with the settling run's own ref source (30 ps edges through 50 ohm) and the
stand-in's fb expression, on the real filter node (lpf, the stand-in's
varactor capacitance and the pump's own node) held at vctrl only through
10 Mohm, at 0.35, 0.6 and 0.85 V. The model interpolates it in vctrl. The run
lasts five reference cycles. In a scratch run of 25 cycles at tt and 0.6 V the
skew moved by 0.2 ps (3.24 to 3.02 ps), while the charge per skew rose from
78.8 to 93.8 uA as the ripple settled through R1, so the loop keeps the
detector's charge per skew (95.3 uA at tt).

The table gives the zero-charge skew in ps from the model bench of the
new pump, beside the detector run's single figure with vctrl held at 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - 0.35 V
     - 0.6 V
     - 0.85 V
     - detector, 0.6 V
   * - tt
     - -8.1
     - 3.3
     - 2.1
     - 8.8
   * - slow
     - -6.6
     - 1.1
     - -1.8
     - -1.9
   * - fast
     - -10.9
     - -0.5
     - 0.4
     - 8.4

6. Limits
---------

* Above about 8 MHz the idle pump's conductance falls as f squared below the
  branch's, to -1.3 uS at 20 MHz (fast, 0.6 V), which a capacitor beside a
  series R C can't hold. The fit misses the admittance there by up to 21 %
  (fast, 0.85 V), so the fit check allows 25 %. The element was not traced. It
  stays under a tenth of R1's conductance up to 20 MHz.
* The node is held flat outside 0.35 to 0.85 V, and the zero-charge skew is
  taken at the corner's temperature at every temperature of the ramps.
