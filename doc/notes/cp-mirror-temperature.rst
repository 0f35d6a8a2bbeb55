Pump current over temperature and at the top of the range
==========================================================

1. Design
---------

cp copies its 25 uA input through an NMOS diode, a PMOS diode and a wide NMOS
diode (vbn) into a 5:1 sink, and a replica loop sets the up source equal to
the sink at every control voltage. With a temperature-flat ib_cp (see
``bias-pump-current``), Icp must stay within 10 % of its value at each process
from -40 to 125 C, and up and down must agree within 5 % at vctrl 0.2 and
1.0 V.

2. Failure
----------

With the flat ib_cp the first DC sweep of the pump still moved with
temperature and process. Down current at vctrl 0.6 V read 97.7 uA at ss and
-40 C and 109.5 uA at ss and 125 C (+12 %), and 156.9 uA at ff and 125 C,
although ib_cp changed by under 2 % at each process (scratch DC sweep of the
spur bench's range deck, schematic). The sink copied its diode 5.02 times at
ss and -40 C and 5.96 times at ff and 125 C. At the top of the range, up fell
8.4 % short of down at ss, vdd 1.14 V and 125 C, against the 5 % of row
pump_range_high.

3. Cause
--------

The vbn devices were 1 um long and ran near weak inversion, where an
sg13_lv_nmos of that length gains about 60 % of current a volt of drain
voltage (scratch sweep of one device at the diode's gate voltage). The
diode's drain sits at its own gate voltage, 0.19 to 0.36 V with threshold and
temperature, while the sink's drain follows vctrl less one switch, 0.36 to
0.50 V at vctrl 0.6 V. At 1.0 V and 1.14 V of vdd the up source and its switch
share 0.14 V, the source enters deep triode and the replica amplifier reaches
the bottom of its range before the replica balances.

4. Fix
------

Every vbn device keeps its 6 um fingers and goes to 5 um length, and the
input pair (xm1, xm2) goes to 10 um by 5 um, which keeps its overdrive. The
overdrive of the sink rises to about 0.15 V, so it leaves saturation near
vctrl 0.2 V, where the replica loop still holds up equal to down. The up
source and its replica go from 100 um and 25 um to 160 um and 40 um at
0.5 um, so the source needs less gate drive at vctrl 1.0 V. At 200 um and
50 um the operating point of the held pump at ff and -40 C did not converge
in ngspice (gmin and source stepping both failed), so the width stops short
of that.

The DC sweep (scratch, the spur bench's range deck, schematic, bias block as
the reference) gave the pump currents below. Down current is in uA and the
mismatch is 200 (up - down)/(up + down) in %.

==========  =====  ========  ========  ========  ===========  ===========
process     temp   I, 0.35   I, 0.6    I, 0.85   mism., 0.2   mism., 1.0
==========  =====  ========  ========  ========  ===========  ===========
ss          -40    96.2      98.7      99.1      +0.01        -0.23
ss          125    99.9      102.7     103.3     +0.24        -2.24
tt          -40    111.2     115.7     116.4     +0.02        -0.06
tt          27     112.6     117.0     117.8     +0.05        -0.09
tt          125    113.9     118.1     119.1     +0.36        -0.15
ff          -40    128.7     135.4     137.0     +0.03        -0.04
ff          125    130.6     136.0     137.9     +0.53        +0.04
==========  =====  ========  ========  ========  ===========  ===========

At vctrl 0.6 V Icp now moves 4.1 % over temperature at ss, 2.1 % at tt and
0.4 % at ff. The spread between processes follows ib_cp, which follows the
rppd sheet resistance, and the filter's R1 takes it out of the loop gain. Icp
over ib_cp still spans 4.38 (ss) to 4.87 (ff). That spread is shared by the
NMOS input pair, whose second drain sits at vdd less a PMOS diode and so moves
with the supply, and by what is left of the sink's drain-voltage gain.

Two other changes were tried first and dropped (same scratch sweep):

* The vbn devices at 2 um and 3 um gave a gain spread of 4.33 to 5.14 and
  4.31 to 5.01 sink currents a unit of ib_cp, against 4.35 to 5.52 at 1 um.
* A resistor in the diode's drain to raise its drain voltage by about 0.3 V
  gave 3.04 to 3.94 a unit of ib_cp, no narrower, because the diode's gate
  voltage itself spans 0.17 V over the corners.

5. Hold offset
--------------

With the flat pump reference and a vpreset slope of 1.2 mV/C, vpreset was
0.51 V at ff and -40 C, the fast corner's own temperature. There the follower
that drives vctrl in hold sat 6.1 mV above vpreset in a scratch operating
point (schematic), against the 5 mV of row hold_error. The NMOS input pair of
the follower was 0.5 um long, and its two drains sit at lc, near vdd, and at
idle, which follows vpreset. The pair is now 32 um by 2 um, which brought the
error to 4.2 mV. Longer loads in either half and a longer PMOS pair moved it
by under 0.5 mV and were left as they were. The error still falls about
27 mV a volt of vpreset, so vpreset was raised at the cold end
(``bias-vpreset-corners``). The held operating point now reads the errors
below (scratch, schematic).

==========  =========  =========  =========
process     -40 C      27 C       125 C
==========  =========  =========  =========
tt          +1.98 mV   +0.66 mV   -1.12 mV
ss          +1.05 mV              -2.73 mV
ff          +2.98 mV              +0.43 mV
==========  =========  =========  =========

The hold_error row also carries the pump's switching glitches, about 1 mV.

6. Later change
---------------

xm4 is now 5.5 um, so Icp is 0.80 times the figures above: 94.0 uA at tt,
82.5 uA at ss and 125 C, and 109.1 uA at ff and -40 C (vctrl 0.6 V, pump
bench). The spread over temperature is unchanged: 2.2 % at tt, 4.3 % at slow
and 0.5 % at fast. In hold the follower no longer carries the pump's idle
current, and the hold errors of the spur bench are 0.56 mV at tt, 3.44 mV
at slow and 2.74 mV at fast (``cp-loop-bandwidth``).
