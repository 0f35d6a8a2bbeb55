Drawn divide-by-2
=================

1. Design
---------

layout/div2.py draws div2 with the kit's PCells and writes build/gds/div2.gds
(make layout). It is the drawing of the Q dummy of divq, whose sizes are
those of div2, placed alone and given its port labels. The functions that
draw the latches, the clock coupling and common-mode network, the output
followers and the rails are shared with divq in layout/cml.py, so the two
drawings cannot drift apart. divq's GDS is unchanged by the move (the XOR of
every layer against the earlier drawing is empty).

The master latch sits left of a vertical axis and the slave right of it,
mirrored, each with its tail, clock pair, npn13G2 row and two rppd loads from
the bottom up. The coupling caps are under the vss rail either side of the
axis, with the bias resistors, the common-mode replica and its cap below
them. The two output followers and their sinks are placed right of the slave,
one pitch apart, so op and on are drawn alike. Their emitter tracks (op on
the channel's et track, on on its eh track) end in the port labels where the
next stage connects. cp and cn are labelled on the TopMetal1 of the coupling
caps, and mp, mn, sp and sn on their tracks, because the latch outputs are
symmetric and only labels name them in the extraction.

The wire estimates (cw_gp to cw_on) left blocks/div2.spice, since the
extraction carries that wiring and LVS refuses ideal elements. Both
configurations give div2 its layout key with parasitics = "c".

2. DRC and LVS
--------------

The first drawing (bf26493) had no error in the kit's DRC deck, and its 48
extracted devices and 7 ports match the schematic (``signoff run
signoff/divq.toml --only drc,lvs,pex``, design run). No failure was met,
which is expected, because the same drawing was already clean inside divq.
The area is 5,313 um2.

3. Wiring capacitance
---------------------

The table below compares the estimates that the schematic carried with the
extracted wiring of div2 alone, each the sum of the net's capacitance to
ground and to every other net (design run of bf26493, capacitance only).

==========  ==========  ==============
net         estimate    extracted
==========  ==========  ==============
gp, gn      10.5 fF     9.8, 10.6 fF
mp, mn      9.2 fF      9.3, 9.0 fF
sp, sn      10.2 fF     10.4, 9.9 fF
op, on      6.4 fF      3.9, 3.9 fF
etm, ehm    none        9.1, 7.3 fF
ets, ehs    none        9.4, 7.3 fF
sm, ss      none        6.8, 6.8 fF
==========  ==========  ==============

op and on carry less than the dummy's dfp and dfn, because div2 has no feed
to the next stage's caps inside the cell. That wire belongs to the level
above (d4p, d4n and d2p, d2n in top/dolac.spice), which carries no estimate
for it yet. The emitter and tail nodes had no estimate at all.

4. Results
----------

With div2 and obuf drawn and bias still a schematic, the quad testbench of
the drawn-divider configuration at slow (20 fixed-seed samples, extracted)
read a worst error of 1.05 deg (sample 5), a phase sigma of 0.57 deg and a
mean phase of -90.11 deg (design run of bf26493). Every sample divided, and
the 8 GHz div2 behind divq toggled at 4 GHz in each. The sign-off run of
6579c69, with div2 as a schematic, read 1.41 deg worst and 0.56 deg sigma.
The mean moved toward quadrature, as the earlier analysis of the divider's
extraction predicted (Drawn quadrature divider, section 5): div2 on I now
carries the same drawn wiring as the dummy on Q. The mismatch draws follow
each netlist's device order, so the samples are not the same draws as those
of 6579c69.

The figures of the drawing with bias drawn too are in the bias layout note
(``bias-layout``).
