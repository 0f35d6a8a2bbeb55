Flat CML swing from the bias block
==================================

1. Design
---------

Every CML tail (divq, both div2 stages, the Q dummy, both obuf stages and the
cml2cmos tail) copies the diode on vb_cml, and every CML load is rppd. The
diode now takes a copy of the pump core's branch current, Vbe/R2 + dVbe/R1 in
rppd, through a PMOS on vg (xmcml, 143 uA at tt and 27 C). That current goes
as 1/rppd, so the swing, a tail copy times an rppd load, does not move with
the resistor corner. A second mirror takes a PTAT share (15 uA at 27 C) off
the diode, copied from xq3 through pd, so the diode current falls about 4 %
from -40 to 125 C. The Vce of a hold pair is Vbe less the swing, and Vbe is
lowest when hot, so a swing that eases off with temperature keeps Vce above
0.3 V at 125 C while the base-collector bias stays below 0.4 V at -40 C. The
pump reference, vpreset and their devices are unchanged.

The diode keeps its size and, at tt, its current (128 uA against 127.5 uA
before), so vb_cml and the converter tail are where they were at tt. The
operating point of the bias block with the chain as its load gave the diode
currents below (scratch deck, schematic, each process with its own supplies
and resistor corner). The spread between processes is the rppd sheet spread,
which the loads cancel.

==========  =========  =========  =========
process     -40 C      27 C       125 C
==========  =========  =========  =========
tt          129.8 uA   128.4 uA   125.2 uA
ss          117.5 uA   116.2 uA   113.1 uA
ff          144.9 uA   143.3 uA   140.0 uA
==========  =========  =========  =========

A replica that servoes one load drop to a reference was not chosen. It needs
an amplifier with its own compensation and start-up on the node that every
tail shares, and it would hold only the replica's drop, while the tails run at
different Vds in each block. The bandgap core was already there and the
change adds four devices. vb_cml carries 2.4 pF, which keeps the tails'
clock-rate kick off the bandgap amplifier (section 3). The largest terminal
pair of the new devices is 1.17 V, across xmct at ff and -40 C (operating
point, scratch, schematic).

div2 keeps its 740 ohm loads and its tails are 0.74 of their former width
(0.43 mA at tt). The Q dummy in divq carries the same tails. The obuf tail is
44 um (2.8 mA at tt) in place of 48 um.

2. Failure
----------

vb_cml copied the plain reference, (vdd - Vgs)/26 kohm, so the tails followed
supply, threshold and temperature while the loads did not. The sign-off run of
aadfb73 (divchain, schematic) read divider_vbc 0.374, 0.487 and 0.594 V at
slow, tt and fast against 0.4 V, and divider_vce 0.309, 0.270 and 0.211 V
against 0.3 V. At tt and 125 C the design run of 225e36b (divlevels,
schematic) read 0.456 V of Vbc and 0.211 V of Vce in the 4 GHz div2.

3. Attempts
-----------

The bandgap copy alone, with the old div2 sizes, brought the 4 GHz div2 swing
to 0.434 to 0.499 V over the three corners and both temperature ends
(divlevels, design runs, schematic), and Vbc stayed at 0.498 V at fast.

div2 loads of 530 ohm with full tails then met both rows everywhere, but the
divchain run at slow (design run, schematic) found fmax at 17.5 GHz against
18 GHz. The 4 GHz stage failed, with 0.24 V peak on its clock from the 8 GHz
stage. The faster loads raised its self-oscillation frequency, so at 4 GHz it
needed more clock swing than it got. The loads went back to 740 ohm and the
tails were narrowed in their place, which keeps the stage near its
self-oscillation and restores fmax at slow to 20.875 GHz.

The first form kept 0.6 pF on vb_cml. The tails kick vb_cml by about 2 mV
peak-to-peak at the clock rate, and through the new PMOS that kick reached
the bandgap amplifier, which had sat still in every transient before. The
divchain chip run at tt then took 16.95 CPU s against 13.05 s for the old
block (the two decks side by side on one core each, scratch, schematic). An
rppd of 10 kohm between the diode and vb_cml gave 16.57 s. With 2.4 pF on
vb_cml the same run takes 13.78 s. Even with 0.6 pF the ripple on ib_cp was
only 0.04 mV peak-to-peak, so the pump was not disturbed. At fast the chip
runs of the old and the new block took 28.18 and 27.00 s side by side, and
31.48 and 31.51 s with their cores swapped. The CPU time of one deck moves by
up to a quarter between runs on the shared machine, so only side-by-side
runs are compared here.

With the tails at 0.72 of their width the chip run at tt and -40 C found no
operating point, plain or from the nodeset (divlevels, design run,
schematic), while 0.74 converged at every point. The figures below are for
0.74.

4. Results
----------

The divchain testbench at each corner gave the rows below (design runs of
84f0c75, schematic, bias block, the oscillator's amplitude). Currents are
supply means at 16 GHz, divq with its Q dummy and both obuf stages together.

=========================  =========  =========  =========  ==========
row                        tt         slow       fast       limit
=========================  =========  =========  =========  ==========
divider_vbc, V             0.346      0.308      0.367      <= 0.4
divider_vce, V             0.420      0.375      0.450      >= 0.3
divider_fmax, GHz          32.125     20.875     40 (top)   >= 18
divider_fmax_window_low    32.625     20.875     40 (top)   >= 18
converter_duty, %          50.4       47.4       50.5       45 to 55
divider_lv_stress, V       1.331      1.237      1.380      <= 1.32
divq current, mA           5.84       4.59       7.15
div2 current, mA           3.48       2.96       4.04
obuf current, mA           5.72       4.89       6.60
cml2cmos current, uA       302        231        372
=========================  =========  =========  =========  ==========

The same testbench on 225e36b read 0.487 V of Vbc and 0.270 V of Vce at tt,
with divq at 6.10, div2 at 4.04 and obuf at 6.18 mA (design run, schematic).
The CML blocks so draw 1.29 mA less from vcc at tt, and the bias block about
0.08 mW more, some 1.8 mW less in all. That is an estimate from these supply
means, because the whole-loop power row was not run. The divider_lv_stress
row lies in tspc4 (xfbdiv.xmp1c) and did not move.

The divlevels testbench at -40 and 125 C gave the worst HBT figures below
(design runs of 84f0c75, schematic). The worst device is a hold pair of the
4 GHz div2 at every point, and the chain divides by 32 at all six.

==========  ===========  ===========  ============  ============
corner      Vbc, -40 C   Vce, -40 C   Vbc, 125 C    Vce, 125 C
==========  ===========  ===========  ============  ============
tt          0.350        0.480        0.332         0.339
slow        0.333        0.504        0.308         0.375
fast        0.367        0.450        0.353         0.308
==========  ===========  ===========  ============  ============

The 4 GHz div2 swings 0.311 to 0.364 V a side over the three corners at
their own temperatures. obuf gives 0.318 (slow), 0.364 (tt) and 0.391 V (fast)
peak-to-peak a side into the serializer's 60 fF (divchain, design runs of
6fb8859, which differs only in the vb_cml capacitor).

5. Open points
--------------

The divq tails run at 0.16 to 0.28 V of Vds (divlevels, design runs of
6fb8859), below saturation, so their current still follows the headroom.
divq with its Q dummy draws 4.59 mA at slow and 7.15 mA at fast, and its
8 GHz swing is 0.20 V (slow) to 0.33 V (fast) peak-to-peak a side. Its HBTs
stay inside both limits. At slow and -40 C the emitters of the latch pairs
sit at about 0.44 V, which must hold both the clock switch and the tail, so a
higher clock common mode would only crush the switch. Saturating this tail
needs a lower overdrive on vb_cml, a wider diode with every tail widened in
proportion, and the converter tail would then need the same change to keep
its current.

The start of tspc4 behind a settling converter is marginal at ss and
-40 C. With the 530 ohm loads the chip run at slow and -40 C dropped one
tspc4 edge near 1.45 ns, while the converter's duty cycle was still settling,
and then divided by exactly 32 (a 14 ns copy of the run, scratch, schematic).
The 7.7 ns run then holds only one whole output period after 1.5 ns and
fails. The present sizes divide there, but the crossing below shows the same
drop.

6. Crossings
------------

The divlevels testbench was run at the crossings of the specification's
ranges with a scratch configuration that adds one corner each (design runs of
6fb8859, schematic). Each corner runs at -40 and 125 C. The HBT corner is wcs
with the ss process and bcs with the ff process. Slow and cold is the slow
corner at -40 C in section 4.

==================================  ======  ========  =======  =======  ========
crossing                            temp    divides   Vbc, V   Vce, V   LV, V
==================================  ======  ========  =======  =======  ========
ss, bcs passives, 1.14 and 1.425 V  125 C   yes       0.307    0.389    1.237
ss, bcs passives, 1.14 and 1.425 V  -40 C   no        0.344    0.503    1.289
ff, 1.14 and 1.425 V                125 C   yes       0.338    0.332    1.228
ff, 1.14 and 1.425 V                -40 C   yes       0.364    0.469    1.266
ff, wcs passives, 1.26 and 1.575 V  -40 C   yes       0.360    0.450    1.379
ff, wcs passives, 1.26 and 1.575 V  125 C   yes       0.350    0.302    1.337
==================================  ======  ========  =======  =======  ========

The crossing that miscounted before, ss with bcs passives at 125 C, now
divides by 32. On 225e36b the same configuration miscounted at 125 C and
divided at -40 C (design run, schematic). At the same crossing and -40 C the chain drops one tspc4 edge
at 1.5 ns, as in section 5, and its stages keep exact periods from there to
the end of the run. The run fails its count all the same, and its figures
above come from its own log.

7. Quadrature at slow
---------------------

The quad testbench at slow with its 20 fixed-seed mismatch samples read a
worst error of 3.28 deg (sample 18, and 2.21 deg in sample 20) against
2.0 deg on 84f0c75, where 225e36b read 2.89 deg (sample 6, three samples
above 2.0 deg). Both are design runs on the schematic. The bias block now
holds three more MOS devices ahead of the divider in the deck, and the phase
errors of the two runs are uncorrelated sample by sample (correlation
-0.17), so a seed no longer draws the same mismatch for the divider. The
standard deviation of the phase over the 20 samples is 1.26 deg against
1.16 deg, which 20 samples cannot tell apart. The row stays missed.
