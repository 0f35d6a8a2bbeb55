Start of the divider chain in the jitter testbench
==================================================

1. Design
---------

The jitter testbench reads the added jitter of each divider stage from .noise
at one of its output edges, held at the state of a transient. That transient
drives divq from a tank-like source at 16 GHz, with obuf, both div2 stages,
cml2cmos and two tspc4 stages loaded as in the top level.

2. Failure
----------

With every stage in one deck, the operating point at full supplies did not
converge once the tspc4 stages were added, and the run stopped with a time
step too small in divq. Ramping the supplies from zero let the run start, but
the bias block then settled with vb_cml at 0.38 V. The CML stages had no swing,
so the edges that were held were small crossings of a stopped chain, and the
testbench printed edge jitter of 0.12 ns to 8 us.

3. Fix
------

The supplies ramp from zero over 0.5 ns, and vb_cml comes from a bench copy of
the bias block's reference diode (sg13_lv_nmos w=2u l=0.5u at 100 uA). With
that, divq, div8 and div4 run at 8, 4 and 2 GHz and fb at 500 MHz from 2 ns on.
The testbench now stops with an error when any stage is more than 5 % off its
output frequency after 4 ns, instead of reading jitter from a stopped chain.
