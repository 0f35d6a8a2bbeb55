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
corner's temperature (vctrl held by a source), times the charge per skew on
the settling run's filter node at vctrl over its value at 0.6 V (section 5).
The DC sweep of the pump gives the ratio of up to down and the change of both
over temperature. The fit file carries the new scalar pulse_gain_a and the new
tables pump_branch and offset (vctrl_v, skew_s, gain_a), and pump_node now
holds the parallel capacitor of the fit.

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
conductance. xrcf is rppd 0.5 by 768 um (400 kohm) and xccf cap_cmim 12.9 by
12.9 um (0.25 pF). The loop-pump-limit-cycle runs kept the settling run free
of the limit cycle with 20 and 100 kohm at 1 pF, and the corner is what stops
the pump step from reaching the amplifier.

A first estimate with the fast fit of the failed run, its branch resistance
scaled by 4 and its capacitance by 1/4 and the cold start, ramps and loop
figures run again (scratch, the code of ``model_runs``), gave 3.24 to
6.91 MHz and 60.5 deg.

The table gives the model bench (``signoff sim``, schematic) with the new pump
and the benches of 3afbfe3, then with the change of Icp over vctrl taken from
the filter node (benches of a28f1e4, section 5), beside the runs of 225e36b.
The Icp column is the detector's charge per skew at 0.6 V and the corner's
temperature.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20 20 16

   * - Corner
     - Icp (uA)
     - 225e36b (MHz)
     - 3afbfe3 (MHz)
     - a28f1e4 (MHz)
     - least margin, a28f1e4 (deg)
   * - tt
     - 95.4
     - 5.03 to 6.41
     - 4.95 to 6.32
     - 4.92 to 6.25
     - 60.5
   * - slow
     - 84.6
     - 4.11 to 6.38
     - 4.10 to 6.39
     - 3.53 to 6.25
     - 58.6
   * - fast
     - 109.2
     - 3.32 to 7.07
     - 3.23 to 6.88
     - 3.21 to 6.35
     - 60.5

With the benches of a28f1e4, rows loop_bandwidth, loop_bandwidth_low,
loop_bandwidth_high and loop_phase_margin are met at every corner, and the
ramps lose no lock (ramp vctrl 0.541 to 0.743 V at tt, 0.501 to 0.775 V at
slow, 0.488 to 0.789 V at fast). The least margins of 225e36b were 59.7, 57.4
and 59.4 deg. The fit at 0.6 V gives 179 fF beside 442 kohm and 287 fF at tt,
189 fF beside 508 kohm and 309 fF at slow, and 174 fF beside 391 kohm and
262 fF at fast. The slow corner's lowest point falls most, because the node's
charge per skew there drops by a third from 0.6 to 0.85 V.

Fault ``halved_pump_mirror``, applied with ``patch -p1`` to a copy of the tree
of a28f1e4, gives 2.56 to 3.47 MHz at tt (model bench, schematic, Icp
50.0 uA), so loop_bandwidth and loop_bandwidth_low fail. The copy of 3afbfe3
gave 2.58 to 3.52 MHz. The other corners were not run with the fault.

5. Zero-charge skew and charge per skew on the node
----------------------------------------------------

The model's static offset is a charge added to each detector cycle, chosen
so that the model's zero-charge skew equals a measured one. It is now measured
with the settling run's own ref source (30 ps edges through 50 ohm) and the
stand-in's fb expression, on the real filter node (lpf, the stand-in's
varactor capacitance and the pump's own node) held at vctrl only through
10 Mohm, at 0.35, 0.6 and 0.85 V and skews of -5 and 5 ps. The model
interpolates it in vctrl. The run lasts five reference cycles. In a scratch
run of 25 cycles at tt and 0.6 V the skew moved by 0.2 ps (3.24 to 3.02 ps),
while the charge per skew rose from 78.8 to 93.8 uA as the ripple settled, so
these runs set only the change of Icp over vctrl and the detector sets its
level (``loop-step-agreement``).

The table gives the zero-charge skew in ps and the charge per skew in uA on
the node (model bench, schematic, benches of a28f1e4), beside the detector's
figures with vctrl held at 0.6 V.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 18 34

   * - Corner
     - 0.35 V
     - 0.6 V
     - 0.85 V
     - detector, 0.6 V
   * - tt
     - -8.1, 75.1
     - 3.3, 81.5
     - 2.1, 60.4
     - 8.8, 95.4
   * - slow
     - -6.6, 67.5
     - 1.1, 73.3
     - -1.8, 50.1
     - -1.9, 84.6
   * - fast
     - -10.9, 88.4
     - -0.5, 94.4
     - 0.4, 78.0
     - 8.4, 109.2

6. Limits
---------

* Above about 8 MHz the idle pump's conductance falls as f squared below the
  branch's, to -1.3 uS at 20 MHz (fast, 0.6 V), which a capacitor beside a
  series R C can't hold. The fit misses the admittance there by up to 22 %
  (tt, model bench of a28f1e4), so the fit check allows 25 %. The element was not traced. It
  stays under a tenth of R1's conductance up to 20 MHz.
* The node is held flat outside 0.35 to 0.85 V, and the zero-charge skew is
  taken at the corner's temperature at every temperature of the ramps.
* The charge per skew on the node is read after five cycles, short of its
  settled level, and only its change over vctrl is used. At slow it was still
  rising after 25 cycles (``loop-step-agreement``).
