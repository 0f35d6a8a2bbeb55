Start of the ten transistor cycles and the pulse judge
======================================================

1. Design
---------

The lock_count and lock_correction rows come from ten reference cycles of the
whole transistor deck (``benches/pll.py loop``, ``lock_cycles``). The deck is
started in lock: band and trim as the edge model's cold start picks them,
vctrl and the filter's mid node at the voltage that gives 16 GHz, and the
reference 20 ps after the first fb edge of a short run with the reference held
off (``lock_start``). Each pump pulse after the sixth edge must move vctrl the
way its phase error asks.

2. Failure
----------

lock_correction was missed at tt, slow and fast with the 5.5 um pump (loop
bench, ``signoff sim``, schematic). At tt the errors of the eleven edges ran
from -35 ps through +31 ps to -50 ps, so the deck was far from lock, and the
pulse at edge 6 (-23.8 ps) was read as a rise of 1.5 mV.

3. Cause
--------

Four faults of the bench, none of the circuit, added up.

* The tank was preset to 0.3 V a side by ``.ic``. The coil's 1.76 ohm carries
  that preset as a DC current of 170 mA in its inductance, so the tank started
  at 7 V peak to peak between tp and tn and took about 5 ns to come down to its
  1.36 V. Through the varactors this lifted vctrl from 0.631 to 0.81 V.
* With the tank at rest in the operating point, the amplitude loop drives the
  tail fully on. With the tank preset to its amplitude over Q alone, it still
  grew to 3.1 V peak to peak before the loop pulled it back, and vctrl rose by
  0.14 V (loop bench at tt, first run with the pump filter).
* After such a jump the pump's idle node lags vctrl by up to 40 mV for about
  20 ns, because the idle follower slews about 2 mV/ns onto its 1 pF
  reservoir. sp and sn then share charge at the wrong voltage into vctrl at
  each switch edge. In a scratch run at tt with the tail preset as well (vctrl
  rose by 54 mV) every pulse carried about 5 fC more up charge than its error
  asks (+0.3 fC at -47 ps against -5.3 fC), which moves the pump's zero-charge
  skew by about -40 ps while it lasts.
* The reference was placed 20 ps after the first fb edge, which is the chain
  leaving its pinned start at no fixed phase. The second edge came 1.88 ns
  after it at tt, so the cycles started up to 180 ps from lock.

The judge also read vctrl itself, which relaxes through R1 for about 10 ns
after every pulse and after the start, and corrected that relaxation by a
straight-line extrapolation, which overstates an exponential decay.

4. Fix
------

The lock runs now start as a settled loop would be.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Node
     - Preset
   * - tp, tn
     - vcc plus and minus the measured amplitude over the coil's Q of 10
   * - vtail, xaac.de
     - their means at 0.6 V in the model's oscillator run with the chain
   * - vctrl
     - the lock voltage less the jump of vctrl in ``lock_start``, its mean from
       0.15 ns before to 0.15 ns after the first fb edge (not before 0.2 ns)
   * - mid, xcp.idle, xcp.vcf
     - the lock voltage

The reference is placed one period before the second fb edge of
``lock_start``, 20 ps late, and ``lock_start`` runs 3.6 ns to reach that edge
(3.38 ns at slow with the tspc4 output buffer of section 6).
Each pulse is judged by the charge it leaves on the filter, C1 times the mid
node plus the vctrl node capacitance times vctrl (``dolac.measure.pulse_charges``),
from window means 0.8 to 0.2 ns before and 0.6 to 1.0 ns after the reference
edge. R1 only moves charge between the two capacitors, so the sum is flat
between pulses whatever vctrl still does. The sign that the error asks is read
from the zero-charge skew of the detector and pump, which the model bench
measures at the corner (``static_offset_s``), and an edge within 3 ps of that
skew is not judged. The loop bench also prints lock_correction_plain_ok, the
same judge with the skew taken as zero.

5. Slow corner on band 23
-------------------------

After the divq loads went to 180 ohm, the sign-off runs of 5cb969a and 653d0ae
searched band 23 at slow, which locks at vctrl 0.78 V. There the five judged
pulses left +1.6 to +1.9 fC on the filter while fb led ref by 41 to 47 ps at
the detector's pins, so lock_correction read 0. A rerun of that lock deck
with the detector outputs saved (scratch, outside the bench) shows the cause.
fb comes from tspc4, which runs from its local 0.9 vdd supply, and reaches pfd
with a 1.03 V swing and about 175 ps from 10 to 90 %. up rose 178 ps after the
ref edge, but dn rose 258 ps after the fb edge, so the detector acted as if
fb were 40 ps late and pumped up. The judged skew comes from the detector run,
whose clocks have ideal 50 ps edges, and misses this delay. At tt and fast the
fb swing is 1.08 and 1.13 V with faster edges, and the row is met.

6. Fix of the fb edge
---------------------

tspc4 now drives its output through three tapered inverters on vdd (1, 3 and
9 um PMOS, half as wide NMOS) in place of one driver on its 0.9 vdd supply. fb
reaches pfd with the full swing, the same polarity, and 61 ps rises and 58 ps
falls at slow (a deck of tspc4 clocked at 2 GHz with its fb load, pfd and the
counter tspc4, schematic), near the 50 ps of the detector run's clocks. The
first inverter's PMOS sees a gate 0.1 vdd below its source when off, which
keeps it in weak inversion. The three stages add about 25 ps to the chain
delay and 33 uA at tt to each tspc4. No ref buffer was needed, because ref
already arrives with the bench clocks' edge.

The loop bench (``signoff sim``, schematic) then met lock_correction at every
corner. At slow the five judged pulses left -2.6 fC each while fb led by 40
to 39 ps, and the error shrank from edge to edge. At tt they left -5.5 to
-5.7 fC at -56 to -60 ps, and at fast -5.0 to -5.9 fC at -55 to -62 ps.

7. Count of tank cycles
-----------------------

The first tt run with the new tspc4 read lock_count 0, because one fb period
held 31 rising tank crossings. Its fb edges fell 1.8 ps after one crossing and
1.5 ps before the next, since the chain delay (601 ps) is close to a whole
number of tank periods, so a delay change of a few ps between two edges moved
a crossing out of the count. The divider itself divided by 32: each period
lasted 31.95 to 32.00 tank periods. The count is now each fb period over the
mean tank period inside it (``dolac.measure.cycles_per_period``), and a period
divides when it lies within half a tank period of 32, as the divchain bench
judges its output periods. The model bench's chain count uses the same rule.
