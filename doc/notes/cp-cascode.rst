Pump sources without cascodes
=============================

1. Design
---------

cp steers a 100 uA PMOS source and a 100 uA NMOS sink either onto vctrl or onto
an idle node, which a unity-gain follower holds at vctrl. The sink is a 5:1
copy of a wide NMOS diode, which is fed from the 20 uA bias input through a
PMOS mirror so that it runs at about 0.1 V overdrive. The PMOS source has no
mirror of its own. A quarter-size replica of one source, one switch, one switch
and one sink ends at node rep, and an amplifier drives the gate of both PMOS
sources until rep equals vctrl. The up current then equals the down current at
every control voltage.

2. Failure
----------

The cascoded pump of the first plan cannot reach a control voltage of 1.0 V.
At the slow corner (vdd 1.14 V, 125 C) only 0.14 V remains above vctrl for the
PMOS source, its cascode and its switch. A single source with a mirror-set gate
fails the other way: its current follows its drain voltage, and the mismatch
over vctrl 0.35 to 0.85 V exceeds the 1 % that keeps mismatch times overlap
under 2.5 ps.

3. Fix
------

The cascodes are removed. The PMOS source is 100 um wide at 0.5 um length, so
it stays near saturation down to 0.12 V, and the replica loop holds its current
equal to the sink's when it leaves saturation. The loop is compensated by a
0.5 pF cap_cmim from the amplifier output to rep, because the replica source is
the second gain stage of that loop. Switch fingers of the replica match those
of the main switches, since narrow fingers shift the threshold and with it the
sink's drain voltage.

The DC sweep of the spur bench gives the pump currents below at each corner.
Currents are in uA, with the bias block's ib_cp as the reference, so they also
carry that block's spread of ib_cp across corners.

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - up, tt
     - down, tt
     - up, slow
     - down, slow
     - up, fast
     - down, fast
   * - 0.2
     - 110.0
     - 110.0
     - 84.8
     - 84.8
     - 146.1
     - 146.1
   * - 0.35
     - 120.1
     - 120.0
     - 92.1
     - 92.1
     - 160.1
     - 160.0
   * - 0.6
     - 129.6
     - 129.7
     - 97.9
     - 97.9
     - 175.6
     - 175.6
   * - 0.85
     - 131.4
     - 131.5
     - 99.0
     - 99.2
     - 179.2
     - 179.3
   * - 1.0
     - 131.5
     - 132.1
     - 93.2
     - 99.6
     - 179.8
     - 180.1

The up current falls 6.7 % short of the down current at 1.0 V at the slow
corner, where the amplifier output reaches the bottom of its range.
