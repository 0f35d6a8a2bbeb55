Phase-step agreement of the edge model with the transistor loop
===============================================================

1. Design
---------

Row step_agreement compares the phase error of the settling run (transistor
bias, pfd, cp and lpf around the fitted oscillator stand-in, reference 200 ps
late) with the edge model's at every reference edge of the same 1.5 us. The
figure is the rms of the difference over the rms of the model's trajectory,
and it must be 20 % or less at every corner.

2. Failure
----------

In the sign-off run of aadfb73 the row read 25.0 % at tt, 32.0 % at slow and
35.2 % at fast (schematic). The DOLAC plan review, section 5, gives the
settled offsets of the two loops in that run as 6.6, 2.7 and -10.2 ps apart,
and the slow transistor loop's overshoot as about 150 ps where the model
reached 120 ps.

3. Causes and fixes
-------------------

Three faults of the model and the bench were found and fixed.

* The model's static offset was one charge fitted with vctrl held at 0.6 V by
  a source. It is now a table of the zero-charge skew on the settling run's
  own filter node, with its ref source and fb expression
  (``model-pump-node``).
* The model left out the pump's amplifier input branch on vctrl
  (``model-pump-node``).
* The settling run took steps of up to 50 ps, at which the pfd's reset delay
  jumped between two values and the transistor loop's error fell 20 ps within
  some 20 ns near 200 ns at tt (``loop-settling-200ns``).

The loop bench with all three fixes (``signoff sim``, schematic, benches of
3afbfe3, pump of a1c52ae) gives the figures below.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - step_mismatch_pct
     - 9.6
     - 24.7
     - 11.7
   * - phase_offset_ps, transistors
     - 3.1
     - -1.4
     - -1.6
   * - model_offset_ps, edge model
     - 3.2
     - -0.8
     - -1.1
   * - settle_ns
     - 385.8
     - 750.3
     - 392.7
   * - peak error after the step, transistors and model (ps)
     - 46.3, 43.6
     - 144.4, 120.2
     - 55.4, 58.9

The offsets now agree within 0.6 ps at every corner. The row is met at tt and
fast and missed at slow.

4. The slow corner
------------------

At slow (band 23, vctrl from the held 0.696 V to 0.779 V in lock) the
transistor loop still overshoots to 144 ps where the model reaches 120 ps,
and it trails the model by 20 to 35 ps from 90 to 300 ns. The rms difference
is 13.4 ps over the first 100 ns, 26.8 ps from 100 to 300 ns and 1.4 ps after
that. The same model with its Icp scaled by 0.9, 0.8 and 0.7 (scratch, the code
of ``model_step`` on the loop bench's own fit) gives 13.7, 7.2 and 15.3 % and
peaks of 128, 137 and 150 ps, so the transistor loop acts as if its pump gain
were about 0.8 of the model's where it acquires.

The detector measures the charge per skew with vctrl held by a source. On the
settling run's node the pump's charge per skew at slow moves with vctrl far
more than the swept currents do. Pulse runs of 25 cycles at slow (scratch,
skews of -5 and 5 ps) gave 96.5 uA at 0.6 V and 76.5 uA at 0.78 V, against
84.6 uA from the detector and a swept current within 4 % over that range. Over
the bench's five cycles the same runs give 74.9 and 61.1 uA, so the short run
reads the change over vctrl (0.82 against 0.79 after 25 cycles) but not the
level, which still rises after 25 cycles.

5. Fix at slow
--------------

The pulse runs already measure the charge per skew at 0.35, 0.6 and 0.85 V,
and the model now takes its change over vctrl from them. Icp at vctrl is the
detector's charge per skew at 0.6 V times the node's charge per skew at vctrl
over its value at 0.6 V, with the swept currents giving the change over
temperature. At slow the model bench reads 67.5, 73.3 and 50.1 uA on the node
at 0.35, 0.6 and 0.85 V.

The loop bench at slow with this model (``signoff sim``, schematic, benches of
a28f1e4) gives 9.0 % (met), peaks of 144.4 ps in the transistor loop and
137.4 ps in the model, and an rms difference of 6.9 ps over the first
100 ns, 6.5 ps from 100 to 300 ns and 4.0 ps after that. Offsets and
settle_ns are unchanged (-1.4 and -0.8 ps, 750.3 ns).

The loop bench with the benches of a28f1e4 at every corner gives the figures
below (``signoff sim``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - step_mismatch_pct
     - 10.5
     - 9.0
     - 11.8
   * - phase_offset_ps, transistors and model
     - 3.1, 3.2
     - -1.4, -0.8
     - -1.6, -1.1
   * - peak error after the step, transistors and model (ps)
     - 46.3, 43.7
     - 144.4, 137.4
     - 55.4, 59.0
   * - settle_ns
     - 385.8
     - 750.3
     - 392.7
   * - CPU of the settling run, s
     - 343.9
     - 386.0
     - 364.6

Row step_agreement is met at every corner. The settling run takes about
2.2 to 2.4 times its former CPU time (160.5 s at tt with 50 ps steps).
