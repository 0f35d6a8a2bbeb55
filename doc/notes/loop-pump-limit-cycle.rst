Limit cycle of the settling run through the pump's replica amplifier
===================================================================

1. Design
---------

The settling run of ``benches/pll.py loop`` closes the transistor bias, pfd,
cp and lpf around the fitted oscillator and divider stand-in (``vcofb_aid``).
It starts from the held vctrl with the reference 200 ps late and runs 1.5 us.
The lock rows read the time after which the phase error stays within 5 ps of
its mean over the last 100 ns.

In cp the up source xm10 takes its gate (vgp) from the replica amplifier,
which drives the quarter-size replica branch so that its output (rep) equals
vctrl. The amplifier's input is vctrl itself, with no filtering.

2. Failure
----------

The settling run at tt (schematic blocks with C2 at 0.2 pF and xm4 at 7 um, fit from the same run
of the loop bench) did not settle. Its phase error swings 15.4 ps peak to peak
over the last 100 ns about a mean of 15.7 ps, against the model's 18.5 ps
static offset. The swing is not a slow tail. It is a sustained oscillation at
34.5 MHz that starts near 220 ns and keeps its amplitude to the end of the run,
with vctrl moving 82 mV peak to peak. Each reference edge then moves vctrl by
up to 17 mV, about ten times what the pump charge of a 7 ps error gives on the
0.55 pF node.

3. Cause
--------

The replica amplifier follows the vctrl step of every pump pulse and the
limit cycle with a lag of about 6 ns, and its output vgp sets the up current of
the next pulse. The idle follower lags vctrl in the same way, and the charge
held on sp and sn at the idle voltage is shared into vctrl at each switch
edge. Both paths add charge that grows with the recent motion of vctrl, so the
loop's damping at 30 to 40 MHz turns negative although the linear loop has
60 deg of margin at 7.3 MHz (model, band 16, vctrl 0.63 V, tt).

The scratch settling runs below isolate the paths. They use the same deck,
fit and 600 ns of run unless stated, with one change each to cp or lpf. The
changes marked ideal are diagnostic only and are not candidates for the
design.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Phase error after 400 ns
   * - None
     - 34.5 MHz limit cycle, 15.4 ps peak to peak
   * - Behavioural pump (cp_aid, 117 uA)
     - no limit cycle, 19 to 24 ps
   * - idle driven ideally from vctrl
     - limit cycle at half the amplitude
   * - vgp held ideally at 0.766 V
     - no limit cycle, 18.4 to 19.1 ps
   * - Miller capacitor xccr four times larger
     - the loop loses lock
   * - C2 back at 0.33 pF
     - 35.0 MHz limit cycle, 8.8 ps peak to peak
   * - Amplifier input through 100 kohm and 1 pF
     - settled, 18.2 ps
   * - Amplifier input through 20 kohm and 1 pF
     - settled, 18.2 to 18.7 ps

The reduction of C2 from 0.33 to 0.2 pF raised the vctrl step of each edge
and made the limit cycle large enough to fail the 5 ps band, but the cycle is
present with the old C2 as well.

4. Fix
------

The amplifier must see vctrl through a low-pass filter well below the
limit cycle and well above the rate at which vctrl moves in lock. The up and
down currents still match at DC, because the replica follows the filtered
vctrl exactly in steady state. The 1.5 us settling runs at tt below feed the
input of xm32 and xm37 from vctrl through a resistor and 1 pF. They used an
ideal resistor and capacitor in a scratch copy of the netlist, and the
mismatch is the phase step's disagreement with the edge model. The runs with
the pump current cut to 5.5/7 (xm4 at 5.5 um) are compared with the model fit
of the uncut pump with both pump currents scaled by 5.5/7, not with a new fit.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Pump
     - settle_ns
     - phase_offset_ps
     - step_mismatch_pct
   * - As drawn, no filter
     - not settled
     - none
     - 23.5
   * - As drawn, 100 kohm
     - 297.2
     - 17.5
     - 14.6
   * - As drawn, 20 kohm
     - 175.3
     - 17.5
     - 24.9
   * - xm4 at 5.5 um, no filter (600 ns)
     - not settled
     - none
     - not computed
   * - xm4 at 5.5 um, 100 kohm
     - 342.1
     - 17.5
     - 15.3
   * - xm4 at 5.5 um, 20 kohm
     - 338.1
     - 17.5
     - 17.6
   * - xm4 at 5.5 um, rppd and cap_cmim
     - 345.1
     - 17.5
     - 15.4

Most of the remaining mismatch is in the first 100 ns of acquisition, where
the transistor run trails the model by about one reference cycle (13 ps rms
difference over the first 50 edges, 1.2 ps after 800 ns, as drawn with
100 kohm). Its cause was not found. The last row uses the kit's devices in
place of the ideal ones: an rppd resistor of 0.5 by 192 um (about 100 kohm)
and a cap_cmim of 25.8 by 25.8 um (1 pF).

5. Drawn fix
------------

The pump now holds that filter. xrcf (rppd, 0.5 by 192 um, about 100 kohm) and
xccf (cap_cmim, 25.8 by 25.8 um, 1 pF) feed node vcf, which drives the gates of
xm32 and xm37 in place of vctrl, with a wire load of 3 fF on vcf. Its corner
at 1.6 MHz lies below the limit cycle and the loop bandwidth and far above the
rate at which vctrl moves in lock.

The table gives the benches run with ``signoff sim`` on the schematic with
that pump (xm4 at 5.5 um). The loop bench's own fit holds the oscillator at the
corner temperature, and its ten transistor cycles start from the presets of
``loop-lock-correction``.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - pump_current_flat (pump), %
     - 2.18
     - not run
     - not run
   * - pump range at 0.2 and 1.0 V (spur), %
     - 0.067, -0.068
     - not run
     - not run
   * - ref_spur (spur), dBc
     - -54.9
     - not run
     - not run
   * - hold_error (spur), mV
     - 0.58
     - not run
     - not run
   * - settle_ns (loop)
     - 199.8
     - 249.4
     - 447.2
   * - phase_offset_ps (loop), transistors and model
     - 15.4, 8.8
     - 2.0, -1.9
     - -1.8, 8.4
   * - step_mismatch_pct (loop)
     - 24.6
     - 25.7
     - 35.2

At tt the acquisition agrees closely, and about two thirds of the squared
difference comes after 400 ns, where the transistor loop settles 6.7 ps later
than the model's static offset. The model takes that offset from the detector
run with vctrl held by a source at 0.6 V, while the settling run has the real
filter and a stand-in fb edge without the divider's output stage. With the
tail's mean difference removed the mismatch would be 14.9 %. A scratch settling
run at tt with the detector bench's clock edges and the fb stand-in through
the same two inverters gave 21.8 ps of offset and 43 %, so the edge shape is
not the cause. At slow the transistor loop trails the model by about 20 ps
from 25 to 100 ns, which it led before the filter (mismatch 19.7 % then). The
cause of both differences is not yet found, and step_agreement stays missed.

The filter also changes the pump's capacitance at vctrl that the model bench
measures at 20 MHz, from 100 to 179 fF at 0.6 V (tt), because the replica no
longer follows vctrl there. The model bench (``make model-cases``) then gives
the loop figures below, all met.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure (model)
     - tt
     - slow
     - fast
   * - loop bandwidth, MHz
     - 5.03 to 6.41
     - 4.11 to 6.38
     - 3.32 to 7.07
   * - phase margin, deg
     - 59.7
     - 57.4
     - 59.5
   * - ramp vctrl, V
     - 0.541 to 0.742
     - 0.501 to 0.775
     - 0.489 to 0.789
   * - ramp losses
     - 0
     - 0
     - 0


6. Later change
---------------

The model's figures above took the pump's node as its capacitance at 20 MHz,
which leaves out the series branch that this low-pass puts on vctrl. With the
branch in the model the fast corner's lowest bandwidth fell to 2.99 MHz, so
the low-pass is now 400 kohm and 0.25 pF with the same corner
(``model-pump-node``). The settling runs above took steps of up to 50 ps, at
which the pfd's reset delay jumped between two values. The settling run now
takes 10 ps at most (``loop-settling-200ns``).
