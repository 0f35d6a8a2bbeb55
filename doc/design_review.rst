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
     - Kvco at 0.35, 0.6 and 0.85 V is printed by ``tuning``. The edge model
       searches as the logic does, counting fbclk edges, and ``model`` ramps
       from searches at both ends (rows ramp_vctrl_low, ramp_vctrl_high,
       ramp_held). The ``logic`` case target_between_bands sets the target
       between two bands' counts, and every start case checks that the kept
       band is the nearest within one count.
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
     - ``logic`` cases railed_loop_during_ramp and stuck_hold must set lol
       and end unlocked, as must frequency_jump. A held band within about
       2.6 MHz of the target moves the difference by 2 only after 256/df
       seconds, so it reads as locked for over 100 us. With the fits of
       cc62044 the held tt band sits 0.8 MHz from the target, so stuck_hold
       reads locked after its 100 us and is a listed miss in
       ``signoff/pending``.
   * - R8
     - A late supply or oscillator parks the search in no_band, and the fbclk
       counter is unknown through reset.
     - Blocks start-up
     - AMP waits for fbclk and stable flags, with a time-out. The counter has
       an asynchronous reset.
     - ``logic`` cases oscillator_after_timeout (50 us after aac_en:
       no_clock, then a restart locks) and oscillator_late_in_window (30 us),
       with fbclk undriven through reset. ``tests/logic/test_reset.py`` fails
       on any X or Z output in Icarus.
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
       pump's. ``model`` measures the node and the chain delay and gives
       bandwidth and phase margin at every ramp point (rows loop_bandwidth,
       loop_phase_margin).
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

4. Review of the first transistor loop
--------------------------------------

The first closed loop was read as a netlist review, and the raw files of its
sign-off run were read back. Each finding below was shown with figures from
that run and is fixed at its cause, with no limit eased. Figures marked
"design run" come from ``signoff sim`` runs of the named bench on the
schematic while the blocks were being changed, and each names its corner.
Section 5 gives the figures of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covering test or run, now
   * - R12
     - The pump reference rose about 0.25 %/C at a fixed process, so Icp
       spanned about 50 to 200 uA over the ramps and the loop left 3 to
       8 MHz and 55 deg.
     - Blocks loop rows
     - ib_cp comes from a bandgap cell on vcc (Vbe/R plus dVbe/R in rppd),
       and the pump's vbn devices are 5 um long, so Icp holds within 4 % from
       -40 to 125 C at each process. C1 is 12.5 pF and C2 0.2 pF.
     - Row pump_current_flat (``pump``: up and down current at 0.6 V at -40
       C, the corner and 125 C): 2.2, 4.3 and 0.5 % at tt, slow and fast.
       Rows loop_bandwidth, loop_bandwidth_low/high and loop_phase_margin
       from ``model`` at every ramp point. With the 7 um pump mirror the
       sign-off run of 33613af read 8.54 MHz at fast. With 5.5 um (94 uA at
       tt) and the replica amplifier's vctrl input low-passed, ``make
       model-cases`` gave 5.03 to 6.41, 4.11 to 6.38 and 3.32 to 7.07 MHz
       and at least 59.7, 57.4 and 59.5 deg at tt, slow and fast.
   * - R13
     - The amplitude set point moved with temperature (0.22 to 0.43 V a side
       over the corners and ends) and amp_hi sat above the OTA's ceiling at
       slow and 125 C.
     - Blocks lock at slow, drift, jitter
     - rppd-only set-point divider with switched rppd trim branches, rppd
       detector and replica loads, a symmetrical OTA with its output on vdd,
       and a stiffer core base bias.
     - Rows amplitude_window_low/high (0.28 to 0.39 V), amplitude_flags_clear,
       amp_hi_below_ceiling and aac_power from ``aac`` at the corner, -40 and
       125 C. Design run: 0.289 to 0.377 V a side over the three corners and
       both ends, vtail 0.16 V under the ceiling at slow and 125 C.
   * - R14
     - Stress rows ran only at each corner's own temperature, and the tspc4
       devices read 1.42, 1.33 and 1.50 V.
     - LV oxide over 1.32 V
     - ``stress`` runs the band ends at -40 and 125 C. The tspc4 stages run
       from a local 0.9 vdd divider with a smaller precharge device, and
       drive their output through three inverters on vdd.
     - Rows varactor_stress_ends, switch_stress_ends, lv_stress_ends
       (``stress``) and divider_lv_stress, divider_lv_stress_ends
       (``divchain``, ``divlevels``). Design run: 1.165 to 1.297 V on the
       oscillator at both ends of every corner. The divider chain still reads
       1.331 V at tt and 1.381 V at fast (sign-off run of aadfb73), listed.
   * - R15
     - The divider benches took vb_cml from an ideal 100 uA and a fixed
       drive, and the whole deck miscounted at slow.
     - Blocks lock_count at slow
     - ``divchain``, ``quad`` and the jitter bench's chain take vb_cml from
       the bias block and run at the amplitude of an oscillator run in the
       same bench. div2 gained emitter followers on its outputs.
     - Rows divider_fmax (0.3 V), divider_fmax_window_low (0.28 V, the
       window's floor) and divider_count_ends. Design run: the chain divides
       by 32 at every corner and both ends. With the converter and tspc4
       started from their running state, fmax is 32.5, 20.875 and 40 GHz
       (the search's top) at tt, slow and fast (``divchain``, sign-off run
       of aadfb73, 180 ohm divq loads). The
       bias block's vb_cml now spreads the div2 swing from 0.37 to 0.60 V,
       which breaks divider_vce and divider_vbc at tt and fast, listed.
   * - R16
     - vpreset moved 0.07 V over the range while band 16 at slow fell
       94 MHz, so a search at 125 C and a ramp to -40 C reached 0.26 V.
     - Blocks ramp_vctrl_low at slow
     - vpreset carries a PTAT share of its own (dVbe/R), rising about
       1.05 mV/C, 0.63 V at 42 C.
     - Rows ramp_vctrl_low, ramp_vctrl_high and ramp_held from ``model``.
       Design run: vctrl 0.494 to 0.765 V, no losses, at tt, slow and fast.
   * - R17
     - The jitter bench took Icp and the loop delay as constants.
     - Estimate not from the design
     - Icp, the chain and detector delay and R1, C1 and C2 are measured in
       the same run.
     - ``jitter`` prints each figure it used. Design run at tt: Icp 117 uA,
       delay 739 ps (chain 563, detector 176).
   * - R18
     - The whole of CI took 35 to 50 minutes on 8 cores.
     - Blocks landing
     - Preset oscillator runs, parallel workers inside the benches, faults
       aimed at short benches.
     - ``.ci/run`` prints CPU minutes per bench and corner, and section 5
       gives the time of the last whole runs. In the sign-off run of 5cb969a
       the CPU minutes a corner were: spur 2.2 to 2.9 (from 8), divchain 3.7
       to 7.6 (from 10 to 19), aac 4.0 to 5.5 (from 10 to 13), drift 7.7 to
       9.6 (from 16), quad 0.55 a sample (from 1.2), jitter 6.3 (from 9.2).
       The logic bench runs its 18 cases in four simulators, the loop bench
       its two transistor runs at once, and both configurations run
       together. Oscillator and whole-loop transients then took the KLU
       solver and every transient keeps only the vectors it writes, the aac
       search ends at a stopped tank as the logic does, divchain's row
       search starts at the corner's fmax, and the divq configuration drives
       its tank-like source at 0.28 V with no oscillator run. The whole of
       ``.ci/run`` on a clean clone of aadfb73 took 38.3 minutes on 8 cores
       (section 5).
   * - R19
     - Benches loaded other benches and three netlist walkers parsed the same
       netlist.
     - Slows every change
     - One walker in ``dolac/netlist.py``, stage latency and vctrl
       capacitance in ``dolac/``, a worker pool in ``dolac/spice.py``.
     - ``tests/test_netlist.py`` and the other unit tests.
   * - R20
     - The free-running estimate read -83 dBc/Hz at 1 MHz, mostly from the
       tail path.
     - Jitter margin
     - The detector and replica loads are rppd, so the MOS mirror flicker
       left vtail. A slow amplitude-loop bandwidth is not built, because the
       preset oscillator benches and the 50 ns start-up need a fast loop.
     - ``jitter`` prints the phase noise at 1 MHz and the figure of merit.
       Design run: -91.7, -89.0 and -85.7 dBc/Hz and -166.4, -163.5 and
       -160.3 dBc/Hz at tt, slow and fast. The -100 dBc/Hz budget is still
       missed at tt.

5. Long runs and crossings
--------------------------

``make whole`` ran once at tt, outside CI, on the blocks of the first loop
(commit 67963d0, schematic). It searched band 15 (15.977 GHz at the held
0.596 V), ran the whole transistor deck for 700 ns with the reference 200 ps
late, and settled in 566 ns with a static phase offset of -28.3 ps and 30.9 mW.
It took 5,749 CPU seconds. The blocks have changed since, and the run has not
been repeated on them.

Two faults of the pump were found in this pass. With hold set, the idle branch
and the up source shared vctrl with the follower and oscillated at about
55 MHz, so hold now turns the idle switches off as well
(``doc/notes/cp-loop-bandwidth.rst``). In the settling run the replica
amplifier passes each pump step into the up current, and with the 7 um pump
mirror the loop held a 34.5 MHz limit cycle of 15 ps at tt and slow and never
settled (``doc/notes/loop-pump-limit-cycle.rst``). With the 5.5 um mirror the
loop bench (``signoff sim``) settled in 992, 256 and 424 ns at tt, slow and
fast. The amplifier now takes vctrl through 100 kohm of rppd and 1 pF of
cap_cmim, and the loop bench (``signoff sim``, schematic) settles in 199.8,
249.4 and 447.2 ns at tt, slow and fast. The ten transistor cycles of
lock_count and lock_correction now start from a settled tank, amplitude loop
and pump idle node and judge each pulse by the charge it leaves on the filter
(``doc/notes/loop-lock-correction.rst``). Before, the tank preset, the
overshoot of the amplitude loop and the idle node's lag gave pulses of the
wrong sign at every corner. In the sign-off run of 5cb969a the correction has
the right sign at tt and fast. At slow the band search, after the divq loads
went to 180 ohm, picks band 23, which locks at vctrl 0.78 V, and there the
five judged pulses leave +1.6 to +1.9 fC on the filter while fb leads ref by
41 to 47 ps. On band 24 (0.66 V) the row was met. The settling run at slow
settles to a 1.1 ps offset on the same pump. A rerun of the slow lock deck
with the detector outputs saved shows the cause: fb comes from tspc4 on its
local 0.9 vdd supply and reaches pfd with a 1.03 V swing and about 175 ps from
10 to 90 %, so up rises 178 ps after ref but dn 258 ps after fb. The detector
therefore acts as if fb were 40 ps late, while the judged skew comes from the
detector run's ideal 50 ps edges. tspc4 now drives its output through three
tapered inverters on vdd, which give fb the full swing and 61 ps edges at slow,
and the loop bench (``signoff sim``, schematic) met lock_correction at tt,
slow and fast (``doc/notes/loop-lock-correction.rst``, sections 6 and 7). No
buffer was needed on ref, which already arrives with the bench clocks' edge.
The first tt run with the new output read lock_count 0 although the divider
divided by 32, because the chain delay sat within 2 ps of a whole number of
tank periods and a count of tank crossings between fb edges read 31. The
count is now each fb period over the mean tank period inside it.

``.ci/run`` ran twice on clean clones with an empty HOME and no other work on
the machine. On 5cb969a it took 50.3 minutes (spec stage 36.9, faults 13.4)
and failed, because lock_correction read 0 at slow after it had been taken
off the pending list on the strength of a run made before the divq loads
changed. On 653d0ae, which runs the loop bench's two transistor runs at once
and lists the row again, it took 51.7 minutes (spec stage 39, faults 12.7)
and ended green: dolac and divq SIGNOFF OPEN, the three faults caught. Both
runs gave the same figure for every row. The spec stage is bound by CPU
(276 CPU minutes of ngspice in dolac and 19 in divq in the second run, 249
and 17 in the first, on the same decks), so the difference between the two
is the machine's.

The table gives the CPU minutes of ngspice in the second run.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Bench
     - tt
     - slow
     - fast
     - Total
   * - tuning
     - 13.7
     - 17.5
     - 16.0
     - 47.1
   * - loop
     - 17.7
     - 19.9
     - 21.1
     - 58.7
   * - model
     - 12.1
     - 12.2
     - 13.4
     - 37.7
   * - drift
     - 9.9
     - 10.0
     - 11.4
     - 31.2
   * - divchain
     - 8.4
     - 8.3
     - 4.2
     - 20.9
   * - aac
     - 6.2
     - 4.4
     - 5.8
     - 16.4
   * - stress (both ends)
     - 5.5
     - 5.0
     - 5.6
     - 16.1
   * - quad (20 samples)
     -
     - 16.4
     -
     - 16.4
   * - divlevels (both ends)
     - 3.3
     - 3.2
     - 3.3
     - 9.7
   * - spur
     - 2.7
     - 2.9
     - 3.0
     - 8.6
   * - jitter
     - 8.0
     -
     -
     - 8.0
   * - logic
     - 4.4
     -
     -
     - 4.4
   * - pump
     - 0.2
     - 0.2
     - 0.2
     - 0.6

On aadfb73, ``.ci/run`` on a clean clone with an empty HOME took 38.3
minutes (2297 s) on 8 cores and ended green: spec stage 29.3 minutes, faults
8.2, dolac and divq SIGNOFF OPEN, the three faults caught. Four changes made
the difference. Oscillator and whole-loop transients use the KLU solver, with a
rerun on the default solver when KLU finds no operating point. KLU is not
used elsewhere, because it took over 15 minutes on a spur offset run at fast
that the default solver ends in 18 s. Every transient keeps only the vectors
it writes, which took 11 % off an oscillator run with the same waveforms. The
aac search ends at a stopped tank, so the fault of the OTA polarity runs 7, 6
and 5 oscillator runs in place of 16, 12 and 11. The divchain row search
starts at the corner's fmax, and the divq configuration drives its tank-like
source at 0.28 V a side with no oscillator run. Against the sign-off run of
42dfaea every row kept its figure within 0.1 %, except those that the tspc4
output changed through the chain delay and the fb edge: lock_correction at
slow (now met), divider_fmax at tt (32.5 GHz from 31.375), the divider's LV
peaks (1.331 V at tt from 1.329, 1.237 V at slow from 1.192), the settle
times (188, 582 and 459 ns from 188, 579 and 447), step_agreement (25.0 and
32.0 % at tt and slow from 25.1 and 32.3) and power at tt (35.17 mW from
35.07). The table gives the CPU minutes of ngspice in that run, with the
totals of the 653d0ae run beside them. CPU time also moves with the
machine's load: the model bench took 11.0 to 13.5 CPU minutes a corner in
the run of 02d59dc, which was stopped when KLU stalled its spur run at fast,
with the same oscillator decks. A second run on 75bfb4e, whose changes after
aadfb73 are documents only, gave the same figure for every row of dolac and
divq and took 41.6 minutes (spec stage 31.8, faults 9.4), with 237.6 CPU
minutes of ngspice in dolac and 9.5 in divq against 216.9 and 9.0. A third
run on affbf2d, which moves the loop bench's count check into
``dolac.measure`` with the same tolerance, gave the same figures again and
took 42.1 minutes (spec stage 32.6, faults 9.1, 239.9 CPU minutes in dolac).

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 17 17

   * - Bench
     - tt
     - slow
     - fast
     - Total
     - 653d0ae
   * - tuning
     - 10.7
     - 11.6
     - 11.9
     - 34.2
     - 47.1
   * - loop
     - 15.1
     - 14.7
     - 18.4
     - 48.1
     - 58.7
   * - model
     - 8.5
     - 8.8
     - 11.0
     - 28.4
     - 37.7
   * - drift
     - 7.1
     - 7.1
     - 8.1
     - 22.3
     - 31.2
   * - quad (20 samples)
     -
     - 15.7
     -
     - 15.7
     - 16.4
   * - aac
     - 5.7
     - 4.0
     - 5.3
     - 15.0
     - 16.4
   * - stress (both ends)
     - 5.1
     - 4.4
     - 4.3
     - 13.8
     - 16.1
   * - divchain
     - 4.0
     - 4.0
     - 3.1
     - 11.1
     - 20.9
   * - divq quad (20 samples)
     -
     - 9.0
     -
     - 9.0
     - 19.1
   * - spur
     - 2.5
     - 2.7
     - 2.9
     - 8.1
     - 8.6
   * - jitter
     - 7.8
     -
     -
     - 7.8
     - 8.0
   * - divlevels (both ends)
     - 2.8
     - 2.4
     - 2.4
     - 7.6
     - 9.7
   * - logic
     - 4.4
     -
     -
     - 4.4
     - 4.4
   * - pump
     - 0.1
     - 0.1
     - 0.2
     - 0.4
     - 0.6

Each block's shortest bench was run once outside CI at the crossings (slow and
cold: ss, 1.14 and 1.425 V, -40 C; fast and hot at low supply: ff, 125 C, 1.14
and 1.425 V; passives against transistors: ss with bcs passives, ff with wcs
passives), with scratch configurations that are not kept. The table gives what
they showed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Result at the crossings
   * - ``pump`` and ``spur``
     - Met everywhere but pfd_overlap at slow and cold, 302 ps against 150 to
       250 ps, because the reset delay grows there. ref_spur -51.0 to
       -60.2 dBc, mismatch within 3.7 % (benches of 33613af). Rerun at slow
       and cold with the spur bench of 653d0ae, which stops at its settling
       check (lock ripple 1.74 against 0.61 mV over the two halves of its
       window), so there is no overlap figure from it. Listed.
   * - ``divchain --levels``
     - With the benches of 33613af: divides at slow and cold and at ff with
       wcs passives, miscounts at ff, 125 C with low supplies (second div2)
       and at ss with bcs passives at 125 C (first div2). Rerun with the
       bench and divq loads of 653d0ae: divides by 32 at ff, 125 C with low
       supplies (lv_peak 1.229 V), and still does not at ss with bcs passives
       at 125 C (one output period of 68 input periods). Listed.
   * - ``aac``
     - Met at all four crossings: tank amplitude 0.288 to 0.352 V a side at
       the corner, -40 and 125 C, flags clear, at least 0.171 V of headroom
       under the OTA's ceiling and 0.010 V of amp_hi margin (ss with bcs
       passives), detector emitter at least 0.234 V. Design runs of the
       shortened aac bench with the 180 ohm divq loads.

6. Review of the logic, the model and the corners
-------------------------------------------------

The logic, the edge model and the three corners were read as a netlist and
logic review, and the loop arithmetic was recomputed by hand from the
committed fits. Each finding below was shown with a failing case and is fixed
at its cause, with no limit eased. Figures marked "design run" come from
``signoff sim`` runs of the named bench on the schematic while the blocks were
being changed. Figures marked "sign-off run" come from the sign-off run of
``.ci/run`` on a clean clone of cc62044 (schematic, estimated wire
loads), which section 7 describes.

.. list-table::
   :header-rows: 1
   :widths: 5 28 10 27 30

   * - Key
     - Failing case
     - Severity
     - Fix
     - Covering test or run, now
   * - R21
     - vb_cml copied (vdd - Vgs)/26 kohm while every CML load is rppd, so the
       divider swing spread from 0.37 to 0.59 V, divider_vbc read 0.374,
       0.487 and 0.594 V and divider_vce 0.309, 0.270 and 0.211 V at slow,
       tt and fast (sign-off run of aadfb73).
     - Blocks divider_vce, divider_vbc
     - The vb_cml diode takes a copy of the pump core's bandgap current
       (Vbe/R2 + dVbe/R1 in rppd, 128 uA at tt) less a 15 uA PTAT share, so
       every tail goes as 1/rppd and every swing holds over process, supply
       and temperature, easing slightly when hot to keep Vce. div2 and the Q
       dummy tails are 0.74 of their width, the obuf tail 44 um, vb_cml
       carries 2.4 pF (``doc/notes/bias-cml-flat-swing.rst``).
     - Rows divider_vce, divider_vbc (``divchain``) and divider_count_ends
       (``divlevels``). Sign-off run: divider_vbc 0.346, 0.308 and 0.366 V and divider_vce 0.420, 0.375 and 0.451 V at tt, slow and fast, and the chain divides by 32 at -40 and 125 C of every corner. Design runs of b606cc1 at
       -40 and 125 C: Vbc 0.308 to 0.367 V and Vce 0.308 to 0.504 V at every
       corner. obuf into 60 fF a side: 0.318, 0.364 and 0.391 V peak to peak
       at slow, tt and fast (design run).
   * - R22
     - The edge model and its loop arithmetic left out the pump's 100 kohm
       and 1 pF low-pass on vctrl and took Icp from the DC sweep. With the
       branch carried, fast fell to 2.99 MHz against 3 MHz.
     - Blocks loop_bandwidth_low
     - The model bench fits the idle pump's admittance over 0.3 to 20 MHz at
       0.35, 0.6 and 0.85 V as a capacitor beside a series R-C, carried as a
       third filter state in the edge model and a term of ``noise.Loop``.
       Icp is the detector's charge per skew. The branch is now 400 kohm and
       0.25 pF, the same 1.6 MHz corner with a fifth of the load on vctrl
       (``doc/notes/model-pump-node.rst``).
     - Rows loop_bandwidth_low, loop_bandwidth_high and loop_phase_margin
       (``model``). Sign-off run: 4.43 to 6.43, 3.90 to 6.29 and 3.74 to 6.52 MHz and at least 59.7, 58.2 and 59.8 deg at tt, slow and fast. The halved_pump_mirror fault still fails loop_bandwidth. ``tests/test_noise.py`` checks
       the loop arithmetic with the branch against a figure computed by hand.
   * - R23
     - The model's static offset was one charge fitted at 0.6 V held by an
       ideal source, and the transistor loop's error fell about 20 ps within
       some 20 ns near 200 ns at tt. step_agreement read 25.0, 32.0 and
       35.2 %.
     - Blocks step_agreement
     - The zero-charge skew is measured on the settling run's own filter node
       with its own ref source and fb driver at 0.35, 0.6 and 0.85 V, and the
       model interpolates it, with Icp following the charge per skew over
       vctrl. The 200 ns step was numerical: a 50 ps largest step resolved
       the pfd's reset ramp as 104 or 110 ps from cycle to cycle. The
       settling run now steps at most 10 ps
       (``doc/notes/loop-settling-200ns.rst``,
       ``doc/notes/loop-step-agreement.rst``).
     - Row step_agreement (``loop``). Sign-off run: 8.8, 10.3 and 11.0 % at tt, slow and fast, with settled offsets of 2.96, 0.31 and -1.89 ps and lock in 299, 529 and 364 ns.
   * - R24
     - The trim moved only on amp_lo or amp_hi, which never set at code 8,
       so it kept code 8 everywhere and the tank kept 0.289 to 0.377 V a
       side over the corners and ends. A 4, 2, 1 search from 8 never reached
       code 0.
     - The set-point trim existed only in form
     - amp_set, a new output of aac, compares a DC-coupled HBT pair on the
       tank with a reference made of diodes and rppd dividers that cancels
       vcc, through a comparator on vcc with inverters on vdd. TRIM runs a
       4-bit successive approximation on amp_set over codes 0 to 15 and sets
       trim_miss where amp_set stays high at 15 or low at 0. The edge model
       and the aac bench run the same search
       (``doc/notes/aac-trim-decision.rst``).
     - Rows amplitude_window_low/high, amplitude_flags_clear, trim_cold_to_hot
       and trim_hot_to_cold (``aac``, at the kept code). The cocotb cases
       trim_steps_up, trim_steps_down and trim_miss_below_code_0 check the
       kept code and the sign of every step. The table below gives the
       amplitude at the kept code.
   * - R25
     - tspc4 ran from a 0.9 vdd divider but was clocked at full vdd, so
       xfbdiv.xmp1c saw 1.331 V at tt and 1.381 V at fast.
     - Oxide over its limit
     - Every tspc4 regulates its own stage rail (an NMOS diode near its
       zero-temperature-coefficient point times a rhigh ratio of 2.02, a
       five-transistor amplifier and a 40 um PMOS pass device) and clocks its
       stages through two inverters on that rail. The output buffer stays on
       vdd, so fb keeps its full swing. A rail shared with the converter's
       last stages was tried and failed at fast and -40 C
       (``doc/notes/tspc4-regulated-rail.rst``).
     - Rows divider_lv_stress (``divchain``) and divider_lv_stress_ends
       (``divlevels``), lock_count and lock_correction (``loop``). Sign-off
       run: divider_lv_stress 1.247, 1.265 and 1.309 V at tt, slow and fast, 1.242 to 1.309 V at -40 and 125 C, and lock_count and lock_correction met at every corner. The chain delay of the loop bench is 763, 933 and 656 ps.
   * - R26
     - The logic runs on ref/4, so a reference that stops after lock froze
       it with locked asserted.
     - A lost reference read as locked
     - A watchdog in the fbclk domain sees the ref/4 heartbeat stop, drops
       locked within 10 fbclk periods of the last clk edge and sets the
       sticky FLAGS bit 5 (ref_lost), which only a restart or a reset clears
       (``doc/notes/logic-lost-reference.rst``).
     - The cocotb case reference_lost_after_lock (locked low 67.1 ns after the
       last clk edge, FLAGS 0x22 once the reference returns), the watchdog
       sweep of ``tests/logic/test_watchdog.py`` (83 to 299 MHz fbclk, no
       false trip) and the Icarus reset test with clk stopped.

The table below sets the tank amplitude a side at the kept code against the
amplitude at code 8, where the trim stayed before (``aac``, design runs of
35c0747 and the amplitude set-point note, schematic). The kept code is given
in brackets.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - -40 C
     - 27 C
     - 125 C
     - Code 8 before (-40, 27, 125 C)
   * - tt
     - 0.355 (7)
     - 0.338 (7)
     - 0.329 (9)
     - 0.337, 0.320, 0.347
   * - slow
     - 0.334 (5)
     - not run
     - 0.328 (7)
     - 0.289, not run, 0.314
   * - fast
     - 0.334 (10)
     - not run
     - 0.333 (10)
     - 0.377, not run, 0.362

The whole spread is 0.328 to 0.355 V a side against 0.289 to 0.377 V. Only the
aac bench and the model run the amp_set search. The other oscillator benches
still run at code 8, which is listed in ``signoff/pending`` (trim_benches).

7. Sign-off run of the repaired design
--------------------------------------

``.ci/run`` ran on a clean clone of cc62044 with an empty HOME and no other
work on the machine. It took 35.0 minutes (2102 s) on 8 cores: spec stage
27.0 minutes, faults 7.5. dolac and divq ended SIGNOFF OPEN with every failure
on the pending list, and the three faults were caught. 48 of the 53 spec items
of dolac passed. The five that failed are the quadrature row on the schematic
and the four flow rows, which are not built. The logic bench ran 22 cases with
no failure outside the listed miss stuck_hold. Power of the whole transistor
deck in lock is 33.6 mW at tt (35.2 mW before the flat CML bias), 29.3 mW at
slow and 40.8 mW at fast, where no row applies.

The table gives the CPU minutes of ngspice in that run, with the totals of the
run of aadfb73 beside them. The loop bench grew by the settling run's 10 ps
steps and the aac bench by its trim search, which visits four or five codes
at each temperature. The model bench, tuning, drift, quad and spur took less.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 17 17

   * - Bench
     - tt
     - slow
     - fast
     - Total
     - aadfb73
   * - loop
     - 16.6
     - 17.0
     - 20.2
     - 53.8
     - 48.1
   * - tuning
     - 8.0
     - 9.0
     - 9.5
     - 26.4
     - 34.2
   * - model
     - 9.0
     - 8.2
     - 9.2
     - 26.4
     - 28.4
   * - aac
     - 8.9
     - 6.9
     - 5.1
     - 20.9
     - 15.0
   * - drift
     - 6.2
     - 6.3
     - 6.9
     - 19.4
     - 22.3
   * - divchain
     - 4.0
     - 3.2
     - 4.7
     - 11.9
     - 11.1
   * - quad (20 samples)
     -
     - 9.8
     -
     - 9.8
     - 15.7
   * - stress (both ends)
     - 2.9
     - 2.6
     - 3.3
     - 8.9
     - 13.8
   * - divlevels (both ends)
     - 2.4
     - 2.2
     - 1.9
     - 6.4
     - 7.6
   * - divq quad (20 samples)
     -
     - 5.6
     -
     - 5.6
     - 9.0
   * - jitter
     - 5.1
     -
     -
     - 5.1
     - 7.8
   * - logic
     - 4.8
     -
     -
     - 4.8
     - 4.4
   * - spur
     - 1.3
     - 1.3
     - 1.5
     - 4.1
     - 8.1
   * - pump
     - 0.1
     - 0.1
     - 0.1
     - 0.3
     - 0.4

In all, 198.4 CPU minutes in dolac and 5.6 in divq, against 216.9 and 9.0.

A second run of ``.ci/run`` on a clean clone of bc3665f, which adds the
records and one change in the logic (amp_set crosses into clk in the range
flags' synchroniser), gave the same figure for every row of dolac and divq
and took 34.8 minutes (2089 s: spec stage 26.5 minutes, faults 7.7), with
198.3 CPU minutes of ngspice in dolac and 6.1 in divq.

Each block's shortest bench was run again outside CI at the four crossings
on the repaired design (design runs of 13167b2, schematic, a scratch
configuration that is not kept). The table gives what they showed.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Bench
     - Result at the crossings
   * - ``aac``
     - Met at all four: tank amplitude 0.315 to 0.353 V a side at the kept
       code, flags clear, amp_hi margin at least 0.010 V (ss with bcs
       passives), detector emitter at least 0.248 V, aac power at most
       0.63 mW.
   * - ``divlevels``
     - The chain divides by 32 at all four and at -40 and 125 C of each,
       including ss with bcs passives at 125 C, where it miscounted before.
       Vce is at least 0.306 V and Vbc at most 0.363 V. At ss with bcs
       passives the LV peak in tspc4 is 1.337 V at -40 C and 1.339 V at
       125 C against 1.32 V, and 1.309 V at ff with wcs passives. Listed.
   * - ``spur`` and ``pump``
     - Met at fast and hot with low supplies and at both passive crossings:
       pfd_overlap 151.5 to 205.5 ps, ref_spur -50.8 to -59.4 dBc, mismatch
       within 2 %, hold error at most 3.2 mV. At slow and cold the spur
       bench still stops at its settling check (lock ripple 1.52 against
       0.57 mV over the two halves of its window), so pfd_overlap has no
       figure there. Listed. The pump current spread is 4.3 % there.

8. The drawn quadrature divider
-------------------------------

divq is drawn by layout/divq.py, a klayout.db script that places the kit's
PCells (nmos, npn13G2, rppd, cmim, ptap1, via_stack) at coordinates written in
the script and draws their wires by hand. The master latch (I) and the slave
latch (Q) are one drawing mirrored about a vertical axis, the four output
tracks run the full width of both latches with grounded shields between the
pairs, and the Q dummy sits right of the slave with the I and Q feeds drawn
alike (``doc/notes/divq-layout.rst``, plot ``doc/divq_layout.png``). Both
configurations simulate its capacitance-only extraction, so every bench of
the loop now carries the drawn divider and divq's wire estimates have left
its schematic. Figures marked "design run" come from ``signoff sim`` while the
block was being changed. Figures marked "sign-off run" come from the run of
``.ci/run`` on a clean clone of 6579c69 described at the end of this section.

Matching came first. With mismatch off, one device group at a time was
offset at slow in a copy of the quad testbench, and the sensitivities times
the kit's mismatch sigmas gave 0.99 deg of phase sigma against 1.27 deg
measured (``doc/notes/divq-matching.rst``). The clock-pair threshold (0.72 deg)
acts through the current it steers, so a longer device at the same gate area
helps where a larger coupling ratio does not, and the kit draws the npn13G2
area mismatch once for each instance whatever its Nx, so only more instances
average the hold pairs (0.60 deg). The table gives the 20-sample runs of the
quad testbench of the divq configuration (slow, 0.28 V tank).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Sizing and netlist
     - Worst of 20
     - Sigma
     - Mean phase
   * - 1d6784e, schematic with estimates (design run)
     - 3.29 deg (18)
     - 1.27 deg
     - -90.15 deg
   * - clock pairs 10.4/0.2 um in place of 16/0.13 um (design run)
     - 2.15 deg (18)
     - 1.00 deg
     - -90.13 deg
   * - and each hold HBT as two Nx=1 halves, 16473e8 (design run)
     - 1.33 deg (8)
     - 0.70 deg
     - -90.09 deg
   * - the same drawn, ae8d818, extracted (design run)
     - 3.55 deg (17)
     - 1.00 deg
     - -89.23 deg
   * - half pairs on their own emitter nodes, extracted (sign-off run)
     - 1.41 deg (4)
     - 0.56 deg
     - -89.75 deg

The extraction folded the two Nx=1 halves of each hold HBT, which shared all
three nets, into one nx=2 device, and so drew one area mismatch where the
layout has two. Each hold pair is now two half pairs, each on its own emitter
node and on half of the hold clock device (5.2/0.2 um, ng=2), so the eight hold
HBTs stay apart in the extracted netlist (``doc/notes/divq-hold-split.rst``).
div2's wire estimates were raised to the extracted wiring of the drawn Q
dummy (gp, gn 10.5 fF, mp, mn 9.2 fF, sp, sn 10.2 fF, op, on 6.4 fF), because
div2 will be drawn like the dummy and a lighter I load left I and Q 0.6 deg
apart. With the split and those estimates the 8 GHz div2 behind divq divides
in every sample at slow, which it did in only 10 of 20 samples on the first
drawing of the matching sizes. The remaining mean offset of about 0.25 deg
lies between the div2 schematic and the drawn dummy and goes when div2 is
drawn.

``make quad200`` runs 200 fixed-seed samples of the loop configuration's quad
testbench at slow. The table gives its two runs.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Run
     - Samples
     - Mean phase
     - Sigma
     - Worst
   * - 16473e8, schematic with estimates (design run)
     - 199 of 200
     - -90.01 deg
     - 0.75 deg
     - 2.63 deg (81)
   * - 6579c69, extracted divq (design run)
     - 200 of 200
     - -89.75 deg
     - 0.63 deg
     - 1.74 deg (99)

In the first run, 3 of 199 samples lay above 2.0 deg (81, 47 at 2.35 deg,
149 at 2.27 deg), and sample 158 stopped in the testbench's clock common-mode
preset, where a rise of 1.7 mV gave a secant gain of 2.2. The preset now keeps
its first start value when the rise is under 2 mV (70ecc5b), which also lets
the testbench run at slow with mismatch off. On the extracted divq every one
of the 200 samples lies within 2.0 deg.

The drawn block passes the kit's DRC deck with no error, its 73 devices and 37
nets match LVS, and its extraction holds 316 fF of wiring in 15,129 um2
(sign-off run). The fourth fault, dropped_divq_via, leaves out the via from
the qp track to the Q dummy's feed, and LVS finds the open ("port qp lacks 1
cap_cmim top plate"). The row quadrature_drawn is met on the extracted divq,
but its testbench loads divq with div2 and obuf and feeds it from bias, which
are not drawn, so the row is not judged as drawn and stays on the pending
list with its figure.

The table sets the schematic of the final sizing (design runs of a29bc35
with ``--schematic``, the same divq and div2 netlists as 6579c69) against the
extracted divq (sign-off run), the schematic figure first in each cell.
divider_fmax falls most, because the wiring of
divq's emitter and clock nodes slows the first stage, and at slow it keeps
1.0 GHz over its limit of 18 GHz. The schematic's quadrature is no reference
now: its divq carries no wire loads, while div2 on I carries the estimates of
the drawn dummy, so Q runs light and the 20 samples sit 1.70 deg from
quadrature on average (sigma 0.88 deg, design run of 6579c69 with
``--schematic``).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - slow
     - fast
   * - quadrature, worst of 20 (schematic / extracted)
     -
     - 2.98 (11) / 1.40 (4)
     -
   * - ref_spur, dBc
     - -55.92 / -56.05
     - -56.33 / -56.39
     - -58.28 / -58.29
   * - lock_count and lock_correction
     - met / met
     - met / met
     - met / met
   * - divider_fmax, GHz
     - 32.13 / 25.38
     - 22.38 / 19.00
     - 32.88 / 31.38
   * - chain delay in the loop deck, ps
     - 799.9 / 773.9
     - 944.9 / 945.4
     - 662.7 / 664.6
   * - chain delay in the divchain testbench, ps
     - 796.1 / 798.9
     - 930.9 / 931.8
     - 667.6 / 692.0
   * - divq current, mA
     - 5.60 / 5.58
     - 4.34 / 4.33
     - 6.94 / 6.92
   * - power of the whole deck in lock, mW
     - 33.29 / 33.25
     - 28.89 / 28.91
     - 40.47 / 40.04

The divider benches were run again at the four crossings with the extracted
divq (design runs of 6579c69, the scratch configuration of section 7, quad
with mismatch off). The chain divides by 32 at all four and at -40 and 125 C
of each (divlevels). divider_fmax reads 23.5, 23.5 and 25.4 GHz and the
quadrature 0.26, 0.004 and 0.28 deg at slow and cold, at fast and hot with
low supplies and at ff with wcs passives. At ss with bcs passives both
testbenches stop. In the quad testbench the second div2 miscounts in the
first run, and in the rerun to 2.8 ns the Q dummy reads 4.77 GHz from 16 GHz.
divchain finds no clock-low phase with fb low in its preset run. The drawn
divider's margin at that crossing therefore has no figure, and it is listed
with the corners in ``signoff/pending``.

``.ci/run`` ran on a clean clone of 6579c69 with an empty HOME and no other
work on the machine. It took 26.9 minutes (1614 s) on 8 cores: spec stage
21.5 minutes, faults 5.1. dolac and divq ended SIGNOFF OPEN with every failure
on the pending list, and the four faults were caught. 49 of the 53 spec items
of dolac passed, the four that failed being the flow rows, which are not
built. A run of 6ba641f before it stopped in the loop bench at slow, where two
workers that share the corner's folder rewrote ngspice's start-up file while
the other read it (``doc/notes/loop-spiceinit-race.rst``). The table gives
the CPU minutes of ngspice in the run of 6579c69, with the totals of the run
of cc62044 beside them. The extraction made divchain slower. The model and
aac benches, which the drawn divider barely touches, took 25 and 20 % less
than in the run of cc62044, so the fall in the total can't be read as the
design's.

.. list-table::
   :header-rows: 1
   :widths: 24 14 14 14 17 17

   * - Bench
     - tt
     - slow
     - fast
     - Total
     - cc62044
   * - loop
     - 12.1
     - 11.7
     - 12.8
     - 36.5
     - 53.8
   * - tuning
     - 6.7
     - 7.1
     - 7.1
     - 20.9
     - 26.4
   * - model
     - 6.6
     - 6.5
     - 6.8
     - 19.9
     - 26.4
   * - divchain
     - 6.6
     - 4.8
     - 6.9
     - 18.3
     - 11.9
   * - aac
     - 6.9
     - 5.6
     - 4.3
     - 16.8
     - 20.9
   * - drift
     - 4.7
     - 4.5
     - 5.2
     - 14.5
     - 19.4
   * - quad (20 samples)
     -
     - 8.5
     -
     - 8.5
     - 9.8
   * - stress (both ends)
     - 2.6
     - 2.5
     - 2.7
     - 7.8
     - 8.9
   * - divlevels (both ends)
     - 1.7
     - 1.5
     - 1.8
     - 5.0
     - 6.4
   * - divq quad (20 samples)
     -
     - 4.7
     -
     - 4.7
     - 5.6
   * - jitter
     - 4.5
     -
     -
     - 4.5
     - 5.1
   * - spur
     - 1.1
     - 1.3
     - 1.4
     - 3.8
     - 4.1
   * - logic
     - 3.0
     -
     -
     - 3.0
     - 4.8
   * - pump
     - 0.1
     - 0.1
     - 0.1
     - 0.2
     - 0.3

In all, 159.8 CPU minutes in dolac and 4.7 in divq, against 198.4 and 5.6.

A second run of ``.ci/run`` on a clean clone of 3dab5b9, which adds the
records of this section and the crossings to 6579c69, gave the same figure
for every row of dolac and divq and took 27.0 minutes (1620 s), with 158.2
CPU minutes of ngspice in dolac and 4.6 in divq.


9. Routed logic, drawn neighbours and the standing specification
----------------------------------------------------------------

The changes below were made for the closing review, each with the design runs
that decided it (schematic unless stated, drawn blocks extracted). The
sign-off run of a2a6cd2, which the datasheet and the README report, holds
every one of them but the fixes of d558f55, which the datasheet gives with
their design runs.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Part
     - Change
     - Runs and figures
   * - Logic flow
     - flow/run.sh runs the stock OpenROAD flow on the logic (slow and fast
       Liberty, 0.1 ns margins, tracks on the cells' grid, clusters of 8),
       then the kit's fillers. benches/flow.py times the routed block at each
       Liberty alone with a 5 % derate, runs the kit's DRC deck and
       run_lvs.py, and reads the power at the typical Liberty.
     - Design run of 21ee587: setup 0.29 ns, hold 0.11 ns, LVS match, 3.31 mW,
       1836 cells on 225.5 um square. Two global density markers (Metal2
       24.9 %, Metal3 29.0 %) after four attempts at utilisation and fill
       (doc/notes/flow-logic.rst).
   * - Drawn neighbours
     - div2, obuf and bias drawn with the kit's PCells (layout/cml.py shared
       with divq), their wire estimates removed, obuf's 40 um output wire
       moved to the level above.
     - Design runs of 8069a63: quadrature_drawn 1.352 deg worst of 20 at slow,
       now judged as drawn; divider_fmax 25.00, 18.62 and 31.00 GHz.
   * - Trim in every bench
     - The oscillator benches search the trim on amp_set as the logic does,
       from the amplitude testbench's preset and at its trial length, and
       run the kept code again while vtail still moves. quad keeps code 8.
     - Design runs of 7a31c7e: stress at slow keeps 5 and 7 at -40 and
       125 C, as the aac testbench does; its 4.5 ns trials had kept 10 and
       12.
   * - Tail noise (R20)
     - vtail filtered through 2.6 Mohm and 6 pF once a timer from en has run
       out (10 to 24 us), the tail device at 0.16 um.
     - jitter at tt, design run of c567771: oscillator -99.80 dBc/Hz at
       1 MHz (was -94.14), tail path -114.1, amplitude loop unity 0.13 MHz
       with 93.7 deg (doc/notes/aac-tail-filter.rst).
   * - Kvco budget
     - Three attempts at a flatter gain (two varactor pairs, a band-switched
       share, a wider PMOS pair), none kept.
     - loop_bandwidth fell to 2.64 and 2.84 MHz at tt, because the flatter
       oscillator drifts less than vpreset's slope assumes
       (doc/notes/vco-kvco-budget.rst).
   * - Lock detection
     - pwin flags up or dn alone for longer than a window of about 500 ps,
       and the logic sets lol when the flag wins 16 net cycles in LOCKED.
     - spur, design runs of a3568ca: window 481, 541 and 389 ps at tt, slow
       and fast; stuck_hold sets lol 1.15 us after LOCKED (was 315.5 us).
   * - Crossings
     - dolac/crossings.py and make crossings; a tspc4 rail of 1.97 vref,
       withdrawn.
     - Design runs of 4fea147: tspc4 1.304 V at ss with bcs passives (was
       1.337), but the chain's count failed at tt and -40 C in the sign-off
       run of a2a6cd2, so the rail is back at 2.02 vref (d558f55).
       pfd_overlap 299.2 ps at slow and cold and the divider at ss with bcs
       passives and 125 C stand as misses (doc/notes/corners-crossings.rst).

The sign-off run of a2a6cd2 took 59 minutes on 8 cores (spec stage 45.9,
faults 12.8) and 323.8 CPU minutes in dolac and 10.7 in divq, against 26.9
minutes and 164.5 CPU minutes for 6579c69. The loop bench took 85.6 of them
(34.9 before), mostly the settling run with the whole pwin (726 to 799 CPU s
a corner against 255 to 269). Placing only pwin's input gates there
(30218b9) gave 303 and 302 CPU s at tt and slow with every lock row met, but
at fast the settling run's operating point failed with the self-heating of
the drawn bias block's xq2 reading NaN, as the tuning anchor at slow had, so
it was withdrawn (69071ef).
The trim search adds three to four oscillator runs to each oscillator bench
and corner, the flow bench 14.9 minutes, and the extracted div2, obuf and
bias carry every MOS finger as its own device. The CI aim of 45 minutes is
not met by that run.
