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
shortest bench that shows it.

RESULTS_CASES

3. Runs
-------

RESULTS_RUNS
