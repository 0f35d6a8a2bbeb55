Drawn output buffer
===================

1. Design
---------

layout/obuf.py draws obuf with the kit's PCells and writes
build/gds/obuf.gds (make layout). The two npn13G2 (Nx=2) of the input pair
stand either side of a vertical axis, the left one mirrored, over the
11-finger tail. Each emitter goes straight down to the tail's drain bar on
Metal2, and each rppd load is placed straight above its collector, with vcc
along the top. The inputs leave at the outer ends on Metal3 (inp left, inn
right), and each output rises on a via stack beside its load to a Metal5
pad, where the wire to the serializer starts. The two halves are mirror
images, so inp and inn, and outp and outn, carry the same wiring. ptap1
taps line the vss rail under the tail.

cw_tail left blocks/obuf.spice, since the extraction carries the tail
wiring and LVS refuses ideal elements. cw_outp and cw_outn stood for the 40 um
of Metal5 to the serializer, which lies outside the block. They moved to the
level above as Cw_outi_p, Cw_outi_n, Cw_outq_p and Cw_outq_n (6 fF each) in
top/dolac.spice, and to the testbenches that load obuf with the serializer
input (quad, divchain and jitter, 6 fF a side beside the 60 fF), so the load
that the serializer's wiring puts on obuf stays in every deck.

2. DRC and LVS
--------------

The checks are those of ``signoff run signoff/divq.toml --only
drc,lvs,pex`` (design runs). The drawing of bf26493 has no error in the
kit's DRC deck, and its 15 extracted devices and 7 ports match. The area is
531 um2. One failure was met on the way, listed in the table below.

==========================================  ==========================================  ==========================================
failure                                     cause                                       fix
==========================================  ==========================================  ==========================================
M3.d at both inputs, M5.d at both outputs   the end metals of the via stacks are        a Metal3 stub to the cell's end at each
                                            smaller than the minimum area               input, a 0.8 um Metal5 pad at each output
==========================================  ==========================================  ==========================================

3. Wiring capacitance
---------------------

The extracted wiring of each net (design run of bf26493, capacitance only,
24 fF in the whole cell) is given in the table below.

==========  ==========  ==============
net         estimate    extracted
==========  ==========  ==============
inp, inn    none        1.08, 1.08 fF
outp, outn  6 fF        1.90, 1.90 fF
tail        2 fF        7.55 fF
==========  ==========  ==============

The outputs now carry 1.9 fF inside the block plus the 6 fF of the wire
outside it. The tail carries 5.5 fF more than its estimate, mostly to vss and
vb_cml under the drain bar and the two emitter lines.

4. Effect on the divider
------------------------

With div2 and obuf drawn (bias a schematic), the divchain testbench at slow
read a divider_fmax of 18.25 GHz and a divider_fmax_window_low of 18.75 GHz
(design run of bf26493, extracted), against 19.00 GHz in the sign-off run of
6579c69. Both rows hold their 18 GHz limit. At 19 GHz divq itself stopped
dividing (its outputs ran at 7.0 GHz in place of 9.5 GHz). Design runs of
that 19 GHz deck with one part of the extraction taken out at a time showed
the cause. With the schematic obuf, or with the drawn obuf less the 1.1 fF of
wiring on each input, divq divided. With the input wiring cut to 0.76 fF (a
shorter base line, not kept) it still failed, and leaving out the extra tail
wiring did not help either. divq at slow is at its edge near 19 GHz, where
less than 1 fF on its I outputs decides whether a run divides, so the search
moves by a step where the load moves a little. With bias drawn too the same
search read 18.62 GHz (``bias-layout``).
