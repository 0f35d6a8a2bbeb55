Run time of the model and loop benches
======================================

1. Design
---------

The model bench measures every block at the corner and fits the edge model:
band 16 at five temperatures (five control voltages, the run at the bank
temperature with the feedback chain), bands 0 and 31, trim codes 0 and 15, the
detector and pump, the pump sweep, the held vctrl, the flags and the filter.
The loop bench needs its own measurements, because benches share no results.
It uses the model only at the corner temperature (band and trim of the cold
start, the stand-in of the settling run and the comparison with it), so it
measures band 16 at the corner temperature alone and keeps the other block
runs. The fit it writes (``loop_fit.txt``) holds one temperature and is loaded
only with ``min_temperatures=1``.

2. Figures
----------

The table gives the CPU time that the benches print (total_cpu_s), in minutes,
from ``signoff sim`` on the schematic. The machine was shared with other runs,
and the same ngspice decks took 15 to 45 % more CPU time than in the earlier
runs, so the before and after columns are not from the same load.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench
     - tt
     - slow
     - fast
   * - model, before
     - 11.1
     - 11.7
     - 12.5
   * - model, now
     - 12.4
     - 14.0
     - 13.7
   * - loop, before
     - 18.8
     - 18.5
     - 21.2
   * - loop, now
     - 16.3
     - 17.0
     - 13.8

The model bench runs the same decks as before, and the same deck took, for
example, 45.7 CPU s in place of 33.6 for the detector run at tt, so its rise
comes from the load. The model bench takes 11 to 12.5 minutes a corner on a
quieter machine, against its 5-minute share, which stays missed.

The loop's ten transistor cycles (about 300 CPU s at tt) and its settling run
(about 200 CPU s) alone take 8.5 minutes, so the 10-minute share of the loop
is not reached while it measures its own fit. The short run before the ten
cycles now stops at 3.2 ns, after the second fb edge.

3. Attempts on the model bench
------------------------------

Two cuts of the oscillator runs were tried offline on the fits and raw files
of ``make model-cases`` (cp at 5.5 um, before the pump filter) and were not
taken, because they move the fitted figures by a large share of the row
margins.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Cut
     - Effect
   * - Band 16 at 0.35, 0.6 and 0.85 V only at the four temperatures other
       than the bank temperature (saves about 90 CPU s)
     - lowest bandwidth 4.82 to 4.55 MHz (tt), 4.74 to 4.24 MHz (slow), 3.37
       to 3.33 MHz (fast), highest 6.64 to 5.89 MHz (slow), phase margin
       60.5 to 59.9 deg (fast)
   * - Dwell 1.5 ns in place of 2 ns, settle 2 ns in place of 3 ns, read
       from the same runs
     - 0.85 and 1.0 V points move by 6 to 10 MHz and the first point by up to
       140 MHz (fast, -40 C), a Kvco change of about 5 % at the top of the
       ramps

The edge model's own stepping was made about 20 % faster (a ramp from 11.0 to
9.0 CPU s) by keeping the present band's tables between calls, with the same
results to the last digit.

4. pwin as its input gates
--------------------------

The settling run places pwin as the four input gates that up and dn drive,
because its flag goes only to the logic, which the run does not hold. The
table gives the CPU seconds that the loop bench printed at fast, extracted
bias, before (design run of 10065f1) and with the gates (design run of
c46c8c2), one after the other on the same machine.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure at fast
     - 10065f1
     - c46c8c2
   * - cpu settling, s
     - 510.3
     - 285.0
   * - total_cpu_s
     - 1216.2
     - 1018.6
   * - settle_ns
     - 358.585
     - 358.817
   * - step_mismatch_pct
     - 5.937
     - 6.144
   * - phase_offset_ps
     - -2.624
     - -2.895

The lock, step_agreement, lock_count and lock_correction rows are met in
both. The loop bench with the gates was not run at tt or slow. Before the
change it printed total_cpu_s of 992.4 at slow (design run of 10065f1, cpu
settling 506.4 s) and cpu_s of 1232.1 at tt (design run of cb473a8, whose
benches and blocks equal those of 10065f1, cpu settling 567.6 s). No further
cut of the bench was tried.
