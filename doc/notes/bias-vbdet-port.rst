Unused detector bias port
=========================

1. Failure
----------

The bias block drives vbdet, a copy of vbvar through 2 kohm, but the aac block
has no port for it. vbdet is left open in every deck, so it drives nothing.

2. Cause
--------

The aac block makes its own detector and replica bias (vbd) from vcc with an
npn13G2 diode, so that the detectors and the replica share one node. vbdet
was kept from the first block list.

3. Fix
------

None. The ports of both blocks are left as they are, since the top level and
the benches connect them by position. vbdet can be removed together with its
resistor once the top level is next revised.
