Extra crossings of the 4 GHz div2 under mismatch
================================================

1. Design
---------

Both div2 stages of the feedback chain use one netlist. Each latch stacks an
npn13G2 pair over an NMOS clock pair, and the clock is AC-coupled from the
previous CML stage. The 8 GHz stage is clocked by the I outputs of divq, and
the 4 GHz stage by the 8 GHz stage.

2. Failure
----------

With 0.75 mA latches and 490 ohm loads, the 4 GHz stage crossed zero more
than twice a period in 5 of the 20 fixed-seed mismatch samples of the quad
testbench at the slow corner, so the bench measured 2.1 to 3.2 GHz in place of
2 GHz. The output swing was asymmetric and dipped back across zero near every
edge.

3. Cause
--------

The clock pairs never steer the whole tail current. In the schematic at the
slow corner, the 4 GHz stage saw about 0.19 V of differential gate drive, and
the track pair carried between 14 % and 86 % of the tail current over a clock
period. A square-law fit to that split puts full steering of the 16 um pair
at about 0.33 V. The hold pair keeps enough current during track to regenerate,
and at 4 GHz the clock edges are slow enough for the latch to flip twice within
one edge. Offsets in the latch decide in which samples it does.

Larger coupling capacitors (20 um sides, passing 0.92 of the swing) did not
help. The heavier load lowered the output swing of the 8 GHz stage by about as
much as the capacitors gained, and 2 of the 5 samples still failed.

4. Fix
------

Each latch now draws 0.5 mA (tail 10 um wide) into 740 ohm loads, which keeps
the 0.35 V swing and a base-collector forward bias under 0.35 V. The clock-pair
overdrive falls with the current and the latch becomes slower, so a partly
steered latch no longer regenerates twice within one clock edge. The pair of
stages draws 2 mA in place of 3 mA. The Q dummy in divq carries the same sizes.
The results of the quad testbench (schematic, slow corner) are given in the
table below.

=====================  ==================  ==================
figure                 0.75 mA, 490 ohm    0.5 mA, 740 ohm
=====================  ==================  ==================
samples that divide    15 of 20            20 of 20
error, mismatch off    0.12 deg            0.013 deg
worst of 20 samples    1.38 deg (15)       1.57 deg
sigma of the phase     0.87 deg (15)       0.87 deg
=====================  ==================  ==================
