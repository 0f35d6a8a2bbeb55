DOLAC design review
===================

1. Plan review
--------------

The plan was reviewed before any design work, and each fault below was shown
with a failing case and fixed in the plan. This table records the case, its
severity, the fix and the test or run that covers it in the present build. A
run named here is a bench of ``signoff/dolac.toml``, run with ``signoff sim``
or ``signoff run``. Every figure comes from the schematic, with estimated wire
loads, and section 3 gives each figure with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 25 30

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covering test or run, now
   * - R1
     - A one-sided binary search leaves the band one step and one count from
       the target, so vctrl passes 0.85 V once drift is added.
     - Blocks ramp rows
     - The neighbour across the target is counted and the nearer band kept.
       vpreset is sloped. Kvco is at least 550 MHz/V from 0.35 to 0.85 V.
     - ``pll.py`` picks the nearer of the two neighbours. Kvco at 0.35, 0.6
       and 0.85 V is printed by ``tuning``. The model ramp and the cocotb case
       come with the model and the logic, which are not built yet.
   * - R2
     - A varactor between the tank and vctrl loses its slope and sees
       1.78 V across its oxide.
     - Blocks loop rows, oxide stress
     - The varactor is AC-coupled with its gate at vbvar.
     - ``tuning`` prints Kvco at three voltages and the peak voltage across
       the varactor, the band switches and every LV device.
   * - R3
     - Detectors fed from emitter followers put the replica emitter below
       ground, so the set point moves 0.36 V over temperature.
     - Blocks drift and start-up
     - The detectors are fed from the tank through cap_cmim and biased from
       one node shared with the replica.
     - ``aac`` prints the detector and replica emitter voltages and the
       amplitude against trim at the corner, -40 and 125 C.
   * - R4
     - With hold only tying vctrl to vpreset, the pump drives the hold path
       and the loop locks through it during the search.
     - Blocks ramp rows
     - Hold turns both sources off and drives vctrl from vpreset through the
       follower.
     - ``spur`` runs hold with fb 2 % off and prints the error of vctrl.
   * - R5
     - 5 % mismatch over 150 to 250 ps of overlap gives 8 to 19 ps of static
       offset, so a 5 ps window around zero never holds.
     - Blocks lock rows
     - settle_ns is measured against the final mean error. Mismatch times
       overlap stays under 2.5 ps.
     - ``spur`` prints the static offset at 0.35, 0.6 and 0.85 V and the
       mismatch. ``loop`` prints the final mean error.
   * - R6
     - Emitter-follower levels can't bias an HBT clock pair, and a two-level
       latch leaves 0.1 V across the clock pair at 1.425 V.
     - Blocks divider and lock rows
     - One HBT pair over one NMOS clock pair, AC-coupled clocks, Vce at least
       0.3 V.
     - ``divchain`` drives the chain through the tank coupling with the Q
       dummy and prints Vce, Vbc and the tail and clock Vds. ``quad`` prints
       the same for divq.
   * - R7
     - One count in a 128-cycle window is 125 MHz, so a railed loop or a stuck
       hold reads as locked.
     - Blocks loss-of-lock detection
     - The count difference since CLOSE is kept.
     - Not built yet: the logic and its cocotb cases.
   * - R8
     - A late supply or oscillator parks the search in no_band, and the fbclk
       counter is unknown through reset.
     - Blocks start-up
     - AMP waits for fbclk and stable flags, with a time-out. The counter has
       an asynchronous reset.
     - Not built yet: the logic and its cocotb cases.
   * - R9
     - About 930 oscillator runs of 100 ns miss CI's 30-minute aim.
     - Misses CI aim
     - Preset tank and vtail, about 10 ns a run, at most 40 runs a bench a
       corner, CPU time printed.
     - Every bench prints cpu_s. One oscillator run and 20 ns of the whole
       deck were timed at tt (section 3).
   * - R10
     - Varactor and pump capacitance on vctrl and 1.3 ns of loop delay take
       the phase margin to 52 to 55 deg.
     - Blocks phase margin
     - C2 0.33 pF drawn, the model takes the measured node and the delay.
     - ``tuning`` prints the varactor capacitance at vctrl and ``spur`` the
       pump's. ``loop`` measures the chain delay and uses both in its
       settling run. The model rows come with the model.
   * - R11
     - A 0.7 deg sigma fails the worst of 20 samples 8 to 28 % of the time.
     - Degrades quadrature margin
     - Random sigma under 0.5 deg and systematic under 0.3 deg, with a biased
       dummy load on Q.
     - ``quad`` at slow with mismatch off. ``quad.py --statistics`` reduces a
       200-sample run to mean and sigma; that run has not been made.

2. Cases from the second review
-------------------------------

Three further cases were found by reading the plan. Each was run on the
shortest bench that shows it, and each is kept as a row of the project's own
configuration or as a pending part.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Case
     - Fix
     - Covering rows and runs
   * - A trim accepted at one temperature end leaves the amplitude loop out
       of range at the other.
     - The amp_hi sensor is degenerated by a rppd so that its threshold
       follows vtail at a fixed code (about 0.4 mV/C against 0.33 mV/C), and
       it sits about 60 mV higher.
     - Rows trim_cold_to_hot and trim_hot_to_cold (``aac`` runs the TRIM
       search at -40 and 125 C and keeps the code at the other end). The drift
       and ramp curves at those codes come with the model.
   * - The cascoded pump cannot cover the required 0.2 to 1.0 V.
     - The cascodes were dropped. Single wide sources are balanced by a
       replica amplifier at vctrl, and the follower spans the range.
     - Rows pump_range_low and pump_range_high (up against down current at
       0.2 and 1.0 V). The slow corner at 1.0 V is still open.
   * - The ramp rows use a preset voltage that is never measured.
     - ``pll.py`` measures vctrl with the transistor bias and pump in hold at
       the corner and at -40, 0, 40, 85 and 125 C, and starts its settling run
       from the measured value.
     - Printed by ``loop`` (vctrl_hold_v, vhold_m40_v to vhold_125_v). The
       model's band search that must use them comes with the model.


3. Runs
-------

Unless a row says otherwise, the figures below come from the sign-off run of
``make test`` on commit 25b9663, at the three corners of the specification,
on the schematic with estimated wire loads. Figures marked "design run" come
from ``signoff sim`` runs of the same benches during design, on the blocks as
they stood then, and are named in the design notes of ``doc/notes``.

The table below gives the figures that cover each finding.

.. list-table::
   :header-rows: 1
   :widths: 8 62 30

   * - Key
     - Figures
     - State
   * - R1
     - Kvco of band 16 at 0.35, 0.6 and 0.85 V is 558, 803 and 450 MHz/V at
       tt, 347, 644 and 407 at slow and 617, 922 and 597 at fast. Over all
       bands it spans 370 to 948 (tt), 264 to 802 (slow) and 502 to 1086
       MHz/V (fast). vpreset now rises about 0.4 mV/C: held vctrl at -40 and
       125 C is 0.568 and 0.640 V at tt.
     - Kvco budget missed, listed. Model ramp not built.
   * - R2
     - Largest varactor terminal pair 1.310 V (tt), 1.261 V (slow), 1.314 V
       (fast). Bank switches 1.187, 1.123 and 1.230 V.
     - Met, rows varactor_stress and switch_stress.
   * - R3
     - Lowest detector and replica emitters over the corner, -40 and 125 C:
       0.372 and 0.401 V (tt), 0.272 and 0.360 V (slow), 0.375 and 0.406 V
       (fast). The TRIM search stops at code 8 at both temperature ends at
       every corner, and vtail then sits at 0.796 and 0.859 V (tt), 0.832 and
       0.892 V (slow), 0.759 and 0.824 V (fast) at -40 and 125 C with both
       flags low. The amplitude loop settles in 15, 21 and 9 ns and draws,
       with the vco and bias, 8.5, 6.6 and 9.7 mW. Design run at tt:
       amplitude 0.405, 0.299 and 0.203 V a side at trim 0, 8 and 15.
     - Met, rows detector_emitter, replica_emitter, trim_cold_to_hot and
       trim_hot_to_cold.
   * - R4
     - vctrl stays within 3.22 mV (tt), 3.49 mV (slow) and 3.21 mV (fast) of
       vpreset with hold set and fb 2 % slow.
     - Met, row hold_error.
   * - R5
     - Up against down current differs by at most 0.13 % over 0.35 to 0.85 V
       at every corner, and the overlap is 200, 240 and 161 ps, so mismatch
       times overlap is under 0.35 ps. The static offset of the pump and
       detector is -6.2, 4.8 and 8.1 ps at 0.35, 0.6 and 0.85 V at tt,
       -11.6, -5.2 and -3.6 ps at slow, -5.6, 4.5 and 9.1 ps at fast. The
       settling run's final mean error is 11.4, -0.4 and -2.9 ps.
     - Met, row pfd_overlap. The offset is a dynamic charge effect, kept in
       ``cp-static-offset``.
   * - R6
     - Feedback chain at 16 GHz through the tank coupling: HBT Vce at least
       0.432, 0.368 and 0.503 V, base-collector bias at most 0.362, 0.346 and
       0.348 V, tail Vds at least 0.228, 0.211 and 0.260 V. The chain divides
       by 32 up to 24.3, 16.9 and 26.3 GHz.
     - Headroom met (rows divider_vce, divider_vbc). fmax missed at slow,
       listed.
   * - R9
     - 20 ns of the whole deck took 123 CPU seconds at tt (6,698 time points,
       about 16 ms each, of which the PSP MOS models take most). One
       oscillator run of 10.5 ns takes about 50 s with the divider load. The
       tuning bench needs 33 to 39 CPU minutes a corner and the loop bench 18
       to 22. The whole deck for 1 us would take about two hours, so the lock
       rows use the specification's two-run form.
     - CI aim of 30 minutes missed: the whole of ``.ci/run`` took 50 minutes
       on 8 cores.
   * - R10
     - The varactors present 281, 233 and 129 fF at vctrl 0.35, 0.6 and
       0.85 V (tt), the pump 49, 51 and 75 fF. The jitter bench's loop
       arithmetic, with the measured node of 312 fF, Kvco 813 MHz/V and the
       1.3 ns delay, gives 5.8 MHz and 55.4 deg at tt. The chain delay is
       469 ps (tt), 592 ps (slow) and 356 ps (fast).
     - Node twice the plan's estimate. Model rows not built.
   * - R11
     - Design run, slow with mismatch off: 0.013 deg at the buffers. Slow with
       20 fixed-seed samples (this run): worst 1.57 deg, mean -90.05 deg,
       random sigma about 0.87 deg.
     - Sigma budget missed, listed. The row itself waits for the drawn
       divider.

The whole transistor loop was also run at tt before the lock rows moved to the
two-run form (design run, band 16 without a band search, earlier blocks). Over
150 ns the pump drove vctrl from the held 0.66 V to 0.92 V to pull the
oscillator up by about 1 %, and the phase error swung from -215 ps to +205 ps
and was coming back. The loop had not settled when the run ended, after about
20 CPU minutes. ``make whole`` runs the whole deck from the searched band for
700 ns; that run has not been made.

