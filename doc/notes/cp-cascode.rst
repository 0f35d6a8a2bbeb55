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
     - 107.3
     - 107.3
     - 82.8
     - 82.8
     - 91.0
     - 91.0
   * - 0.35
     - 119.3
     - 119.3
     - 91.7
     - 91.6
     - 103.0
     - 103.0
   * - 0.6
     - 130.8
     - 130.8
     - 98.7
     - 98.7
     - 117.7
     - 117.7
   * - 0.85
     - 133.0
     - 133.1
     - 100.1
     - 100.2
     - 121.3
     - 121.3
   * - 1.0
     - 133.2
     - 133.8
     - 94.2
     - 100.8
     - 121.9
     - 122.0

The up current falls 6.5 % short of the down current at 1.0 V at the slow
corner, where the amplifier output reaches the bottom of its range.

With an ideal 20 uA into ibias in place of the bias block, scratch DC sweeps
give the up currents below. The down currents agree within 0.13 % from 0.2 to
0.85 V, and the slow corner keeps the same shortfall of 6.5 % at 1.0 V.

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - tt
     - slow
     - fast
   * - 0.2
     - 84.6
     - 82.5
     - 89.0
   * - 0.35
     - 94.8
     - 91.3
     - 100.9
   * - 0.6
     - 105.2
     - 98.4
     - 115.3
   * - 0.85
     - 107.1
     - 99.7
     - 118.9
   * - 1.0
     - 107.4
     - 93.9
     - 119.5
