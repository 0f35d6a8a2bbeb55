Drawn quadrature divider
========================

1. Design
---------

layout/divq.py draws divq with the kit's PCells (nmos, npn13G2, rppd, cmim,
ptap1, via_stack) at coordinates given in the script, and writes
build/gds/divq.gds (make layout). The latch, clock coupling, follower and
rail functions that it shares with div2 are in layout/cml.py. The master latch (I outputs) sits left of a
vertical axis and the slave latch (Q outputs) right of it, drawn by one
function and mirrored. Each half holds, from the bottom up, the tail, the
clock pair, the npn13G2 row and the two rppd loads under the vcc rail. The
tracking npn13G2 (Nx=2) sit at both ends of the row and the hold halves
(Nx=1) between them.

Device pins reach horizontal Metal3 tracks in two channels by short Metal2
lines. The channel above the tails carries vb_cml and the tail node. The
channel under the npn13G2 row carries gp, gn, the two emitter nodes and ip, in,
qp and qn. The output tracks run the full width of both latches, so all four
have the same length and layers, and the loads reach them on Metal4. Grounded
Metal3 shields part the clock pair, the emitter pair, the I pair and the Q
pair, so that every output track has its partner on one side and a shield on
the other, and no I track runs beside a Q track. The output and emitter tracks
are 0.2 um wide and 0.6 to 1.2 um from their neighbours. The coupling caps sit
under the vss rail either side of the axis, with their bias resistors
underneath. gp and gn rise on Metal4 at 1.25 um either side of the axis to
short tracks that reach one clock gate in each latch, so both latches get the
same clock wiring. vcc comes down to the common-mode resistor beside the
latches and not between the clock risers.

The Q dummy is the same drawing at its own sizes, placed right of the slave,
with its output followers and their caps beyond it. qp and qn leave their
tracks on Metal4 at the right end and run on TopMetal1 into the dummy's
coupling caps. ip and in leave at the left end along the mirror image of that
path and end in their port labels, where div2 connects, so the I outputs
carry the same wire that the Q outputs carry to the dummy. ptap1 taps line the
vss rail, the bottom rail of the bias area and both ends of the cell. Every
port is labelled on metal in the top cell. The dummy's symmetric nets (dmp,
dmn, dop, don, dfp, dfn) are labelled too, because the quad testbench probes
them and the extraction names them only from labels.

The tracking pairs are single npn13G2 PCells with Nx=2. LVS matches such a
device as it is, because signoff counts the two emitters in one base, so the
schematic keeps its Nx=2 devices. The hold halves of the matching sizes are
drawn as single Nx=1 PCells in two half pairs, each on its own emitter node
and half of the hold clock device, so that the extraction keeps them apart
(Hold halves of the drawn divider, section 1).

2. DRC and LVS
--------------

The checks are those of ``signoff run signoff/divq.toml --only drc,lvs,pex``
(design runs). The drawing of a2cc6fb has no DRC error in the kit's deck, and
its 62 devices and 9 ports match. The troubles met on the way are listed in
the table below.

==========================================  ==========================================  ==========================================
failure                                     cause                                       fix
==========================================  ==========================================  ==========================================
pSD.b, 8 places                             npn13G2 pSD 0.11 um from the load rppd      npn13G2 row moved down
M1.d at the replica gate                    gate bar of one 0.13 um finger too short    gate bars at least 0.5 um long
M2.d, M3.d, M4.d, 70 places                 middle pads of via stacks too small         0.4 um pads on the middle metals
M2.b at the bases, 20 places                base via pad 0.205 um from the emitter      Metal2 line ends at the base via
V2.a in the dummy                           two vias 55 nm apart on one track           the emitter shares the clock drain's via
TM1.b at the follower caps                  notch between tab and via pad               one TopMetal1 rectangle
Act.b with npn13G2 pSD overlapped 1.5 um    outer Activ of neighbours 0.21 um apart     pSD overlapped by 0.15 um only
LVS, two cap_cmim missing                   via stack Metal5 pad on the bottom plate    via moved off the plate
LVS, tail node split in the dummy           tail track short of the clock sources       track reaches both
nSDB.e, CntB.h1 after a clean-up            the kit's deck reads the PCells' texts      only the taps' sub! texts are removed
==========================================  ==========================================  ==========================================

The taps' sub! texts are removed because the extraction gave the name sub! to
the emitter net of a dummy follower.

3. Wiring capacitance
---------------------

The estimated wire loads (cw_*) left blocks/divq.spice, since the extraction
now carries them and LVS refuses ideal elements. The table below compares them
with the extracted wiring of the same nets, each the sum of the net's wiring
capacitance to ground and to every other net (``signoff extract`` of a2cc6fb,
capacitance only, 307 fF in the whole cell).

==========  ==========  ==============
net         estimate    extracted
==========  ==========  ==============
gp, gn      4 fF        8.1, 8.5 fF
ip, in      3 fF        19.9, 19.9 fF
qp, qn      3 fF        21.3, 22.4 fF
etm, ehm    none        11.4, 9.7 fF
sm          none        7.9 fF
dgp, dgn    3 fF        10.1, 10.8 fF
dmp, dmn    2 fF        9.3, 9.0 fF
dop, don    2 fF        10.4, 9.9 fF
dfp, dfn    3 fF        6.3, 6.4 fF
==========  ==========  ==============

Of each output's wiring, 4.5 fF (I) or 5.4 fF (Q) is to its partner and less
than 0.2 fF to any net of the other pair. The Q outputs carry 1.4 to 2.5 fF
more than I, mostly where their TopMetal1 feed crosses the Metal5 plates of
the dummy's coupling caps.

The first drawing (3648733) had 0.3 um tracks at 0.8 um pitch and no shields.
It coupled in to qp by 6.0 fF, which no other pair of I and Q nets shared, and
ip to in by 9.0 fF. Its vcc riser ran between the clock risers and gave gp and
gn 1.9 fF each to vcc. The shields (ecef9a9) took every I to Q coupling under
0.22 fF, and moving vcc with shorter clock risers (478108e) took gp from 9.6 to
7.7 fF and dgp from 12.3 to 10.1 fF.

4. Swing at slow with the matching sizes
----------------------------------------

The matching sizes (8b5d5c9) widen each npn13G2 row by two devices, which
stretched the tracks from 71 to 95 um. On that drawing (65c32e7) the outputs
carried 31 fF and the emitter nodes 16 to 18 fF, and in samples 1 and 2 of the
quad testbench at slow the 8 GHz div2 behind divq did not divide (6.9 GHz in
place of 4 GHz). divq swung 0.124 V a side at 8 GHz, against 0.165 V on the
schematic of the same sizes and 0.177 V on the extraction of the earlier sizes
(478108e). Design runs on the extraction of 65c32e7 showed where the swing
went. With the output wiring cut to 0.6 of its value div2 still failed, while
leaving out either the emitter wiring or the clock and tail wiring let it
divide. The attempts at those nodes are listed in the table below (quad
testbench, slow, samples 1 and 2, extracted, design runs).

===========================================================  ===============  =======================
attempt                                                      swing a side     samples 1 and 2
===========================================================  ===============  =======================
narrow tracks 0.6 to 1.2 um from their neighbours, emitter   0.144, 0.137 V   0.42, 1.12 deg
tracks to their last tap, I and Q feeds 2 um apart (0197939)
a shield under the emitter tracks again, for gp and gn       0.144, 0.138 V   0.63 deg, div2 fails
alike, and a short tail track clear of vb_cml (a2cc6fb)
tracking npns side by side with the collectors on Metal3     0.145, 0.141 V   div2 fails in both
(etm 7.3 fF, outputs 22 fF, not kept)
===========================================================  ===============  =======================

The div2 behind divq divides or not at about the same swing, so a single
sample decides little. All 20 samples at slow on the extraction of a2cc6fb
(design run, -j 2, 5 minutes) gave 10 values from 0.19 to 1.73 deg (sample 3),
and in the other 10 samples the div2 behind divq did not divide (2.6 to 6.6 GHz
in place of 4 GHz). With every wiring capacitor of that extraction halved, 18
of 20 samples divided (worst 1.76 deg, sample 17) and samples 11 and 20 did
not. With the matching sizes the drawn divq leaves that div2
at its edge at slow. Most of the margin went with the sizes. In sample 1 the
schematic of the matching sizes swings 0.165 V against 0.212 V for the earlier
sizes, and the wiring takes it on to 0.14 V.

5. Quadrature, schematic and extracted
--------------------------------------

With mismatch off the quad testbench stops at slow in its clock common-mode
preset ("the mean moves 2.18 V a volt of start value, outside 0.2 to 1.5"), on
the schematic of 1d6784e as well as on this drawing, and signoff sim takes no
single sample. The slow figures are therefore those of samples 1 and 2, and
the comparison with mismatch off is made at tt. Since 70ecc5b the preset keeps
its first start value when the rise is under 2 mV, and the mismatch-off run at
slow reads 0.85 deg on the extraction of ae8d818 (design run). The mismatch draws follow each
netlist's own device order, so sample 1 of the extraction is not sample 1 of
the schematic. Moving only wires between ecef9a9 and 478108e took sample 1
from 1.56 to 1.13 deg and sample 2 from 1.05 to 1.54 deg.

The following table gives the quadrature error (err_deg) of the quad testbench
(design runs). The schematic is blocks/divq.spice of the same commit, which
from 3648733 on has no wire estimates.

=========================  =================  ===============  =================
commit                     corner             schematic        extracted
=========================  =================  ===============  =================
1d6784e, with estimates    tt, no mismatch    0.001 deg
478108e                    tt, no mismatch    0.445 deg        0.876 deg
65c32e7, matching sizes    tt, no mismatch    0.414 deg        0.722 deg
a2cc6fb, matching sizes    tt, no mismatch    0.414 deg        0.622 deg
a2cc6fb, matching sizes    fast, no mismatch                   0.749 deg
ecef9a9                    slow, samples 1-2  0.48, 0.35 deg   1.56, 1.05 deg
65c32e7, matching sizes    slow, samples 1-2  1.23, 0.44 deg   div2 fails
0197939, matching sizes    slow, samples 1-2                   0.42, 1.12 deg
a2cc6fb, matching sizes    slow, samples 1-2                   0.63 deg, fails
=========================  =================  ===============  =================

At tt with mismatch off the extraction reads a phase of -90.62 to -90.88 deg
between I and Q, where the schematic without estimates reads -89.56 to -89.59
deg. The cause is the testbench, not an I and Q difference of divq's own
latches. Q drives the drawn dummy, whose clock nodes carry 10.1 and 10.8 fF of
extracted wiring, while I drives the div2 schematic, whose clock nodes carry
its 3 fF estimates. Three design runs at tt with mismatch off show it. Leaving
the dummy's dgp and dgn wiring out of the extraction of 478108e moved the phase
from -90.88 to -89.42 deg, and leaving out all of the dummy's wiring moved it to
-89.74 deg. With div2's estimates set to the dummy's extracted wiring of
65c32e7 (gp 10.1, gn 10.8, mp 15.2, mn 15.0, sp 17.6, sn 17.2, op 6.1, on 6.2
fF) the extraction of 65c32e7 read 0.051 deg. The div2 of the chip will be
drawn like the dummy, so div2's estimates, not the dummy, are out of step.

The extracted netlist that the benches simulate holds one nx=2 device for
each pair of hold halves, although LVS matches the two Nx=1 PCells of each
pair. signoff gathers the emitters on the same nets into the widths that the
schematic uses, and Nx=2 is one of them. The extraction therefore draws one
area mismatch for each hold device and not the two that the split was made
for.
