Varactor gate stress
====================

1. Failure
----------

The first varactor pair had its gates biased at 1.10 V through 20 kohm and
coupled to the tank by 300 fF. With the tank at 0.35 V per side the gate swing
was about 0.33 V, and the gate reached 1.43 to 1.50 V against vss (the bulk) in
the oscillator run at band 16 (tt, 27 C). The limit for an LV device is 1.32 V
between any two terminals.

2. Cause
--------

The bulk of sg13_lv_nmos is the substrate, so the gate-to-bulk voltage is the
gate bias plus the full gate swing. A 1.10 V bias was chosen to centre the
C-V slope at vctrl 0.6 V with a 1 um channel. Lowering the bias alone moves
the slope towards vctrl 0.45 V, and shrinking the swing with a capacitive
divider (a second cap_cmim to vss on the gate) sharpened the C-V curve so much
that Kvco at 0.35 V fell below 200 MHz/V.

3. Fix
------

The gate bias (vbvar) was lowered to about 0.97 V and the channel lengthened to
2 um, whose higher threshold puts the C-V slope back near vctrl 0.6 V. The
amplitude set point was lowered to about 0.3 V per side, and the gate resistors
were cut to 5 kohm so that a control step settles on the gate within 0.6 ns.
The tuning testbench prints the peak terminal-pair voltage of every LV device
over the settled part of each control voltage.

The tuning testbench on the final blocks read a varactor peak of 1.256 V at tt
(trim 12, found with an earlier amp_hi sensor, bands 0 to 29) and 1.314 V at
the fast corner (trim 8, bands 0 to 24), from the schematic. The fast peak is
from gate to vss in band 0 at vctrl 0.85 V, where the amplitude is highest.
With the final flags the trim search at tt ends at code 8, and two runs of
bands 0 and 31 at that code over all five control voltages (scratch deck, same
measurement) read 1.310 and 1.297 V. Neither testbench run finished its last
bands within the 30-minute limit it then had, and the slow corner, whose
supply is lowest, was not run. The margin at tt and fast is 6 to 10 mV, so a
lower trim code or a higher vbvar could exceed the limit.
