Tank preset in the oscillator deck
==================================

1. Failure
----------

The first oscillator deck preset the tank with ``.ic v(tp)=vcc+0.3
v(tn)=vcc-0.3``. The first nanosecond showed 1.85 V of differential amplitude,
2.3 V on the varactor gates, and the amplitude loop pulled vtail down to 0.3 V
before the oscillator recovered about 9 ns later.

2. Cause
--------

ngspice solves the operating point with the preset nodes held. The coil is a
short at DC, so holding tp and tn 0.6 V apart drives about 170 mA through its
1.76 ohm halves, and that current becomes the coil's initial current.

3. Fix
------

Only vtail and vctrl are preset. The tank starts from a 2 mA, 20 ps current
pulse between tn and tp (a testbench stimulus), and reaches its settled
amplitude within about 4 ns. Every oscillator run starts this way.
