Pump current for the loop bandwidth, and the held pump
======================================================

1. Design
---------

Row loop_bandwidth asks for an open-loop unity-gain frequency of 3 to 8 MHz at
every operating point of the temperature ramps of the edge model, and
loop_phase_margin for 55 deg or more at the same points. The model bench
(``benches/pll.py model``) gets both from ``model.loop_at``: Icp = (up + down) / 2
from the pump sweep, R1, C1 and C2 of the filter, the vctrl node capacitance
and Kvco of the band at each point, with the chain and pump delay.

cp sets Icp with its vbn mirror. xm4, a pmos copy of the 25 uA of ib_cp, feeds
the wide diode xm5, and the sink xm13 is five times the diode. The up source
follows the sink through the replica branch.

2. Failure
----------

The model bench runs with xm4 at 7 um (schematic, blocks as of 22:25 to
23:01) gave the figures below. Icp is at vctrl 0.6 V and 27 C.

======  ========  =============  =========
corner  Icp (uA)  bandwidth MHz  PM (deg)
======  ========  =============  =========
tt      117.0     5.87 to 7.80   58.6
slow    100.6     5.80 to 8.03   57.2
fast    135.7     4.11 to 8.54   58.1
======  ========  =============  =========

Most of the spread is Kvco from band to band and over temperature. The fast
corner alone spans a ratio of 2.08 against the 2.67 of the row.

3. Fix: a fifth less pump current
---------------------------------

With these blocks, the bandwidth scales almost in proportion to Icp.
The crossover sits well above the filter zero, and the lowest phase margin
is at the highest bandwidth, where C2 and the loop delay take phase. Cutting
Icp therefore lowers the bandwidth and raises the margin. The model alone,
with the pump columns of the three fits scaled by k and the cold start, the
six ramps and the loop figures run again
(scratch, same code as ``model_runs``), gave these figures:

=====  ==============  ==============  ==============  ===========
k      tt MHz          slow MHz        fast MHz        least PM
=====  ==============  ==============  ==============  ===========
1      5.87 to 7.80    5.80 to 8.03    4.11 to 8.54    57.2 deg
0.90   5.34 to 7.11    5.27 to 7.34    3.74 to 7.80    59.0 deg
0.85   5.07 to 6.76    5.00 to 6.98    3.55 to 7.42    59.9 deg
0.821  4.91 to 6.56    4.84 to 6.77    3.44 to 7.20    60.3 deg
0.80   4.80 to 6.41    4.73 to 6.62    3.36 to 7.03    60.5 deg
0.75   4.52 to 6.05    4.45 to 6.25    3.17 to 6.64    61.1 deg
0.70   4.24 to 5.69    4.18 to 5.88    2.98 to 6.24    61.6 deg
0.41   2.60 to 3.48    2.54 to 3.59    1.88 to 3.84    56.5 deg
=====  ==============  ==============  ==============  ===========

At k = 1 the runs give back the bench's own figures, so the scaled fits stand
in for the pump's current alone.

Only the fast corner is near both limits, and a k of about 0.81 leaves it the
same margin at either end (12 % over 3 MHz, 13 % under 8 MHz). At k = 0.41,
half of that, every corner is under 3 MHz, which is what the fault
``halved_pump_mirror`` relies on.

xm4 goes from 7 um to 5.5 um. The pump bench measured Icp at 0.80 times the
7 um value at every corner: 94.0 uA at tt, 82.5 uA at slow (125 C) and
109.1 uA at fast (-40 C), vctrl 0.6 V. The amplifier and follower tails on vbn
are cut in the same ratio. The tails on vbp are unchanged.

Two other cuts were tried first. Both were dropped because a model-bench
deck failed its operating point; section 4 gives the cause.

* xm4 at 5.5 um with the old hold drivers: tt (4.82 to 6.44 MHz, PM 61.6 deg)
  and slow (4.74 to 6.64 MHz, PM 60.9 deg) ran. At fast the detector deck's
  operating point failed.
* xm13 at 16 fingers and the replica sink xm23 at 4, which keeps every vbn
  bias: fast gave 3.37 to 7.06 MHz, PM 60.5 deg. At tt the held-vctrl sweep
  failed at -40 C, and the bench's retry printed ngspice's error, so sign-off
  dropped every row of the run.

4. The held pump oscillated
---------------------------

In hold, gpi = nor(upb, hold) and gni = nand(dn, holdb) kept both idle-branch
switches on. The up source and the sink then both ran into idle, and idle was
vctrl through xm56 and xm57. A rise of vctrl pulls vgp down through the
replica amplifier, so the source pushes more current into idle, and idle is
vctrl. This is positive feedback that the follower did not overcome. The
held-vctrl deck of the model bench (bias, cp in hold and lpf, 350 fF more on
vctrl for the varactors), started from its operating point and given a kick
of 2 fC on vctrl, grew at about 55 MHz to a limit cycle from 0.1 to 0.95 V
within 0.2 us. It did this at tt, slow and fast, at -40, 27 and 125 C, and
with xm4 at 7 um as well (scratch transients). The spur bench's hold run
lasts 40 ns and starts at the operating point, so its hold_error did not
show the oscillation.

The unstable operating point also made ngspice fail in the model bench. The
held sweep from 125 C down to -40 C lost it at -40 C for some pump currents
and not for others (xm4 at 5.6, 5.75 and 5.8 um failed at fast; 5.5, 5.65,
5.7 and 5.9 um passed). With xm5 doubled (the fault) it failed at every
corner, and the lone operating point at -40 C failed too.

Switching both idle-branch switches off in hold removed the oscillation in
the same scratch runs. The new gates are gpi = nand(upb, holdb) and
gni = nor(dn, hold), so in hold sp and sn carry no current and the follower
alone drives idle and vctrl. Outside hold they switch as before. A series
pair of W and 3W stands in for a single device of 0.75 W, and a single W
for a pair of 2W. The gate width on upb and dn is no larger than before.
A first sizing put 5 um of gate on dn, against 4 um before, and cut the
overlap at fast from 161 to 157.7 ps. The present one gives 159.8 ps.

With the new drivers, the same kick decays within 100 ns at every corner
and temperature, and so does a 2 pC kick that moves vctrl by 0.6 V. The held
sweep converged for every xm4 width from 5.5 to 7 um and for the doubled
xm5, at every corner (scratch, the four cp decks of the model bench).

5. Results
----------

Model bench, schematic, xm4 at 5.5 um with the new hold drivers
(``signoff sim signoff/dolac.toml model --corner C --out build/model-cases/C``,
also the runs behind ``tests/cases/model_*.txt``):

======  ========  =============  ==================  ========  ===========
corner  Icp (uA)  bandwidth MHz  PM (deg)            offset    ramp vctrl
======  ========  =============  ==================  ========  ===========
tt      94.0      4.82 to 6.44   61.6 to 65.1        8.8 ps    0.50 - 0.77
slow    80.8      4.74 to 6.64   60.9 to 65.3        -1.8 ps   0.50 - 0.73
fast    109.2     3.37 to 7.09   60.5 to 63.7        8.4 ps    0.49 - 0.79
======  ========  =============  ==================  ========  ===========

The ramps lost no lock. The highest vctrl rose from 0.744 to 0.771 V at tt
and from 0.765 to 0.788 V at fast, against the 0.85 V limit. The 15.6 GHz
search at 125 C (tt) and the 16.0 GHz search at 125 C (fast) now settle one
band lower. At fast the whole move comes from the held vctrl: the new fit with
the old held table picks the old band 7. That held vctrl is 0.45 mV lower
at 125 C, because the follower no longer carries the pump's idle current.
Band 7 gives 15.999 GHz at 0.7 V there, so the search is on a count boundary.

Spur bench (schematic, ``--corner tt,slow,fast``):

======  ===================  =======  ==========  ========  ========
corner  offset ps 0.35/0.6/  overlap  hold error  ripple    ref spur
        0.85 V
======  ===================  =======  ==========  ========  ========
tt      -4.9 / 8.6 / 12.4    198.0    0.56 mV     1.85 mV   -55.6 dBc
slow    -11.0 / -1.9 / 1.2   239.0    3.44 mV     2.13 mV   -57.0 dBc
fast    -4.1 / 8.5 / 13.1    160.0    2.74 mV     1.64 mV   -58.1 dBc
======  ===================  =======  ==========  ========  ========

The pump range is -1.26 % at vctrl 1.0 V (slow) and +0.27 % at 0.2 V (slow).
pump_current_flat is 4.26 % (slow).

Fault ``halved_pump_mirror`` (xm5 at 48 um and 8 fingers, applied with
``patch -p1`` to a copy of the tree, model bench at each corner):

======  ========  =============  ========
corner  Icp (uA)  bandwidth MHz  PM (deg)
======  ========  =============  ========
tt      49.2      2.66 to 3.55   64.5
slow    42.1      2.59 to 3.66   65.9
fast    57.1      1.92 to 3.96   56.8
======  ========  =============  ========

Row loop_bandwidth_low fails at every corner, and every other row of the
bench is measured. Icp is 0.52 of its design value rather than 0.50, because
the wider diode's drain sits at its lower gate voltage while the sink's drain
stays where it was.

6. Later change
---------------

The figures above took Icp from the pump sweep and the pump's node as one
capacitance, without the series branch of its amplifier input low-pass. The
model now carries that branch, and the branch is 400 kohm and 0.25 pF
(``model-pump-node``). Icp is the detector's charge per skew at 0.6 V, and its
change over vctrl comes from the charge per skew on the settling run's filter
node. The model bench then gives 4.92 to 6.25 MHz at tt, 3.53 to 6.25 MHz at
slow and 3.21 to 6.35 MHz at fast (schematic, benches of a28f1e4). With the
fault ``halved_pump_mirror`` it gives 2.56 to 3.47 MHz at tt, so loop_bandwidth
still fails there.
