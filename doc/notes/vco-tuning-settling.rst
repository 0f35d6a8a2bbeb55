Settling of the tuning runs
===========================

1. Failure
----------

The tuning testbench timed each control voltage 4.5 to 10.5 ns after the
start-up kick and took that frequency as settled. A 30 ns run of band 16 at
vctrl 0.6 V (tt, schematic, the oscillator deck of dolac/oscillator.py with the
blocks as they stood during this change) still fell by 1.5 MHz/ns at its end.
Over 6.0 to 7.5 ns, where the testbench timed it, the run read 16.056 GHz. A
run whose slow bias nodes were preset as described below read 15.973 to
15.975 GHz from 4 to 8 ns, so the old timing read about 80 MHz (0.5 %) high.

2. Cause
--------

The varactors pump charge onto their bias nodes as the tank starts, because
the mean channel and gate charge of a MOS varactor changes with the swing. The
table lists the nodes that matter and how each run shows them.

============  ==============================  ============  ==================
Node          Bleeds through                  Time const.   Jump at start-up
============  ==============================  ============  ==================
xvco.vtc      R2 and R3, 51 kohm, xctc        about 40 ns   +40 to +50 mV
vbvar         bias divider, xcbv 1.35 pF      about 6 ns    -10 to -15 mV
xvco.gp, gn   5 kohm to vbvar, 300 fF         about 1.5 ns  -10 to -20 mV
vctrl         1 kohm bench source             about 0.3 ns  +35 mV at 0.6 V
============  ==============================  ============  ==================

None of these nodes carries DC current, so each ends at its value with the
tank at rest. vtc sets the compensation varactor and moves the frequency by
about 1.8 MHz per mV, so its 40 ns tail dominates every run that can be
afforded. The amplitude loop adds its own tail of 1 to 2 ns when vtail starts
away from its settled value.

3. Fix
------

Every tuning run now starts from a preset state (settled() in
dolac/oscillator.py). vtc and vbvar are preset short of their DC value by the
jump that an earlier run of the same corner shows, so the jump lands them at
their final value. The varactor gates are preset from the jump in their first
0.4 ns. vtail, the detector node and the core bias take the settled mean of an
earlier run, with vtail set short by the 10 mV step that the tail gate takes
through its overlap capacitance as the emitters rise. The start-up kick is
sized to the settled amplitude (45 mA per V of peak).

The state comes from the trim run of the same testbench (band 16, 0.6 V), then
from nine anchor runs of 2 ns (band 16 at each control voltage, bands 0 and 31
at 0.2 and 1.0 V) whose last three windows are extrapolated to their final
values. Every other run takes its state from the anchors by interpolation over
band and control voltage.

Short runs from that state (1 ns to the timed window) were compared with 6 ns
runs from the same state at tt (schematic, blocks of commit e20f429). They
agree within +2 to +20 MHz at vctrl 0.2 to 0.6 V and within -11 to +3 MHz at
0.85 and 1.0 V. The short run reads high at low vctrl because the vctrl node
and the varactor gates are still bleeding their jump. The 6 ns runs depend on
the vtc preset by up to about 15 MHz, so they are not a settled reference
either. Only vtail and vctrl are preset in the runs of the other testbenches,
which still time their windows with the tail of vtc in them.
