Quadrature dummy of divq
========================

1. Design
---------

The I outputs of divq drive the first div2 and obuf_i. The Q outputs drive
obuf_q and a dummy inside divq that stands for the div2 load, so that both
latches of the ring see the same load and Q stays 90 deg behind I.

2. Failure
----------

The first dummy copied only the clock stage of div2: the coupling caps, the
bias, both NMOS clock pairs with their tails, and HBT emitters at vcc - Vbe in
place of the latches. In the quad testbench at tt it left Q 0.7 deg late at the
divq outputs and 1.6 deg late at the obuf outputs. The swings of I and Q also
differed by 10 mV, which the two buffers turned into the larger error.

The input current of a div2 clock pair depends on the latches above it. Its
drains sit on emitters that follow the data, and the hold and track sides
change roles every half cycle. A fixed emitter bias does not reproduce that.

3. Fix
------

The dummy is now a whole copy of div2, biased from vb_cml like div2, with
its outputs loaded by cap_cmim capacitors that stand for the next clock input.
It draws the same current as div2, output followers included, because the
tail current flows through the latches in either case. The results of the
quad testbench with mismatch off are given in the table below (schematic).

===========  ==============  =================
corner       error at divq   error at obuf
===========  ==============  =================
tt           0.11 deg        0.13 deg
slow         0.008 deg       0.013 deg
fast         0.10 deg        0.10 deg
===========  ==============  =================
