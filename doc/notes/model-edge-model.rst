Edge-by-edge model of the loop
==============================

1. Design
---------

The model in ``dolac/model.py`` steps the PLL from one event to the next:
reference edges, fb edges, the end of each detector cycle and the start of the
oscillator. Between events the pump current is constant, so the filter is
solved in closed form and the oscillator phase is the integral of
f(band, vctrl, T) over the known vctrl(t). An fb edge falls one chain delay
after the oscillator phase passes a multiple of 32 cycles, and every fourth fb
edge is an fbclk edge. The same event loop runs the sequencer of the control
logic cycle by cycle on clk = ref/4, with the logic's own timings.

Every parameter comes from block runs at the corner, made in the same run of
``benches/pll.py model`` and written with ``Fit.save()`` to ``model_fit.txt``.
The table below lists them.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Part
     - Measured as
     - Used as
   * - Pump
     - Up and down current over vctrl 0.05 to 1.15 V, DC sweep at six
       temperatures from -40 to 125 C
     - Ratio of up to down, and the change of both over temperature
   * - Detector
     - Overlap of up and dn, the fb skew of zero net charge and the charge per
       skew at vctrl 0.6 V, from pfd and cp with real clock edges
     - Overlap of each cycle, and Icp = (up + down) / 2 at 0.6 V and the
       corner's temperature
   * - Zero-charge skew
     - pfd and cp on the settling run's filter node with its ref source and
       fb expression, at vctrl 0.35, 0.6 and 0.85 V, five cycles
     - One charge a cycle, interpolated in vctrl, that makes the model's
       static offset equal to the measured one, and the change of Icp over
       vctrl from the charge per skew of the same runs
   * - Filter
     - R1, C1 and C2 fitted to the lpf block's admittance at five temperatures
     - Closed-form solution between events
   * - vctrl node
     - Pump output fitted over 0.3 to 20 MHz at 0.35, 0.6 and 0.85 V as a
       capacitor beside a series R C (its amplifier input low-pass),
       varactors by the charge of each control step in the oscillator runs,
       top-level wire from the netlist
     - Capacitors added to C2, and the branch as a third state of the filter
   * - Oscillator
     - Band 16 at five control voltages and -40, 0, 40, 85 and 125 C; bands 0
       and 31 at three voltages at the model temperature nearest the corner's
     - 1/f^2 of band 16, plus a term in (band - 16) and (band - 16)^2 for the
       bank, each as a monotone cubic in vctrl
   * - Chain
     - Tank to fb, stage by stage, with the chain on the oscillator of the
       band 16 run nearest the corner's temperature
     - Delay of every fb edge
   * - Hold
     - vctrl with bias and pump in hold, DC sweep over temperature
     - vctrl while cp_hold is set
   * - Amplitude loop
     - vtail at trim 0, 8 and 15, the range flags' thresholds over temperature
       with the tank at rest, and vtail's settling after the preset start
     - amp_lo and amp_hi at every trim code and temperature
   * - Set-point comparator
     - Tank amplitude and the comparator's input difference in the runs at
       trim 0 and 15, and the amplitude at which that difference is zero
     - amp_set at every trim code

2. Oscillator runs
------------------

Each temperature is one run that steps vctrl through 0.2, 0.35, 0.6, 0.85 and
1.0 V through 1 kohm, 2 ns a step. The varactor bias nodes (vbvar and vtc) are
held by a source at their DC value with the tank at rest. Under oscillation
they carry no DC current beyond their bias network's, so they end there, but
a free run takes 40 ns or more to get there. The frequency of each step is the
settled value of three 0.4 ns windows at its end, because the varactor gates
still relax through their 5 kohm bias resistors. A point that does not rise
above the one below it is left out and counted. The note on the model's
oscillator curves gives the runs that set this.

3. Sequencer
------------

The sequencer follows the logic's states with the counts below, in cycles of
clk. The search counts fbclk edges in each window, so its result carries the
count quantisation of one count (31.25 MHz at the oscillator) and ends one bank
step plus one count from the target at worst, before the neighbour is counted.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - State
     - Cycles
   * - BIAS
     - 125
   * - AMP
     - windows of 128 until 112 to 144 fbclk counts and unchanged flags, time-out 6,250
   * - TRIM
     - one window of 128 a step, binary from code 8
   * - SEARCH
     - 64 to settle and 512 counted for each band, five bands and the neighbour
   * - CLOSE
     - 125
   * - LOCKED
     - four windows of 128 with the count difference within 1

4. Ramps and loop figures
-------------------------

Each ramp starts the logic at -40 or 125 C with the reference at 15.6, 16.0 or
16.4 GHz divided by 32, waits for the lock flag, then takes the temperature to
the other end in 40 us and back in another 40 us, 0.5 C a step. A loss is a
search that ends anywhere but in lock, a set lol, a phase error over half a
reference period, or a band that differs at the end. vctrl is taken at every
clk edge in lock. Every 64 steps the operating point (temperature, band,
vctrl) is kept, and the open loop Icp Z(s) Kvco / (N s) exp(-s Td) is
evaluated there, with Td the chain delay plus the detector-to-pump delay. Z(s)
holds C2 and the node, R1 C1, and the pump's series branch.
bw_mhz is the bandwidth with the least margin to 3 or 8 MHz, and pm_deg the
lowest phase margin.

5. Limits of the model
----------------------

* The pump current of a stretch is taken at vctrl at its start, and a stretch
  ends after 20 mV of change.
* The zero-charge skew is measured at the corner's temperature only, and the
  charge per skew at vctrl 0.6 V only.
* The pump node is fitted at 0.35 to 0.85 V and held flat outside. Above about
  8 MHz the idle pump's conductance falls as f squared below the branch's,
  which the fit can't hold (``model-pump-node``).
* The bank term is fitted at one temperature, so the bank capacitance is taken
  as constant over temperature.
* The amplitude loop is a first-order lag of vtail toward a value linear in
  trim between codes 0, 8 and 15, with the measured time constant.
* amp_set compares an amplitude linear in trim between codes 0 and 15 with the
  target, at the bank temperature only, and leaves out the comparator's offset.
  At tt this keeps code 8 where the aac testbench keeps code 7.
* The oscillator starts at full amplitude when aac_en rises (plus any start
  delay a testbench sets), and its phase noise is not modelled.
