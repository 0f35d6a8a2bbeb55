Static phase offset of pfd and cp
=================================

1. Design
---------

Each pump source steers its current either onto vctrl or onto the idle node,
which the follower holds at vctrl. The pmos pair is driven by gpo and gpi and
the nmos pair by gno and gni. The loop's static phase offset is the fb skew at
which the up and down charges of one reference cycle are equal. It must stay
small against the 2.5 ps that mismatch times overlap allows, and 10 ps at every
corner is the target.

2. Failure
----------

The first pump had a static current mismatch under 0.13 %, but the spur bench
gave a static offset of 35 to 65 ps, so the error was dynamic. Two effects
added up.

* The drivers did not switch together. gpo came from up and gno from dnb, one
  inverter later, and gni came from dn. The up pair broke its old path before
  the new one conducted at one edge, and the down pair at the other, so the two
  pulse widths differed by about two inverter delays.
* At high vctrl the nmos switches work as cascodes, so sn follows the higher of
  gno and gni. A dip or overshoot of either gate moved sn by up to 80 mV, and
  the charge of the 240 um sink drain was refilled from vctrl. In a scratch run
  at tt with ideal clocks this alone gave about 5 fC of extra down charge at
  vctrl 0.85 V.

3. Fix
------

The phase detector now delays up and dn by a pass gate of about one inverter
delay, so that up and upb, and dn and dnb, change together. Each switch pair
conducts through the new path before the old one opens, because the pmos
gates fall fast and rise slowly and the nmos gates do the reverse. The sink,
its diode, the replica sink and the amplifier tails are at 1 um length and half
their former width, with 6 um fingers everywhere so that the replica copy
stays exact. The weak edges of gpo and gno were then set in scratch runs at tt
so that the net charge at zero skew is under 1 fC from 0.35 to 0.85 V.

A smaller sink at 0.5 um length was tried and made the offset worse at tt
(6.2 fC against 4.0 fC at vctrl 0.85 V, before the driver balance), so the
drain capacitance is not the only term.

The spur bench gives the static offsets below, in ps, from the schematic with
the bias block's ib_cp as the reference.

.. list-table::
   :header-rows: 1

   * - vctrl (V)
     - tt
     - slow
     - fast
   * - 0.35
     - -3.8
     - -11.7
     - -5.6
   * - 0.6
     - 5.5
     - -5.3
     - 4.5
   * - 0.85
     - 7.4
     - -3.6
     - 9.1

The slow corner misses the 10 ps target at vctrl 0.35 V by 1.7 ps. There the
pmos switches are weakest, and the slow gpo pull-up widens the up pulse more
than at the other corners. Mismatch times overlap stays under 0.35 ps from 0.35
to 0.85 V at every corner, so R5's limit is met by a wide margin.

4. Later change
---------------

The hold drivers of the idle-branch switches changed, and Icp was cut by a
fifth for the loop bandwidth (``cp-loop-bandwidth``). gpi and gni switch as
before outside hold. The spur bench then gave -4.9, 8.6 and 12.4 ps at tt,
-11.0, -1.9 and 1.2 ps at slow, and -4.1, 8.5 and 13.1 ps at fast, at
0.35, 0.6 and 0.85 V. Before those changes the same bench gave 18.4, 10.6
and 15.3 ps at 0.6 V (schematic, blocks as of 22:16 to 23:02), so the table
above was already out of date.
